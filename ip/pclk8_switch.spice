.subckt pclk8_switch pc t1 t2 t3 t4 t5 t6 t7 g1 g2 g3 g4 g5 g6b g7b g8b g9b vdd vss

* Fingers stay at 10 um or less because the kit's pMOS model loses most of its current above about 12 um per finger.
* Junction areas follow the kit's own formula for ng fingers, with the shared drains on pc.

* S1 PULL-DOWN
* switch8_ron at ss_cold: pc is 26 nV above vss at the end of wait
xm1 pc g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* S2 TO T1
* switch8_ron at ss_cold: settles 99.97% in steady state
xm2 pc g2 t1 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* S3 TO T2
* Trimmed to the settling aim: switch8_ron at ss_cold settles the recover step to 99.10%.
xm3 pc g3 t2 vss sg13_lv_nmos w=4.2u l=0.13u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u

* S4 TO T3
* Short channel for leakage: at ff_hot an nMOS at T3's level leaks 14.3 nA/um at l=0.35u and 2.1
* at l=0.13u (switch8_probe). switch8_ron at ss_cold settles the recover step to 99.09%.
xm4 pc g4 t3 vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* S5 TO T4
* Long channel, as the 4-step's S3: at T4's level an nMOS reads 14.1 kohm.um at l=0.35u and 157 at
* l=0.13u at ss_cold (switch8_probe). Without the pMOS half it needs 23u for the recover step,
* 99.15% at ss_cold in switch8_ron.
xm5 pc g5 t4 vss sg13_lv_nmos w=23u l=0.35u ng=3 as=5.52p ad=5.52p ps=32.11u pd=32.11u

* T4 LEAKAGE RETURN
* xm5 drains T4 in wait while pc sits at vss. This nMOS of the same length, held off with gate and
* source on T4, leaks the charge back from vdd and follows xm5 at every process corner. Its source
* sits at T4, so body effect cuts its leakage per micron well below xm5's. switch8_leak: T4 at
* +0.8 fC a period at ff_hot, -1.1 at fs and -0.5 at sf (1.32 V, 85 C). The finger count matters:
* 53u in 6 fingers returned 3.7 fC less than 50u in 5.
xm5r vdd t4 t4 vss sg13_lv_nmos w=56u l=0.35u ng=6 as=13.44p ad=10.64p ps=77.55u pd=58.28u

* S6 TO T5
* In the evaluate step T5 falls to about 0.58 VDD, and the pMOS source with it, so the pMOS sees
* less gate drive than at the tank's level. Without the nMOS half, which carried 5 to 8% of the early
* current, 50u settled that step to 98.79% at ss_cold; 53u gives 99.06% in switch8_ron.
xm6 pc g6b t5 vdd sg13_lv_pmos w=53u l=0.13u ng=6 as=12.72p ad=10.07p ps=73.55u pd=55.28u

* S7 TO T6
* Trimmed to the settling aim: switch8_ron at ss_cold settles the evaluate step to 99.06%.
xm7 pc g7b t6 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* S8 TO T7
* Trimmed to the settling aim: switch8_ron at ss_cold settles the evaluate step to 99.05%.
xm8 pc g8b t7 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* S9 PULL-UP
* switch8_ron at ss_cold: time constant 8.2 ns, pc at 0.990 VDD when hold starts
xm9 pc g9b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
