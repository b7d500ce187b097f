.subckt pclk8_switch pc t1 t2 t3 t4 t5 t6 t7 g1 g2 g3 g4 g5 g6b g7b g8b g9b vdd vss

* Fingers stay at 10 um or less because the kit's pMOS model loses most of its current above about 12 um per finger.
* Junction areas follow the kit's own formula for ng fingers, with the shared drains on pc.

* S1 PULL-DOWN
* switch8_ron at ss_cold: pc is 26 nV above vss at the end of wait
xm1 pc g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* S2 TO T1
xm2 pc g2 t1 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* S3 TO T2
xm3 pc g3 t2 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* S4 TO T3
* Short channel for leakage: at ff_hot an nMOS at T3's level leaks 14.3 nA/um at l=0.35u and 2.1
* at l=0.13u (switch8_probe).
xm4 pc g4 t3 vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* S5 TO T4
* Long channel, as the 4-step's S3: at T4's level an nMOS reads 14.1 kohm.um at l=0.35u and 157 at
* l=0.13u at ss_cold (switch8_probe).
xm5 pc g5 t4 vss sg13_lv_nmos w=22u l=0.35u ng=3 as=5.28p ad=5.28p ps=30.77u pd=30.77u

* T4 LEAKAGE RETURN
* xm5 drains T4 in wait while pc sits at vss. This nMOS of the same length, held off with gate and
* source on T4, leaks the charge back from vdd and follows xm5 at every process corner.
xm5r vdd t4 t4 vss sg13_lv_nmos w=50u l=0.35u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* S6 TO T5
* In the evaluate step T5 falls to about 0.58 VDD, and the pMOS source with it, so the pMOS sees
* less gate drive than at the tank's level.
xm6 pc g6b t5 vdd sg13_lv_pmos w=50u l=0.13u ng=6 as=12p ad=9.5p ps=69.55u pd=52.28u

* S7 TO T6
xm7 pc g7b t6 vdd sg13_lv_pmos w=13u l=0.13u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u

* S8 TO T7
xm8 pc g8b t7 vdd sg13_lv_pmos w=9.5u l=0.13u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u

* S9 PULL-UP
* switch8_ron at ss_cold: time constant 8.2 ns, pc at 0.990 VDD when hold starts
xm9 pc g9b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
