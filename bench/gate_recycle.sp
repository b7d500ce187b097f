Gate charge recycling through a tank for S4's pMOS and S3's nMOS

.param wstep=4u
.param lt1={0.3028*vdd} lt2={0.5352*vdd} lt3={0.7676*vdd}

* FINAL STAGES AND THE BANK
* The final stages copy chain 3's f stage and chain 4's c stage, with the inputs of the single
* device and of the stack brought out apart so that the stage can float while the gate is
* stepped through the tank. Each gate has a bank of its own because pc is forced by the bench.
.subckt stages pc3 pc4 t1 t2 t3 pu3 pd3 pu4 pd4 g3 g4b vstage vdd vss
xf3n g3 pd3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xf3p1 g3 pu3 f3s vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf3p2 f3s pu3 vstage vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc4p g4b pu4 vstage vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xc4n1 g4b pd4 c4s vss sg13_lv_nmos w=0.45u l=0.25u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xc4n2 c4s pd4 vss vss sg13_lv_nmos w=0.45u l=0.25u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
cwg3 g3 vss 6f
cwg4b g4b vss 6f
xsw3 pc3 t1 t2 t3 vss vss vdd g3 vdd vss vdd vdd vdd vss pclk_switch
xsw4 pc4 t1 t2 t3 vss vss vdd vss vdd vss g4b vdd vdd vss pclk_switch
.ends

* STEP SWITCHES
* S3's nMOS steps through T1 on an nMOS, S4's pMOS through T3 on a pMOS, each with an inverter
* of its own. step is low for the tank step.
.subckt steps g3 g4b t1s t3s step vstep vdd vss
xs3 g3 s3g t1s vss sg13_lv_nmos w={wstep} l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs4 g4b s4g t3s vdd sg13_lv_pmos w={wstep} l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi3p s3g step vstep vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3n s3g step vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi4p s4g s3g vstep vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi4n s4g s3g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

* BENCH SUPPLIES
vsup vdd 0 {vdd}
vt1 t1 0 {lt1}
vt3 t3 0 {lt3}
vt2 t2 0 {lt2}
vst_r vst_r 0 {vdd}
vst_p vst_p 0 {vdd}
vsp_r vsp_r 0 {vdd}

* PC LEVELS
* S3 closes at 10 ns and moves pc from T1 to T2; S4 then takes it to T3 at 31 ns. S4 closes at
* 10 ns and moves pc from T2 to T3; S5 then takes it to VDD at 31 ns.
vpc3 pc3s 0 pwl(0 {lt1} 10.5n {lt1} 14n {lt2} 31n {lt2} 33n {lt3})
vpc4 pc4s 0 pwl(0 {lt2} 10.5n {lt2} 14n {lt3} 31n {lt3} 33n {vdd})
rpc3 pc3s pc3 50
rpc4 pc4s pc4 50

* CONTROL, WITH RECYCLING
* Closing: the device that holds the gate off lets go at 10 ns, the tank step runs from 10.05 to
* 10.85 ns and the other device takes over at 10.9 ns. Opening mirrors it from 30 ns.
vpu3 pu3s 0 pwl(0 {vdd} 10.9n {vdd} 11n 0 30n 0 30.1n {vdd})
vpd3 pd3s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30.9n 0 31n {vdd})
vpu4 pu4s 0 pwl(0 0 10n 0 10.1n {vdd} 30.9n {vdd} 31n 0)
vpd4 pd4s 0 pwl(0 0 10.9n 0 11n {vdd} 30n {vdd} 30.1n 0)
vstep step 0 pwl(0 {vdd} 10.05n {vdd} 10.15n 0 10.75n 0 10.85n {vdd} 30.05n {vdd} 30.15n 0 30.75n 0 30.85n {vdd})
rpu3 pu3s pu3 1k
rpd3 pd3s pd3 1k
rpu4 pu4s pu4 1k
rpd4 pd4s pd4 1k
rstep step stepr 1k
xrecycle pc3 pc4 t1 t2 t3 pu3 pd3 pu4 pd4 g3r g4r vst_r vdd 0 stages
vq1 t1 t1s 0
vq3 t3 t3s 0
xsteps g3r g4r t1s t3s stepr vsp_r vdd 0 steps

* CONTROL, PLAIN
vin3 in3s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
vin4 in4s 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
rin3 in3s in3 1k
rin4 in4s in4 1k
xplain pc3p pc4p t1 t2 t3 in3 in3 in4 in4 g3p g4p vst_p vdd 0 stages
rpc3p pc3s pc3p 50
rpc4p pc4s pc4p 50

* S4 AGAINST S5
* pc held at VDD as S5 holds it, S4's gate at T3 as during its tank step and at VDD as held.
vhold pch 0 {vdd}
vg4t g4t 0 {lt3}
vt3h t3h 0 {lt3}
xhold_t pch t1 t2 t3h 0 0 vdd 0 vdd 0 g4t vdd vdd 0 pclk_switch
xhold_v pch2 t1 t2 t3h2 0 0 vdd 0 vdd 0 vdd vdd vdd 0 pclk_switch
vhold2 pch2 0 {vdd}
vt3h2 t3h2 0 {lt3}

