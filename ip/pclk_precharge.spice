.subckt pclk_precharge pre t1 t2 t3 vdd vss
.ends
