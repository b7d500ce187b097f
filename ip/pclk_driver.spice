.subckt pclk_driver en1 en2 en3 en4 en5 g1 g2 g2b g3 g3b g4 g4b g5b vdd vss
.ends
