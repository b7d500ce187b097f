.subckt pclk_switch pc t1 t2 t3 g1 g2 g2b g3 g3b g4 g4b g5b vdd vss
.ends
