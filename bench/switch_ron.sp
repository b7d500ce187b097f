Switch bank on-resistance and settling in steady state, driven by the gate drivers

.include bench/pclk_enables.spice

* ENABLES
vlogic_supply vlogic 0 {vlogic}
xenables en1 en2 en3 en4 en5 vlogic 0 pclk_enables

* 100 um of Metal2 from the sequencer to the drivers
cen1 en1 0 15f
cen2 en2 0 15f
cen3 en3 0 15f
cen4 en4 0 15f
cen5 en5 0 15f

* DRIVERS, BANK, TANKS AND LOAD
* The 0 V sources only sense the tank currents.
vsupply vdd 0 {vdd}
xdrv en1 en2 en3 en4 en5 g1 g2 g2b g3 g3b g4 g4b g5b vdd 0 pclk_driver
xsw pc t1s t2s t3s g1 g2 g2b g3 g3b g4 g4b g5b vdd 0 pclk_switch
vi1 t1s t1 0
vi2 t2s t2 0
vi3 t3s t3 0
xtanks t1 t2 t3 0 pclk_tanks
xcl1 pc 0 cap_cmim w=57.68u l=57.68u
xcl2 pc 0 cap_cmim w=57.68u l=57.68u
* PFAL gate inputs and 300 um of pc wiring, estimated at 3% of CL
cpc pc 0 300f

* GATE WIRING
* Estimate for the core's schematic, which holds no wire loads.
cwg1 g1 0 6f
cwg2 g2 0 6f
cwg2b g2b 0 6f
cwg3 g3 0 6f
cwg3b g3b 0 6f
cwg4 g4 0 6f
cwg4b g4b 0 6f
cwg5b g5b 0 6f

* Tanks start at the steady levels of ideal switches with CTT/CL = 9.9; the measured period
* is the second, so pc starts every step from the level that the real switches leave.
.ic v(t1)={0.3028*vdd} v(t2)={0.5352*vdd} v(t3)={0.7676*vdd} v(pc)=0

.option method=gear reltol=1e-4
.save v(pc) v(t1) v(t2) v(t3) v(vdd) v(g2) v(g3) v(g4) v(en1) v(en2) v(en3) v(en4) v(en5) i(vi1) i(vi2) i(vi3)

.control
tran 20p 830n
meas tran supply find v(vdd) at=700n
let half = 0.5*supply
let d1 = abs(v(pc)-v(t1))
let d2 = abs(v(pc)-v(t2))
let d3 = abs(v(pc)-v(t3))
let a1 = abs(i(vi1))
let a2 = abs(i(vi2))
let a3 = abs(i(vi3))

* STEP EDGES IN THE SECOND PERIOD
* A step runs from its enable's rising edge to its falling edge, where the switch starts to open.
meas tran s2_up_on when v(en2)=half rise=1 td=500n
meas tran s2_up_off when v(en2)=half fall=1 td=500n
meas tran s3_up_on when v(en3)=half rise=1 td=500n
meas tran s3_up_off when v(en3)=half fall=1 td=500n
meas tran s4_up_on when v(en4)=half rise=1 td=500n
meas tran s4_up_off when v(en4)=half fall=1 td=500n
meas tran s4_down_on when v(en4)=half rise=1 td=700n
meas tran s4_down_off when v(en4)=half fall=1 td=700n
meas tran s3_down_on when v(en3)=half rise=1 td=700n
meas tran s3_down_off when v(en3)=half fall=1 td=700n
meas tran s2_down_on when v(en2)=half rise=1 td=700n
meas tran s2_down_off when v(en2)=half fall=1 td=700n
meas tran s5_on when v(en5)=half rise=1 td=500n

* GATES TURNING ON
* A switch counts as on once its nMOS gate is 0.3 V above vss, as in driver_dead.
meas tran s2_up_gate when v(g2)=0.3 rise=1 td=500n
meas tran s3_up_gate when v(g3)=0.3 rise=1 td=500n
meas tran s4_up_gate when v(g4)=0.3 rise=1 td=500n
meas tran s4_down_gate when v(g4)=0.3 rise=1 td=700n
meas tran s3_down_gate when v(g3)=0.3 rise=1 td=700n
meas tran s2_down_gate when v(g2)=0.3 rise=1 td=700n

