.subckt pclk8_precharge pre t1 t2 t3 t4 t5 t6 t7 vdd vss

* ENABLE INVERTERS
xinv1n preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1p preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2n on preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2p on preb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HEADER AND FOOTER
* The header is held on and the footer alone opens the ladder, which then sits at vdd and draws
* only the footer's leakage. Every tap nMOS then has its gate below its source, and only the pMOS
* switches leak, into their tanks. A ladder opened at both ends floated on leakage for tens of
* microseconds after each preset, and at ff_hot its drift moved the energy of every period.
* The footer is a stack of two, because the parked ladder puts the whole supply across it. At
* ff_hot one 16u device drew about 57 nA in sleep and the stack about 24 nA; a stack of two 32u
* devices kept the footer's 40 ohm but still drew about 38 nA.
xhead top vss vdd vdd sg13_lv_pmos w=128u l=0.13u ng=16 as=24.48p ad=24.48p ps=148.1u pd=148.1u
xfoot1 foot on vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xfoot2 bottom on foot vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* LADDER
* 61 units of 196 ohm at tt, 12 in the bottom segment and 7 in every other, which puts tap k at
* (12 + 7k)/61 of the supply, the tanks' own steady levels. xr1_1 and xr8_7 are shorter by about
* 84 ohm and 16 ohm, the footer and the header near the middle of their spread over the corners.
xr1_1 n1_1 bottom vss rppd w=3u l=1.02u
xr1_2 n1_2 n1_1 vss rppd w=3u l=2u
xr1_3 n1_3 n1_2 vss rppd w=3u l=2u
xr1_4 n1_4 n1_3 vss rppd w=3u l=2u
xr1_5 n1_5 n1_4 vss rppd w=3u l=2u
xr1_6 n1_6 n1_5 vss rppd w=3u l=2u
xr1_7 n1_7 n1_6 vss rppd w=3u l=2u
xr1_8 n1_8 n1_7 vss rppd w=3u l=2u
xr1_9 n1_9 n1_8 vss rppd w=3u l=2u
xr1_10 n1_10 n1_9 vss rppd w=3u l=2u
xr1_11 n1_11 n1_10 vss rppd w=3u l=2u
xr1_12 tap1 n1_11 vss rppd w=3u l=2u

xr2_1 n2_1 tap1 vss rppd w=3u l=2u
xr2_2 n2_2 n2_1 vss rppd w=3u l=2u
xr2_3 n2_3 n2_2 vss rppd w=3u l=2u
xr2_4 n2_4 n2_3 vss rppd w=3u l=2u
xr2_5 n2_5 n2_4 vss rppd w=3u l=2u
xr2_6 n2_6 n2_5 vss rppd w=3u l=2u
xr2_7 tap2 n2_6 vss rppd w=3u l=2u

xr3_1 n3_1 tap2 vss rppd w=3u l=2u
xr3_2 n3_2 n3_1 vss rppd w=3u l=2u
xr3_3 n3_3 n3_2 vss rppd w=3u l=2u
xr3_4 n3_4 n3_3 vss rppd w=3u l=2u
xr3_5 n3_5 n3_4 vss rppd w=3u l=2u
xr3_6 n3_6 n3_5 vss rppd w=3u l=2u
xr3_7 tap3 n3_6 vss rppd w=3u l=2u

xr4_1 n4_1 tap3 vss rppd w=3u l=2u
xr4_2 n4_2 n4_1 vss rppd w=3u l=2u
xr4_3 n4_3 n4_2 vss rppd w=3u l=2u
xr4_4 n4_4 n4_3 vss rppd w=3u l=2u
xr4_5 n4_5 n4_4 vss rppd w=3u l=2u
xr4_6 n4_6 n4_5 vss rppd w=3u l=2u
xr4_7 tap4 n4_6 vss rppd w=3u l=2u

xr5_1 n5_1 tap4 vss rppd w=3u l=2u
xr5_2 n5_2 n5_1 vss rppd w=3u l=2u
xr5_3 n5_3 n5_2 vss rppd w=3u l=2u
xr5_4 n5_4 n5_3 vss rppd w=3u l=2u
xr5_5 n5_5 n5_4 vss rppd w=3u l=2u
xr5_6 n5_6 n5_5 vss rppd w=3u l=2u
xr5_7 tap5 n5_6 vss rppd w=3u l=2u

xr6_1 n6_1 tap5 vss rppd w=3u l=2u
xr6_2 n6_2 n6_1 vss rppd w=3u l=2u
xr6_3 n6_3 n6_2 vss rppd w=3u l=2u
xr6_4 n6_4 n6_3 vss rppd w=3u l=2u
xr6_5 n6_5 n6_4 vss rppd w=3u l=2u
xr6_6 n6_6 n6_5 vss rppd w=3u l=2u
xr6_7 tap6 n6_6 vss rppd w=3u l=2u

xr7_1 n7_1 tap6 vss rppd w=3u l=2u
xr7_2 n7_2 n7_1 vss rppd w=3u l=2u
xr7_3 n7_3 n7_2 vss rppd w=3u l=2u
xr7_4 n7_4 n7_3 vss rppd w=3u l=2u
xr7_5 n7_5 n7_4 vss rppd w=3u l=2u
xr7_6 n7_6 n7_5 vss rppd w=3u l=2u
xr7_7 tap7 n7_6 vss rppd w=3u l=2u

xr8_1 n8_1 tap7 vss rppd w=3u l=2u
xr8_2 n8_2 n8_1 vss rppd w=3u l=2u
xr8_3 n8_3 n8_2 vss rppd w=3u l=2u
xr8_4 n8_4 n8_3 vss rppd w=3u l=2u
xr8_5 n8_5 n8_4 vss rppd w=3u l=2u
xr8_6 n8_6 n8_5 vss rppd w=3u l=2u
xr8_7 top n8_6 vss rppd w=3u l=1.82u

* TAP SWITCHES
* The ladder's slowest mode is about 7.7 Rseg CT, and the switches add little to it. Every pMOS
* is therefore L=0.5u, which leaks 13x less than L=0.13u with its source on the parked ladder.
xs1 tap1 on t1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2 tap2 on t2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3 tap3 on t3 vss sg13_lv_nmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
xs4n tap4 on t4 vss sg13_lv_nmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
xs4p tap4 preb t4 vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs5n tap5 on t5 vss sg13_lv_nmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
xs5p tap5 preb t5 vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs6 tap6 preb t6 vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u
xs7 tap7 preb t7 vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends
