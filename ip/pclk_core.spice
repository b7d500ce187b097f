.include pclk_switch.spice
.include pclk_driver.spice
.include pclk_precharge.spice
.include pclk_tanks.spice

.subckt pclk_core pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd vss

* DRIVERS
xdriver en1 en2 en3 en4 en5 g1 g2 g2b g3 g3b g4 g4b g5b vdd vss pclk_driver

* SWITCH BANK
xswitch pc t1 t2 t3 g1 g2 g2b g3 g3b g4 g4b g5b vdd vss pclk_switch

* TANK PRECHARGE
xprecharge pre t1 t2 t3 vdd vss pclk_precharge

* TANKS
xtanks t1 t2 t3 vss pclk_tanks

.ends
