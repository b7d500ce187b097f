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

.ends