.option method=gear reltol=1e-4
.save v(vdd) v(g3r) v(g4r) v(g3p) v(g4p) i(vst_r) i(vst_p) i(vsp_r)
+ i(vpu3) i(vpd3) i(vpu4) i(vpd4) i(vstep) i(vin3) i(vin4) i(vt3h) i(vt3h2)
+ i(vq1) i(vq3)

.control
tran 5p 50n
meas tran supply find v(vdd) at=1n
let g3r = v(g3r)
let g4r = v(g4r)
let g3p = v(g3p)
let g4p = v(g4p)
let level_p = supply-0.3

* SUPPLY CHARGE OF ONE CLOSING AND OPENING
* The stage supplies feed the single devices; the control sources charge the stage inputs, which
* the chain before the stage would do.
meas tran q_stage_r integ i(vst_r) from=0 to=50n
meas tran q_stage_p integ i(vst_p) from=0 to=50n
meas tran q_stepdrv integ i(vsp_r) from=0 to=50n
let ipos_pu3 = (-i(vpu3)+abs(i(vpu3)))/2
let ipos_pd3 = (-i(vpd3)+abs(i(vpd3)))/2
let ipos_pu4 = (-i(vpu4)+abs(i(vpu4)))/2
let ipos_pd4 = (-i(vpd4)+abs(i(vpd4)))/2
let ipos_step = (-i(vstep)+abs(i(vstep)))/2
let ipos_in3 = (-i(vin3)+abs(i(vin3)))/2
let ipos_in4 = (-i(vin4)+abs(i(vin4)))/2
meas tran q_in_r1 integ ipos_pu3 from=0 to=50n
meas tran q_in_r2 integ ipos_pd3 from=0 to=50n
meas tran q_in_r3 integ ipos_pu4 from=0 to=50n
meas tran q_in_r4 integ ipos_pd4 from=0 to=50n
meas tran q_in_r5 integ ipos_step from=0 to=50n
meas tran q_in_p1 integ ipos_in3 from=0 to=50n
meas tran q_in_p2 integ ipos_in4 from=0 to=50n

* NET EXCHANGE WITH EACH TANK
* Positive: charge that the gate takes out of its tank in one closing and opening.
meas tran q_t1 integ i(vq1) from=0 to=50n
meas tran q_t3 integ i(vq3) from=0 to=50n

* TANK STEP END AND GATE LEVELS
meas tran g4_step find g4r at=10.85n
meas tran g3_step find g3r at=10.85n
meas tran g4_up_step find g4r at=30.85n
meas tran g3_up_step find g3r at=30.85n
meas tran g4_open_r when g4r=$&level_p rise=1 td=29n
meas tran g4_open_p when g4p=$&level_p rise=1 td=29n
meas tran g3_open_r when g3r=0.3 fall=1 td=29n
meas tran g3_open_p when g3p=0.3 fall=1 td=29n
meas tran g4_close_r when g4r=$&level_p fall=1 td=9n
meas tran g4_close_p when g4p=$&level_p fall=1 td=9n
meas tran g3_close_r when g3r=0.3 rise=1 td=9n
meas tran g3_close_p when g3p=0.3 rise=1 td=9n

* S4 CURRENT WITH S5 CLOSED
meas tran q_hold_t integ i(vt3h) from=40n to=50n
meas tran q_hold_v integ i(vt3h2) from=40n to=50n

* Figures a period: S3 and S4 each close and open twice.
let supply_plain_fc = -(q_stage_p)*2e15 + (q_in_p1+q_in_p2)*2e15
let supply_recycle_fc = -(q_stage_r+q_stepdrv)*2e15 + (q_in_r1+q_in_r2+q_in_r3+q_in_r4+q_in_r5)*2e15
let saving_fj = (supply_plain_fc - supply_recycle_fc)*supply
let exchange_t1_fc = q_t1*2e15
let exchange_t3_fc = q_t3*2e15
let step_drive_fc = (-q_stepdrv + q_in_r5)*2e15
let g4_step_vdd = g4_step/supply
let g3_step_vdd = g3_step/supply
let g4_up_step_vdd = g4_up_step/supply
let g3_up_step_vdd = g3_up_step/supply
let open_delay_s4_ns = (g4_open_r - g4_open_p)*1e9
let open_delay_s3_ns = (g3_open_r - g3_open_p)*1e9
let close_delay_s4_ns = (g4_close_r - g4_close_p)*1e9
let close_delay_s3_ns = (g3_close_r - g3_close_p)*1e9
let s4_step_ua = abs(q_hold_t)/10n*1e6
let s4_held_na = abs(q_hold_v)/10n*1e9

print supply_plain_fc supply_recycle_fc saving_fj step_drive_fc exchange_t1_fc exchange_t3_fc
print g3_step_vdd g4_step_vdd g3_up_step_vdd g4_up_step_vdd
print open_delay_s3_ns open_delay_s4_ns close_delay_s3_ns close_delay_s4_ns
print s4_step_ua s4_held_na
.endc
