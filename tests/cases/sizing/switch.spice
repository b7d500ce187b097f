.subckt pclk_switch pc t1 t2 t3 g1 g2 g2b g3 g3b g4 g4b g5b vdd vss
xm2n pc g2 t1 vss sg13_lv_nmos w=12u l=0.13u ng=2 as=1p ad=1p ps=1u pd=1u
xm3n pc g3 t2 vss sg13_lv_nmos w=24.5u l=0.35u ng=4 as=1p ad=1p ps=1u pd=1u
xm4p pc g4b t3 vdd sg13_lv_pmos w=30u l=0.13u ng=4 as=1p ad=1p ps=1u pd=1u
.ends
