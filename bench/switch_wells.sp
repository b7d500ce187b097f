Switch bank well currents during hold with the tanks at their lowest levels

* BANK IN HOLD
* S5 closed, every other switch open, gates held through 1 kohm.
xsw pc t1 t2 t3 g1 g2 g2b g3 g3b g4 g4b g5b vdd 0 pclk_switch
xtanks t1 t2 t3 0 pclk_tanks
xcl1 pc 0 cap_cmim w=57.68u l=57.68u
xcl2 pc 0 cap_cmim w=57.68u l=57.68u
vsupply vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
rg1 low g1 1k
rg2 low g2 1k
rg3 low g3 1k
rg4 low g4 1k
rg2b high g2b 1k
rg3b high g3b 1k
rg4b high g4b 1k
rg5b low g5b 1k

* T1 empty after a long sleep, T2 and T3 one plateau below their steady levels.
.ic v(t1)=0 v(t2)={0.25*vdd} v(t3)={0.5*vdd} v(pc)={vdd}

.option method=gear reltol=1e-4
.save v(pc) i(vsupply)
+ @n.xsw.xm2p.nsg13_lv_pmos[ibe] @n.xsw.xm3p.nsg13_lv_pmos[ibe]
+ @n.xsw.xm4p.nsg13_lv_pmos[ibe] @n.xsw.xm5.nsg13_lv_pmos[ibe]
+ @n.xsw.xm1.nsg13_lv_nmos[ibe] @n.xsw.xm2n.nsg13_lv_nmos[ibe]
+ @n.xsw.xm3n.nsg13_lv_nmos[ibe] @n.xsw.xm4n.nsg13_lv_nmos[ibe]

.control
tran 10p 20n

* BODY CURRENTS
* Each is the model's external body current (ibe) at the end of the run, in A.
meas tran well_s2 find @n.xsw.xm2p.nsg13_lv_pmos[ibe] at=20n
meas tran well_s3 find @n.xsw.xm3p.nsg13_lv_pmos[ibe] at=20n
meas tran well_s4 find @n.xsw.xm4p.nsg13_lv_pmos[ibe] at=20n
meas tran well_s5 find @n.xsw.xm5.nsg13_lv_pmos[ibe] at=20n
meas tran body_s1 find @n.xsw.xm1.nsg13_lv_nmos[ibe] at=20n
meas tran body_s2 find @n.xsw.xm2n.nsg13_lv_nmos[ibe] at=20n
meas tran body_s3 find @n.xsw.xm3n.nsg13_lv_nmos[ibe] at=20n
meas tran body_s4 find @n.xsw.xm4n.nsg13_lv_nmos[ibe] at=20n
meas tran supply_current find i(vsupply) at=20n
meas tran pc_level find v(pc) at=20n

let well_list = vector(4)
let well_list[0] = abs(well_s2)
let well_list[1] = abs(well_s3)
let well_list[2] = abs(well_s4)
let well_list[3] = abs(well_s5)
let well_max = vecmax(well_list)
let vdd_current = abs(supply_current)
print well_s2 well_s3 well_s4 well_s5 well_max body_s1 body_s2 body_s3 body_s4 vdd_current pc_level
.endc
