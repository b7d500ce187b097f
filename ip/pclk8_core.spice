.include pclk8_switch.spice
.include pclk8_driver.spice
.include pclk8_precharge.spice
.include pclk8_tanks.spice

.subckt pclk8_core pc t1 t2 t3 t4 t5 t6 t7 en1 en2 en3 en4 en5 en6 en7 en8 en9 pre vdd vss

* DRIVERS
xdriver en1 en2 en3 en4 en5 en6 en7 en8 en9 g1 g2 g3 g4 g5 g6b g7b g8b g9b vdd vss pclk8_driver

* SWITCH BANK
xswitch pc t1 t2 t3 t4 t5 t6 t7 g1 g2 g3 g4 g5 g6b g7b g8b g9b vdd vss pclk8_switch

* TANK PRECHARGE
xprecharge pre t1 t2 t3 t4 t5 t6 t7 vdd vss pclk8_precharge

* TANKS
xtanks t1 t2 t3 t4 t5 t6 t7 vss pclk8_tanks

* WIRE ESTIMATES
* The variant is not drawn yet. The 4-step's extracted leaf has 15 fF of wiring on pc, taken at
* 25 fF for a strip that meets nine switches, and 74 to 103 fF on each tank bus, taken at 100 fF.
* Gate nets get 6 fF each, 40 um of Metal2 from the chain to the switch.
cwpc pc vss 25f
cwt1 t1 vss 100f
cwt2 t2 vss 100f
cwt3 t3 vss 100f
cwt4 t4 vss 100f
cwt5 t5 vss 100f
cwt6 t6 vss 100f
cwt7 t7 vss 100f
cwg1 g1 vss 6f
cwg2 g2 vss 6f
cwg3 g3 vss 6f
cwg4 g4 vss 6f
cwg5 g5 vss 6f
cwg6b g6b vss 6f
cwg7b g7b vss 6f
cwg8b g8b vss 6f
cwg9b g9b vss 6f

.ends
