.subckt pclk_load pc a ab b bb y yb vss

* LOAD CAPACITOR
* Two 57.68 um squares give the 10 pF that the energy figure divides by.
xcl1 pc vss cap_cmim w=57.68u l=57.68u
xcl2 pc vss cap_cmim w=57.68u l=57.68u

* PFAL GATE ON PC
xgate pc a ab b bb y yb vss pclk_pfal_and

* NEXT GATE'S INPUTS
* y and yb see the a and ab inputs of an identical gate. Its own power-clock is
* held at vss because the next phase is not modelled, and its b inputs are tied off.
xnext vss y yb vss vss next_y next_yb vss pclk_pfal_and
.ends

.subckt pclk_pfal_and pc a ab b bb y yb vss

* CROSS-COUPLED PAIRS
* The pMOS bodies sit on pc, their common source, so no junction is forward-biased
* as pc ramps. The gate has no vdd pin.
xmp1 y yb pc pc sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 yb y pc pc sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1 y yb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 yb y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* AND TREE
xma pc a mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb mid b y vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NAND TREE
xmab pc ab yb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbb pc bb yb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
* About 10 um of Metal1/Metal2 inside the gate and 10 um to the next one, at 0.1 fF/um.
cwy y vss 2f
cwyb yb vss 2f
cwmid mid vss 0.5f
.ends
