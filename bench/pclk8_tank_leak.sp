Tank leakage through the open switch bank over one steady-state period, 8-step variant

.include bench/pclk_load.spice

.param level1=0.196 level2=0.311 level3=0.426 level4=0.541 level5=0.656 level6=0.77 level7=0.885

* SUPPLY
vsupply vdd 0 {vdd}

* PC ON ITS STEADY-STATE LEVELS
* Time 0 is the start of wait. Each step moves in 2 ns and the source has 10 ohm, so pc
* keeps real edges while the bank's leakage cannot move it.
vpc pcsrc 0 pwl(0n 0 225n 0 227n {level1*vdd} 250n {level1*vdd} 252n {level2*vdd}
+ 275n {level2*vdd} 277n {level3*vdd} 300n {level3*vdd} 302n {level4*vdd} 325n {level4*vdd}
+ 327n {level5*vdd} 350n {level5*vdd} 352n {level6*vdd} 375n {level6*vdd} 377n {level7*vdd}
+ 400n {level7*vdd} 402n {vdd} 625n {vdd} 627n {level7*vdd} 650n {level7*vdd} 652n {level6*vdd}
+ 675n {level6*vdd} 677n {level5*vdd} 700n {level5*vdd} 702n {level4*vdd} 725n {level4*vdd}
+ 727n {level3*vdd} 750n {level3*vdd} 752n {level2*vdd} 775n {level2*vdd} 777n {level1*vdd}
+ 800n {level1*vdd} 802n 0 1000n 0)
rpc pcsrc pc 10
xload pc vdd 0 vdd 0 y yb 0 pclk_load

* TANKS AT THEIR STEADY LEVELS
* Each source takes the bank's leakage, and a second one beside it the precharge's off tap.
vtank1 t1 0 {level1*vdd}
vtap1 p1 0 {level1*vdd}
vtank2 t2 0 {level2*vdd}
vtap2 p2 0 {level2*vdd}
vtank3 t3 0 {level3*vdd}
vtap3 p3 0 {level3*vdd}
vtank4 t4 0 {level4*vdd}
vtap4 p4 0 {level4*vdd}
vtank5 t5 0 {level5*vdd}
vtap5 p5 0 {level5*vdd}
vtank6 t6 0 {level6*vdd}
vtap6 p6 0 {level6*vdd}
vtank7 t7 0 {level7*vdd}
vtap7 p7 0 {level7*vdd}

* EVERY SWITCH OPEN
vgn gn 0 0
xsw pc t1 t2 t3 t4 t5 t6 t7 gn gn gn gn gn vdd vdd vdd vdd vdd gn pclk8_switch

* PRECHARGE OFF
vpre presrc 0 0
rpre presrc pre 1k
xprecharge pre p1 p2 p3 p4 p5 p6 p7 vdd 0 pclk8_precharge

.option method=gear reltol=1e-4
.save v(pc) v(vdd) i(vtank1) i(vtap1) i(vtank2) i(vtap2) i(vtank3) i(vtap3) i(vtank4) i(vtap4) i(vtank5) i(vtap5) i(vtank6) i(vtap6) i(vtank7) i(vtap7)

.control
tran 0.5n 1000n

* NET CHARGE INTO EACH TANK
* From 100 ns to 900 ns, between two instants in wait where every node is at the same level, so
* the junctions' displacement charge cancels. Positive is into the tank.
meas tran q_bank1 integ i(vtank1) from=100n to=900n
meas tran q_tap1 integ i(vtap1) from=100n to=900n
meas tran q_bank2 integ i(vtank2) from=100n to=900n
meas tran q_tap2 integ i(vtap2) from=100n to=900n
meas tran q_bank3 integ i(vtank3) from=100n to=900n
meas tran q_tap3 integ i(vtap3) from=100n to=900n
meas tran q_bank4 integ i(vtank4) from=100n to=900n
meas tran q_tap4 integ i(vtap4) from=100n to=900n
meas tran q_bank5 integ i(vtank5) from=100n to=900n
meas tran q_tap5 integ i(vtap5) from=100n to=900n
meas tran q_bank6 integ i(vtank6) from=100n to=900n
meas tran q_tap6 integ i(vtap6) from=100n to=900n
meas tran q_bank7 integ i(vtank7) from=100n to=900n
meas tran q_tap7 integ i(vtap7) from=100n to=900n
let leak_t1_fc = q_bank1*1e15
let tap_t1_fc = q_tap1*1e15
let total_t1_fc = (q_bank1+q_tap1)*1e15
let leak_t2_fc = q_bank2*1e15
let tap_t2_fc = q_tap2*1e15
let total_t2_fc = (q_bank2+q_tap2)*1e15
let leak_t3_fc = q_bank3*1e15
let tap_t3_fc = q_tap3*1e15
let total_t3_fc = (q_bank3+q_tap3)*1e15
let leak_t4_fc = q_bank4*1e15
let tap_t4_fc = q_tap4*1e15
let total_t4_fc = (q_bank4+q_tap4)*1e15
let leak_t5_fc = q_bank5*1e15
let tap_t5_fc = q_tap5*1e15
let total_t5_fc = (q_bank5+q_tap5)*1e15
let leak_t6_fc = q_bank6*1e15
let tap_t6_fc = q_tap6*1e15
let total_t6_fc = (q_bank6+q_tap6)*1e15
let leak_t7_fc = q_bank7*1e15
let tap_t7_fc = q_tap7*1e15
let total_t7_fc = (q_bank7+q_tap7)*1e15
let leak_list = vector(7)
let total_list = vector(7)
let leak_list[0] = abs(leak_t1_fc)
let total_list[0] = abs(total_t1_fc)
let leak_list[1] = abs(leak_t2_fc)
let total_list[1] = abs(total_t2_fc)
let leak_list[2] = abs(leak_t3_fc)
let total_list[2] = abs(total_t3_fc)
let leak_list[3] = abs(leak_t4_fc)
let total_list[3] = abs(total_t4_fc)
let leak_list[4] = abs(leak_t5_fc)
let total_list[4] = abs(total_t5_fc)
let leak_list[5] = abs(leak_t6_fc)
let total_list[5] = abs(total_t6_fc)
let leak_list[6] = abs(leak_t7_fc)
let total_list[6] = abs(total_t7_fc)
let leak_max_fc = vecmax(leak_list)
let total_max_fc = vecmax(total_list)

print leak_t1_fc leak_t2_fc leak_t3_fc leak_t4_fc leak_t5_fc leak_t6_fc leak_t7_fc leak_max_fc
print tap_t1_fc tap_t2_fc tap_t3_fc tap_t4_fc tap_t5_fc tap_t6_fc tap_t7_fc
print total_t1_fc total_t2_fc total_t3_fc total_t4_fc total_t5_fc total_t6_fc total_t7_fc total_max_fc
.endc
