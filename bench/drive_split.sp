Gate drive energy of each chain and gate charge of each switch, in steady state

.include bench/pclk_enables.spice

* ENABLES
vlogic_supply vlogic 0 {vlogic}
xenables en1 en2 en3 en4 en5 vlogic 0 pclk_enables
cen1 en1 0 15f
cen2 en2 0 15f
cen3 en3 0 15f
cen4 en4 0 15f
cen5 en5 0 15f

* ONE DRIVER COPY A CHAIN
* Each copy runs one chain from its own supply and holds the other four enables low, so the
* supply of copy k carries chain k and the leakage of four open chains. Unused outputs float.
* A sixth copy with every enable low gives that leakage, taken as four fifths of its own.
vdrv1 vdd1 0 {vdd}
vdrv2 vdd2 0 {vdd}
vdrv3 vdd3 0 {vdd}
vdrv4 vdd4 0 {vdd}
vdrv5 vdd5 0 {vdd}
vdrv6 vdd6 0 {vdd}
xdrv1 en1 0 0 0 0 d1 u1a u1b u1c u1d u1e u1f u1g vdd1 0 pclk_driver
xdrv2 0 en2 0 0 0 u2a d2 d2b u2c u2d u2e u2f u2g vdd2 0 pclk_driver
xdrv3 0 0 en3 0 0 u3a u3b u3c d3 d3b u3e u3f u3g vdd3 0 pclk_driver
xdrv4 0 0 0 en4 0 u4a u4b u4c u4d u4e d4 d4b u4g vdd4 0 pclk_driver
xdrv5 0 0 0 0 en5 u5a u5b u5c u5d u5e u5f u5g d5b vdd5 0 pclk_driver
xdrv6 0 0 0 0 0 u6a u6b u6c u6d u6e u6f u6g u6h vdd6 0 pclk_driver

* GATE WIRING AND CHARGE SENSORS
* The wiring estimate sits on the driver side, so each sensor reads the switch gate alone.
cwg1 d1 0 6f
cwg2 d2 0 6f
cwg2b d2b 0 6f
cwg3 d3 0 6f
cwg3b d3b 0 6f
cwg4 d4 0 6f
cwg4b d4b 0 6f
cwg5b d5b 0 6f
vq1 d1 g1 0
vq2 d2 g2 0
vq2b d2b g2b 0
vq3 d3 g3 0
vq3b d3b g3b 0
vq4 d4 g4 0
vq4b d4b g4b 0
vq5b d5b g5b 0

* BANK, TANKS AND LOAD
vsupply vdd 0 {vdd}
xsw pc t1 t2 t3 g1 g2 g2b g3 g3b g4 g4b g5b vdd 0 pclk_switch
xtanks t1 t2 t3 0 pclk_tanks
xcl1 pc 0 cap_cmim w=57.68u l=57.68u
xcl2 pc 0 cap_cmim w=57.68u l=57.68u
cpc pc 0 300f

.ic v(t1)={0.3028*vdd} v(t2)={0.5352*vdd} v(t3)={0.7676*vdd} v(pc)=0

.option method=gear reltol=1e-4
.save v(vdd1) i(vdrv1) i(vdrv2) i(vdrv3) i(vdrv4) i(vdrv5) i(vdrv6)
+ i(vq1) i(vq2) i(vq2b) i(vq3) i(vq3b) i(vq4) i(vq4b) i(vq5b)

.control
tran 20p 810n
meas tran supply find v(vdd1) at=700n

* CHAIN ENERGY OVER THE SECOND PERIOD
* The period runs from 400 ns to 800 ns.
meas tran q_chain1 integ i(vdrv1) from=400n to=800n
meas tran q_chain2 integ i(vdrv2) from=400n to=800n
meas tran q_chain3 integ i(vdrv3) from=400n to=800n
meas tran q_chain4 integ i(vdrv4) from=400n to=800n
meas tran q_chain5 integ i(vdrv5) from=400n to=800n
meas tran q_idle integ i(vdrv6) from=400n to=800n

* SWITCH GATE CHARGE
* Charge that flows into each gate while it rises, once per period for every closing.
let p1 = (i(vq1)+abs(i(vq1)))/2
let p2 = (i(vq2)+abs(i(vq2)))/2
let p2b = (i(vq2b)+abs(i(vq2b)))/2
let p3 = (i(vq3)+abs(i(vq3)))/2
let p3b = (i(vq3b)+abs(i(vq3b)))/2
let p4 = (i(vq4)+abs(i(vq4)))/2
let p4b = (i(vq4b)+abs(i(vq4b)))/2
let p5b = (i(vq5b)+abs(i(vq5b)))/2
meas tran q_g1 integ p1 from=400n to=800n
meas tran q_g2 integ p2 from=400n to=800n
meas tran q_g2b integ p2b from=400n to=800n
meas tran q_g3 integ p3 from=400n to=800n
meas tran q_g3b integ p3b from=400n to=800n
meas tran q_g4 integ p4 from=400n to=800n
meas tran q_g4b integ p4b from=400n to=800n
meas tran q_g5b integ p5b from=400n to=800n

let e_idle_fj = -q_idle*supply*1e15
let e_chain1_fj = -q_chain1*supply*1e15 - 0.8*e_idle_fj
let e_chain2_fj = -q_chain2*supply*1e15 - 0.8*e_idle_fj
let e_chain3_fj = -q_chain3*supply*1e15 - 0.8*e_idle_fj
let e_chain4_fj = -q_chain4*supply*1e15 - 0.8*e_idle_fj
let e_chain5_fj = -q_chain5*supply*1e15 - 0.8*e_idle_fj
let leak_idle_na = -q_idle/400n*1e9
let drive_split_pj = (e_chain1_fj+e_chain2_fj+e_chain3_fj+e_chain4_fj+e_chain5_fj)/1000
let q_g1_fc = q_g1*1e15
let q_g2_fc = q_g2*1e15
let q_g2b_fc = q_g2b*1e15
let q_g3_fc = q_g3*1e15
let q_g3b_fc = q_g3b*1e15
let q_g4_fc = q_g4*1e15
let q_g4b_fc = q_g4b*1e15
let q_g5b_fc = q_g5b*1e15
let e_gates_pj = (q_g1+q_g2+q_g2b+q_g3+q_g3b+q_g4+q_g4b+q_g5b)*supply*1e12
let e_own1_fj = e_chain1_fj - q_g1_fc*supply
let e_own2_fj = e_chain2_fj - (q_g2_fc+q_g2b_fc)*supply
let e_own3_fj = e_chain3_fj - (q_g3_fc+q_g3b_fc)*supply
let e_own4_fj = e_chain4_fj - (q_g4_fc+q_g4b_fc)*supply
let e_own5_fj = e_chain5_fj - q_g5b_fc*supply

print e_chain1_fj e_chain2_fj e_chain3_fj e_chain4_fj e_chain5_fj drive_split_pj leak_idle_na
print q_g1_fc q_g2_fc q_g2b_fc q_g3_fc q_g3b_fc q_g4_fc q_g4b_fc q_g5b_fc e_gates_pj
print e_own1_fj e_own2_fj e_own3_fj e_own4_fj e_own5_fj
.endc
