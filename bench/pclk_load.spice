.subckt pclk_load pc a ab b bb y yb vss
.ends
