.subckt pclk_switch pc t1 t2 t3 g1 g2 g2b g3 g3b g4 g4b g5b vdd vss

* Fingers stay at 10 um or less because the kit's pMOS model loses most of its current above about 12 um per finger.
* Junction areas follow the kit's own formula for ng fingers, with the shared drain on pc.

* S1 PULL-DOWN
* switch_ron at ss_cold: pc is 33 nV above vss at the end of wait
xm1 pc g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* S2 TO T1
* switch_ron at ss_cold: settles to 99.94% in steady state (99.9% needed)
xm2n pc g2 t1 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
xm2p pc g2b t1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* S3 TO T2
* s3_sweep at ss_cold: ron*cgate is lowest at l=0.35u with the nMOS alone (15.0 ps)
* In recover the nMOS source is T2, near 0.53 VDD, so its gate drive stays near threshold for the
* whole step. switch_ron at ss_cold settles the recover step to 99.05% at w=32u; 30u read 98.7%, too close to 98.5%.
xm3n pc g3 t2 vss sg13_lv_nmos w=32u l=0.35u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* Small pMOS for the upper half of the recover step at fast corners; it carries almost nothing at ss_cold.
xm3p pc g3b t2 vdd sg13_lv_pmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* S4 TO T3
* switch_ron at ss_cold: settles to 99.95% in steady state (99.9% needed)
xm4n pc g4 t3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4p pc g4b t3 vdd sg13_lv_pmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u

* S5 PULL-UP
* switch_ron at ss_cold: time constant 8.9 ns, pc at 0.981 VDD when hold starts
xm5 pc g5b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
