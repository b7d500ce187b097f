Supply current in sleep by source, 4-step macro

.param level1=0.3028 level2=0.5352 level3=0.7676

* SLEEP STATE
* The sequencer holds en1 high and every other enable and pre low, so S1 grounds pc. Every tank
* is held at its steady level, as at the start of a power-down.
vlogic_supply vlogic 0 {vlogic}
ven1 en1 0 {vlogic}
vlow low 0 0
vtank1 t1 0 {level1*vdd}
vtank2 t2 0 {level2*vdd}
vtank3 t3 0 {level3*vdd}

* WHOLE CORE
vcore vddcore 0 {vdd}
xcore pc t1 t2 t3 en1 low low low low low vddcore 0 pclk_core

* BLOCKS ON THEIR OWN SUPPLIES
vdrv vdddrv 0 {vdd}
xdrv en1 low low low low g1 g2 g2b g3 g3b g4 g4b g5b vdddrv 0 pclk_driver
vbank vddbank 0 {vdd}
xbank pcb t1 t2 t3 g1 g2 g2b g3 g3b g4 g4b g5b vddbank 0 pclk_switch

* PRECHARGE
* Each tap has its own source at its tank's level, which takes the tap's leakage.
vpre vddpre 0 {vdd}
vtap1 p1 0 {level1*vdd}
vtap2 p2 0 {level2*vdd}
vtap3 p3 0 {level3*vdd}
xpre low p1 p2 p3 vddpre 0 pclk_precharge

.option method=gear reltol=1e-4
.save i(vcore) i(vdrv) i(vbank) i(vpre) i(vtap1) i(vtap2) i(vtap3)

.control
tran 10n 4u

* MEAN CURRENTS OVER THE LAST 2 US
* Taken from a transient, so the ladder's and the chains' nodes have settled from the operating point.
meas tran q_core integ i(vcore) from=2u to=4u
meas tran q_drv integ i(vdrv) from=2u to=4u
meas tran q_bank integ i(vbank) from=2u to=4u
meas tran q_pre integ i(vpre) from=2u to=4u
let taps = i(vtap1)+i(vtap2)+i(vtap3)
meas tran q_taps integ taps from=2u to=4u
let sleep_core_na = -q_core/2u*1e9
let sleep_drivers_na = -q_drv/2u*1e9
let sleep_switches_na = -q_bank/2u*1e9
let sleep_taps_na = q_taps/2u*1e9
let sleep_footer_na = -q_pre/2u*1e9 - sleep_taps_na
let sleep_sum_na = sleep_drivers_na + sleep_switches_na + sleep_taps_na + sleep_footer_na

print sleep_core_na sleep_sum_na
print sleep_drivers_na sleep_footer_na sleep_taps_na sleep_switches_na
.endc
