.subckt pclk_precharge pre t1 t2 t3 vdd vss

* ENABLE INVERTERS
* Small and slow on purpose: only their off devices matter, as leakage in sleep.
xinv1n preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1p preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2n on preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2p on preb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HEADER AND FOOTER
* Sized near 80 ohm for low sleep leakage, with the end segments shortened to match.
* The header is long because an L=0.5u pMOS leaks 13x less than L=0.13u for 3x the resistance.
* precharge: r_head 79.8/75.5/72.9 ohm, r_foot 93.6/79.2/80.8 ohm at ss_cold/tt/ff_hot
xhead top preb vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=18.7p ad=18.7p ps=113.7u pd=113.7u
xfoot bottom on vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u

* LADDER
* 3.11 kohm per segment at ss_cold (precharge: r_seg), tau 0.20 us with the tap switches.
* xr4 and xr1 are shorter by r_head and r_foot at tt (0.58u and 0.61u at 129.6 ohm/um).
xr4 top tap3 vss rppd w=2u l=21.82u
xr3 tap3 tap2 vss rppd w=2u l=22.4u
xr2 tap2 tap1 vss rppd w=2u l=22.4u
xr1 tap1 bottom vss rppd w=2u l=21.79u

* TAP SWITCHES
* precharge at ss_cold: r_sw1 235, r_sw2 254, r_sw3 392 ohm
* At mid-rail and ss_cold a gate of L=0.5u conducts 8x better than one of L=0.13u.
xs1 tap1 on t1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u
xs2n tap2 on t2 vss sg13_lv_nmos w=32u l=0.5u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u
xs2p tap2 preb t2 vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.55p ad=2.55p ps=16.02u pd=16.02u
xs3 tap3 preb t3 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u
.ends