* MEAN ON-RESISTANCE AND SETTLING
* ron is the integral of |v(pc)-v(tank)| over the integral of |i(tank)|, from the gate
* turning on to the enable's falling edge.
* settle is the fraction of the step's starting difference that is gone when the switch opens.
meas tran area_s2_up integ d1 from=s2_up_gate to=s2_up_off
meas tran charge_s2_up integ a1 from=s2_up_gate to=s2_up_off
meas tran first_s2_up find d1 at=s2_up_on
meas tran last_s2_up find d1 at=s2_up_off

meas tran area_s3_up integ d2 from=s3_up_gate to=s3_up_off
meas tran charge_s3_up integ a2 from=s3_up_gate to=s3_up_off
meas tran first_s3_up find d2 at=s3_up_on
meas tran last_s3_up find d2 at=s3_up_off

meas tran area_s4_up integ d3 from=s4_up_gate to=s4_up_off
meas tran charge_s4_up integ a3 from=s4_up_gate to=s4_up_off
meas tran first_s4_up find d3 at=s4_up_on
meas tran last_s4_up find d3 at=s4_up_off

meas tran area_s4_down integ d3 from=s4_down_gate to=s4_down_off
meas tran charge_s4_down integ a3 from=s4_down_gate to=s4_down_off
meas tran first_s4_down find d3 at=s4_down_on
meas tran last_s4_down find d3 at=s4_down_off

meas tran area_s3_down integ d2 from=s3_down_gate to=s3_down_off
meas tran charge_s3_down integ a2 from=s3_down_gate to=s3_down_off
meas tran first_s3_down find d2 at=s3_down_on
meas tran last_s3_down find d2 at=s3_down_off

meas tran area_s2_down integ d1 from=s2_down_gate to=s2_down_off
meas tran charge_s2_down integ a1 from=s2_down_gate to=s2_down_off
meas tran first_s2_down find d1 at=s2_down_on
meas tran last_s2_down find d1 at=s2_down_off

* S5 AND S1
meas tran pc_s5_start find v(pc) at=s5_on
meas tran pc_hold find v(pc) at=625n
meas tran pc_wait_end find v(pc) at=524n
meas tran t2_level find v(t2) at=s3_down_off

let ron_s2_up = area_s2_up/charge_s2_up
let ron_s3_up = area_s3_up/charge_s3_up
let ron_s4_up = area_s4_up/charge_s4_up
let ron_s2_down = area_s2_down/charge_s2_down
let ron_s3_down = area_s3_down/charge_s3_down
let ron_s4_down = area_s4_down/charge_s4_down
let settle_s2_up = 1 - last_s2_up/first_s2_up
let settle_s3_up = 1 - last_s3_up/first_s3_up
let settle_s4_up = 1 - last_s4_up/first_s4_up
let settle_s2_down = 1 - last_s2_down/first_s2_down
let settle_s3_down = 1 - last_s3_down/first_s3_down
let settle_s4_down = 1 - last_s4_down/first_s4_down
let ron_s2 = (ron_s2_up+ron_s2_down+abs(ron_s2_up-ron_s2_down))/2
let ron_s3 = (ron_s3_up+ron_s3_down+abs(ron_s3_up-ron_s3_down))/2
let ron_s4 = (ron_s4_up+ron_s4_down+abs(ron_s4_up-ron_s4_down))/2
let settle_s2 = (settle_s2_up+settle_s2_down-abs(settle_s2_up-settle_s2_down))/2
let settle_s3 = (settle_s3_up+settle_s3_down-abs(settle_s3_up-settle_s3_down))/2
let settle_s4 = (settle_s4_up+settle_s4_down-abs(settle_s4_up-settle_s4_down))/2
let first_s3_down_vdd = first_s3_down/supply
let last_s3_down_vdd = last_s3_down/supply
let t2_vdd = t2_level/supply
let pc_hold_vdd = pc_hold/supply
let tau_s5_ns = (625n-s5_on)*1e9/ln((supply-pc_s5_start)/(supply-pc_hold))
let pc_wait_end_mv = pc_wait_end*1000

print ron_s2_up ron_s2_down ron_s3_up ron_s3_down ron_s4_up ron_s4_down
print settle_s2_up settle_s2_down settle_s3_up settle_s3_down settle_s4_up settle_s4_down
print first_s3_down_vdd last_s3_down_vdd t2_vdd
print ron_s2 ron_s3 ron_s4 settle_s2 settle_s3 settle_s4
print pc_hold_vdd tau_s5_ns pc_wait_end_mv
.endc
