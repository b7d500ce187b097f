Switch bank on-resistance and settling over one power-clock period

* BANK, TANKS AND LOAD
* The 0 V sources only sense the tank currents.
xsw pc t1s t2s t3s g1 g2 g2b g3 g3b g4 g4b g5b vdd 0 pclk_switch
vi1 t1s t1 0
vi2 t2s t2 0
vi3 t3s t3 0
xtanks t1 t2 t3 0 pclk_tanks
xcl1 pc 0 cap_cmim w=57.68u l=57.68u
xcl2 pc 0 cap_cmim w=57.68u l=57.68u
* PFAL gate inputs and 300 um of pc wiring, estimated at 3% of CL
cpc pc 0 300f
vsupply vdd 0 {vdd}

* GATE DRIVE
* Sources with 0.2 ns edges through 100 ohm, opening each switch 0.3 ns before the next closes.
vsg1 s1 0 pwl(0 {vdd} 0.2n 0 275.5n 0 275.7n {vdd})
rg1 s1 g1 100
vsg2 s2 0 pwl(0n 0 0.5n 0 0.7n {vdd} 25n {vdd} 25.2n 0 250.5n 0 250.7n {vdd} 275n {vdd} 275.2n 0)
rg2 s2 g2 100
vsg2b s2b 0 pwl(0n {vdd} 0.5n {vdd} 0.7n 0 25n 0 25.2n {vdd} 250.5n {vdd} 250.7n 0 275n 0 275.2n {vdd})
rg2b s2b g2b 100
vsg3 s3 0 pwl(0n 0 25.5n 0 25.7n {vdd} 50n {vdd} 50.2n 0 225.5n 0 225.7n {vdd} 250n {vdd} 250.2n 0)
rg3 s3 g3 100
vsg3b s3b 0 pwl(0n {vdd} 25.5n {vdd} 25.7n 0 50n 0 50.2n {vdd} 225.5n {vdd} 225.7n 0 250n 0 250.2n {vdd})
rg3b s3b g3b 100
vsg4 s4 0 pwl(0n 0 50.5n 0 50.7n {vdd} 75n {vdd} 75.2n 0 200.5n 0 200.7n {vdd} 225n {vdd} 225.2n 0)
rg4 s4 g4 100
vsg4b s4b 0 pwl(0n {vdd} 50.5n {vdd} 50.7n 0 75n 0 75.2n {vdd} 200.5n {vdd} 200.7n 0 225n 0 225.2n {vdd})
rg4b s4b g4b 100
vsg5b s5b 0 pwl(0n {vdd} 75.5n {vdd} 75.7n 0 200n 0 200.2n {vdd})
rg5b s5b g5b 100

* Tanks start near their steady levels, pc on ground.
.ic v(t1)={0.28*vdd} v(t2)={0.5*vdd} v(t3)={0.72*vdd} v(pc)=0

.option method=gear reltol=1e-4
.save v(pc) v(t1) v(t2) v(t3) v(vdd) i(vi1) i(vi2) i(vi3)

.control
tran 20p 400n
let d1 = abs(v(pc)-v(t1))
let d2 = abs(v(pc)-v(t2))
let d3 = abs(v(pc)-v(t3))
let a1 = abs(i(vi1))
let a2 = abs(i(vi2))
let a3 = abs(i(vi3))

* MEAN ON-RESISTANCE AND SETTLING
* ron is the integral of |v(pc)-v(tank)| over the integral of |i(tank)|, from the gate edge to the end of the step.
* settle is the fraction of the step's starting difference that is gone at its end.
meas tran area_s2_up integ d1 from=0.5n to=25n
meas tran charge_s2_up integ a1 from=0.5n to=25n
meas tran first_s2_up find d1 at=0n
meas tran last_s2_up find d1 at=25n

meas tran area_s3_up integ d2 from=25.5n to=50n
meas tran charge_s3_up integ a2 from=25.5n to=50n
meas tran first_s3_up find d2 at=25n
meas tran last_s3_up find d2 at=50n

meas tran area_s4_up integ d3 from=50.5n to=75n
meas tran charge_s4_up integ a3 from=50.5n to=75n
meas tran first_s4_up find d3 at=50n
meas tran last_s4_up find d3 at=75n

meas tran area_s4_down integ d3 from=200.5n to=225n
meas tran charge_s4_down integ a3 from=200.5n to=225n
meas tran first_s4_down find d3 at=200n
meas tran last_s4_down find d3 at=225n

meas tran area_s3_down integ d2 from=225.5n to=250n
meas tran charge_s3_down integ a2 from=225.5n to=250n
meas tran first_s3_down find d2 at=225n
meas tran last_s3_down find d2 at=250n

meas tran area_s2_down integ d1 from=250.5n to=275n
meas tran charge_s2_down integ a1 from=250.5n to=275n
meas tran first_s2_down find d1 at=250n
meas tran last_s2_down find d1 at=275n

* S5 AND S1
meas tran supply find v(vdd) at=100n
meas tran pc_s5_start find v(pc) at=75n
meas tran pc_hold find v(pc) at=100n
meas tran pc_wait_end find v(pc) at=400n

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
let pc_hold_vdd = pc_hold/supply
let tau_s5_ns = 24.5/ln((supply-pc_s5_start)/(supply-pc_hold))
let pc_wait_end_mv = pc_wait_end*1000

print ron_s2_up ron_s2_down ron_s3_up ron_s3_down ron_s4_up ron_s4_down
print settle_s2_up settle_s2_down settle_s3_up settle_s3_down settle_s4_up settle_s4_down
print ron_s2 ron_s3 ron_s4 settle_s2 settle_s3 settle_s4
print pc_hold_vdd tau_s5_ns pc_wait_end_mv
.endc
