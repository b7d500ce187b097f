.subckt pclk8_switch pc t1 t2 t3 t4 t5 t6 t7 g1 g2 g2b g3 g3b g4 g4b g5 g5b g6 g6b g7 g7b g8 g8b g9b
+ vdd vss

* Fingers stay at 10 um or less because the kit's pMOS model loses most of its current above about 12 um per finger.
* Junction areas follow the kit's own formula for ng fingers, with the shared drains on pc.

* S1 PULL-DOWN
* switch8_ron at ss_cold: pc is 26 nV above vss at the end of wait
xm1 pc g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* S2 TO T1
* switch8_ron at ss_cold: settles 99.97% in steady state
xm2n pc g2 t1 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xm2p pc g2b t1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* S3 TO T2
* switch8_ron at ss_cold: settles 99.71% in steady state
xm3n pc g3 t2 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm3p pc g3b t2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* S4 TO T3
* Short channel for leakage: at ff_hot an nMOS at T3's level leaks 14.3 nA/um at l=0.35u and 2.1
* at l=0.13u (switch8_probe). switch8_ron at ss_cold settles the recover step to 99.13%.
xm4n pc g4 t3 vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm4p pc g4b t3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* S5 TO T4
* nMOS-led like the 4-step's S3. The recover step sets the width: 99.0% at ss_cold in switch8_ron.
xm5n pc g5 t4 vss sg13_lv_nmos w=22u l=0.35u ng=3 as=5.28p ad=5.28p ps=30.77u pd=30.77u
xm5p pc g5b t4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* xm5n drains 66 fC a period out of T4 at ff_hot while pc sits below it (switch8_leak). Length does
* not help, because on-resistance at ss_cold times leakage at ff_hot is flat from l=0.25u to 0.5u,
* and the gate's own pMOS would need about 160 um to return it in hold. This pMOS, held off with
* its gate on vdd, leaks the charge back from vdd: T4 then reads -0.4 fC at ff_hot.
xm5c t4 vdd vdd vdd sg13_lv_pmos w=45u l=0.13u ng=5 as=10.8p ad=10.8p ps=62.9u pd=62.9u

* S6 TO T5
* pMOS-led. In the evaluate step T5 falls to about 0.58 VDD, and the pMOS source with it, so the
* pMOS sees less gate drive than at the tank's level. switch8_ron at ss_cold settles that step to 98.9%.
* The nMOS at l=0.35u takes out part of the pMOS's leakage into T5 (+14 fC a period at ff_hot).
xm6n pc g6 t5 vss sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6p pc g6b t5 vdd sg13_lv_pmos w=50u l=0.13u ng=6 as=12p ad=9.5p ps=69.55u pd=52.28u

* S7 TO T6
* switch8_ron at ss_cold: settles 99.34% in steady state
xm7n pc g7 t6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7p pc g7b t6 vdd sg13_lv_pmos w=13u l=0.13u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u

* S8 TO T7
* switch8_ron at ss_cold: settles 99.93% in steady state
xm8n pc g8 t7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8p pc g8b t7 vdd sg13_lv_pmos w=9.5u l=0.13u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u

* S9 PULL-UP
* switch8_ron at ss_cold: time constant 8.2 ns, pc at 0.990 VDD when hold starts
xm9 pc g9b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends
