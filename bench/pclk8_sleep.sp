Supply current in sleep by source, 8-step variant

.param level1=0.196 level2=0.311 level3=0.426 level4=0.541 level5=0.656 level6=0.77 level7=0.885

* SLEEP STATE
* The sequencer holds en1 high and every other enable and pre low, so S1 grounds pc. Every tank
* is held at its steady level, as at the start of a power-down.
vlogic_supply vlogic 0 {vlogic}
ven1 en1 0 {vlogic}
vlow low 0 0
vtank1 t1 0 {level1*vdd}
vtank2 t2 0 {level2*vdd}
vtank3 t3 0 {level3*vdd}
vtank4 t4 0 {level4*vdd}
vtank5 t5 0 {level5*vdd}
vtank6 t6 0 {level6*vdd}
vtank7 t7 0 {level7*vdd}

* WHOLE CORE
vcore vddcore 0 {vdd}
xcore pc t1 t2 t3 t4 t5 t6 t7 en1 low low low low low low low low low vddcore 0 pclk8_core

* BLOCKS ON THEIR OWN SUPPLIES
* The drivers and the bank take the core's gate nets. Bank b is bank a with T4 at its own vdd,
* so its return has nothing across it and the difference of the two supplies is the return's draw.
vdrv vdddrv 0 {vdd}
xdrv en1 low low low low low low low low g1 g2 g3 g4 g5 g6b g7b g8b g9b vdddrv 0 pclk8_driver
vbanka vddbanka 0 {vdd}
xbanka pca t1 t2 t3 t4 t5 t6 t7 g1 g2 g3 g4 g5 g6b g7b g8b g9b vddbanka 0 pclk8_switch
vbankb vddbankb 0 {vdd}
vt4b t4b 0 {vdd}
xbankb pcb t1 t2 t3 t4b t5 t6 t7 g1 g2 g3 g4 g5 g6b g7b g8b g9b vddbankb 0 pclk8_switch

* PRECHARGE
* Each tap has its own source at its tank's level, which takes the tap's leakage.
vpre vddpre 0 {vdd}
vtap1 p1 0 {level1*vdd}
vtap2 p2 0 {level2*vdd}
vtap3 p3 0 {level3*vdd}
vtap4 p4 0 {level4*vdd}
vtap5 p5 0 {level5*vdd}
vtap6 p6 0 {level6*vdd}
vtap7 p7 0 {level7*vdd}
xpre low p1 p2 p3 p4 p5 p6 p7 vddpre 0 pclk8_precharge

.option method=gear reltol=1e-4
.save i(vcore) i(vdrv) i(vbanka) i(vbankb) i(vpre) i(vtap1) i(vtap2) i(vtap3) i(vtap4) i(vtap5) i(vtap6) i(vtap7)

.control
tran 10n 4u

* MEAN CURRENTS OVER THE LAST 2 US
* Taken from a transient, so the ladder's and the chains' nodes have settled from the operating point.
meas tran q_core integ i(vcore) from=2u to=4u
meas tran q_drv integ i(vdrv) from=2u to=4u
meas tran q_banka integ i(vbanka) from=2u to=4u
meas tran q_bankb integ i(vbankb) from=2u to=4u
meas tran q_pre integ i(vpre) from=2u to=4u
let taps = i(vtap1)+i(vtap2)+i(vtap3)+i(vtap4)+i(vtap5)+i(vtap6)+i(vtap7)
meas tran q_taps integ taps from=2u to=4u
let sleep_core_na = -q_core/2u*1e9
let sleep_drivers_na = -q_drv/2u*1e9
let sleep_return_na = (q_bankb-q_banka)/2u*1e9
let sleep_switches_na = -q_bankb/2u*1e9
let sleep_taps_na = q_taps/2u*1e9
let sleep_footer_na = -q_pre/2u*1e9 - sleep_taps_na
let sleep_sum_na = sleep_drivers_na + sleep_return_na + sleep_switches_na + sleep_taps_na + sleep_footer_na

print sleep_core_na sleep_sum_na
print sleep_return_na sleep_drivers_na sleep_footer_na sleep_taps_na sleep_switches_na
.endc
