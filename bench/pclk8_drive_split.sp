Gate drive energy of each chain and gate charge of each switch in steady state, 8-step variant

.include bench/pclk_load.spice
.include bench/pclk8_enables.spice

* ENABLES
vlogic_supply vlogic 0 {vlogic}
xenables en1 en2 en3 en4 en5 en6 en7 en8 en9 vlogic 0 pclk8_enables
cen1 en1 0 15f
cen2 en2 0 15f
cen3 en3 0 15f
cen4 en4 0 15f
cen5 en5 0 15f
cen6 en6 0 15f
cen7 en7 0 15f
cen8 en8 0 15f
cen9 en9 0 15f

* ONE DRIVER COPY A CHAIN
* Copy k runs chain k from its own supply and holds the other eight enables low, so its supply
* carries chain k and the leakage of eight idle chains. Unused outputs float. A tenth copy with
* every enable low gives that leakage, taken as eight ninths of its own.
vdrv1 vdd1 0 {vdd}
vdrv2 vdd2 0 {vdd}
vdrv3 vdd3 0 {vdd}
vdrv4 vdd4 0 {vdd}
vdrv5 vdd5 0 {vdd}
vdrv6 vdd6 0 {vdd}
vdrv7 vdd7 0 {vdd}
vdrv8 vdd8 0 {vdd}
vdrv9 vdd9 0 {vdd}
vdrv10 vdd10 0 {vdd}
xdrv1 en1 0 0 0 0 0 0 0 0 d1 u1_g2 u1_g3 u1_g4 u1_g5 u1_g6b u1_g7b u1_g8b u1_g9b vdd1 0 pclk8_driver
xdrv2 0 en2 0 0 0 0 0 0 0 u2_g1 d2 u2_g3 u2_g4 u2_g5 u2_g6b u2_g7b u2_g8b u2_g9b vdd2 0 pclk8_driver
xdrv3 0 0 en3 0 0 0 0 0 0 u3_g1 u3_g2 d3 u3_g4 u3_g5 u3_g6b u3_g7b u3_g8b u3_g9b vdd3 0 pclk8_driver
xdrv4 0 0 0 en4 0 0 0 0 0 u4_g1 u4_g2 u4_g3 d4 u4_g5 u4_g6b u4_g7b u4_g8b u4_g9b vdd4 0 pclk8_driver
xdrv5 0 0 0 0 en5 0 0 0 0 u5_g1 u5_g2 u5_g3 u5_g4 d5 u5_g6b u5_g7b u5_g8b u5_g9b vdd5 0 pclk8_driver
xdrv6 0 0 0 0 0 en6 0 0 0 u6_g1 u6_g2 u6_g3 u6_g4 u6_g5 d6b u6_g7b u6_g8b u6_g9b vdd6 0 pclk8_driver
xdrv7 0 0 0 0 0 0 en7 0 0 u7_g1 u7_g2 u7_g3 u7_g4 u7_g5 u7_g6b d7b u7_g8b u7_g9b vdd7 0 pclk8_driver
xdrv8 0 0 0 0 0 0 0 en8 0 u8_g1 u8_g2 u8_g3 u8_g4 u8_g5 u8_g6b u8_g7b d8b u8_g9b vdd8 0 pclk8_driver
xdrv9 0 0 0 0 0 0 0 0 en9 u9_g1 u9_g2 u9_g3 u9_g4 u9_g5 u9_g6b u9_g7b u9_g8b d9b vdd9 0 pclk8_driver
xdrv10 0 0 0 0 0 0 0 0 0 u10_g1 u10_g2 u10_g3 u10_g4 u10_g5 u10_g6b u10_g7b u10_g8b u10_g9b vdd10 0 pclk8_driver

* GATE WIRING AND CHARGE SENSORS
* The wiring estimate of the core sits on the driver side, so each sensor reads the switch gate alone.
cwg1 d1 0 6f
cwg2 d2 0 6f
cwg3 d3 0 6f
cwg4 d4 0 6f
cwg5 d5 0 6f
cwg6b d6b 0 6f
cwg7b d7b 0 6f
cwg8b d8b 0 6f
cwg9b d9b 0 6f
vq1 d1 g1 0
vq2 d2 g2 0
vq3 d3 g3 0
vq4 d4 g4 0
vq5 d5 g5 0
vq6b d6b g6b 0
vq7b d7b g7b 0
vq8b d8b g8b 0
vq9b d9b g9b 0

* BANK, PRECHARGE, TANKS AND LOAD
vsupply vdd 0 {vdd}
xsw pc t1 t2 t3 t4 t5 t6 t7 g1 g2 g3 g4 g5 g6b g7b g8b g9b vdd 0 pclk8_switch
vpre presrc 0 0
rpre presrc pre 1k
xprecharge pre t1 t2 t3 t4 t5 t6 t7 vdd 0 pclk8_precharge
xtanks t1 t2 t3 t4 t5 t6 t7 0 pclk8_tanks
cwpc pc 0 25f
cwt1 t1 0 100f
cwt2 t2 0 100f
cwt3 t3 0 100f
cwt4 t4 0 100f
cwt5 t5 0 100f
cwt6 t6 0 100f
cwt7 t7 0 100f
vhigh high 0 {vdd}
ra high a 1k
rb high b 1k
rab 0 ab 1k
rbb 0 bb 1k
xload pc a ab b bb y yb 0 pclk_load

* LOAD REPLICA
* The load's two capacitors, charged once, give CL at this corner.
vcl ncl 0 pwl(0 0 100n {vdd})
xcl1 ncl 0 cap_cmim w=57.68u l=57.68u
xcl2 ncl 0 cap_cmim w=57.68u l=57.68u

.ic v(t1)={0.196*vdd} v(t2)={0.311*vdd} v(t3)={0.426*vdd} v(t4)={0.541*vdd} v(t5)={0.656*vdd} v(t6)={0.77*vdd} v(t7)={0.885*vdd} v(pc)=0

.option method=gear reltol=1e-4
.save v(vdd1) i(vcl) i(vdrv1) i(vdrv2) i(vdrv3) i(vdrv4) i(vdrv5) i(vdrv6) i(vdrv7) i(vdrv8) i(vdrv9) i(vdrv10)
+ i(vq1) i(vq2) i(vq3) i(vq4) i(vq5) i(vq6b) i(vq7b) i(vq8b) i(vq9b)

.control
tran 0.1n 1610n
meas tran supply find v(vdd1) at=1200n
meas tran q_load integ i(vcl) from=0 to=200n
let cl = -q_load/supply

* CHAIN ENERGY OVER THE SECOND PERIOD
* The period runs from 800 ns to 1600 ns.
meas tran q_chain1 integ i(vdrv1) from=800n to=1600n
meas tran q_chain2 integ i(vdrv2) from=800n to=1600n
meas tran q_chain3 integ i(vdrv3) from=800n to=1600n
meas tran q_chain4 integ i(vdrv4) from=800n to=1600n
meas tran q_chain5 integ i(vdrv5) from=800n to=1600n
meas tran q_chain6 integ i(vdrv6) from=800n to=1600n
meas tran q_chain7 integ i(vdrv7) from=800n to=1600n
meas tran q_chain8 integ i(vdrv8) from=800n to=1600n
meas tran q_chain9 integ i(vdrv9) from=800n to=1600n
meas tran q_chain10 integ i(vdrv10) from=800n to=1600n

* SWITCH GATE CHARGE
* Charge that flows into each gate while it rises, twice a period for S2 to S8.
let p1 = (i(vq1)+abs(i(vq1)))/2
meas tran q_g1 integ p1 from=800n to=1600n
let p2 = (i(vq2)+abs(i(vq2)))/2
meas tran q_g2 integ p2 from=800n to=1600n
let p3 = (i(vq3)+abs(i(vq3)))/2
meas tran q_g3 integ p3 from=800n to=1600n
let p4 = (i(vq4)+abs(i(vq4)))/2
meas tran q_g4 integ p4 from=800n to=1600n
let p5 = (i(vq5)+abs(i(vq5)))/2
meas tran q_g5 integ p5 from=800n to=1600n
let p6b = (i(vq6b)+abs(i(vq6b)))/2
meas tran q_g6b integ p6b from=800n to=1600n
let p7b = (i(vq7b)+abs(i(vq7b)))/2
meas tran q_g7b integ p7b from=800n to=1600n
let p8b = (i(vq8b)+abs(i(vq8b)))/2
meas tran q_g8b integ p8b from=800n to=1600n
let p9b = (i(vq9b)+abs(i(vq9b)))/2
meas tran q_g9b integ p9b from=800n to=1600n

let e_idle_fj = -q_chain10*supply*1e15
let e_chain1_fj = -q_chain1*supply*1e15 - e_idle_fj*8/9
let e_chain2_fj = -q_chain2*supply*1e15 - e_idle_fj*8/9
let e_chain3_fj = -q_chain3*supply*1e15 - e_idle_fj*8/9
let e_chain4_fj = -q_chain4*supply*1e15 - e_idle_fj*8/9
let e_chain5_fj = -q_chain5*supply*1e15 - e_idle_fj*8/9
let e_chain6_fj = -q_chain6*supply*1e15 - e_idle_fj*8/9
let e_chain7_fj = -q_chain7*supply*1e15 - e_idle_fj*8/9
let e_chain8_fj = -q_chain8*supply*1e15 - e_idle_fj*8/9
let e_chain9_fj = -q_chain9*supply*1e15 - e_idle_fj*8/9
let leak_idle_na = -q_chain10/800n*1e9
let drive_split_pj = (e_chain1_fj+e_chain2_fj+e_chain3_fj+e_chain4_fj+e_chain5_fj+e_chain6_fj+e_chain7_fj+e_chain8_fj+e_chain9_fj)/1000
let drive_pct = drive_split_pj*1e-12/(cl*supply*supply)*100
let q_g1_fc = q_g1*1e15
let q_g2_fc = q_g2*1e15
let q_g3_fc = q_g3*1e15
let q_g4_fc = q_g4*1e15
let q_g5_fc = q_g5*1e15
let q_g6b_fc = q_g6b*1e15
let q_g7b_fc = q_g7b*1e15
let q_g8b_fc = q_g8b*1e15
let q_g9b_fc = q_g9b*1e15
let e_gates_pj = (q_g1+q_g2+q_g3+q_g4+q_g5+q_g6b+q_g7b+q_g8b+q_g9b)*supply*1e12
let e_own1_fj = e_chain1_fj - q_g1_fc*supply
let e_own2_fj = e_chain2_fj - q_g2_fc*supply
let e_own3_fj = e_chain3_fj - q_g3_fc*supply
let e_own4_fj = e_chain4_fj - q_g4_fc*supply
let e_own5_fj = e_chain5_fj - q_g5_fc*supply
let e_own6_fj = e_chain6_fj - q_g6b_fc*supply
let e_own7_fj = e_chain7_fj - q_g7b_fc*supply
let e_own8_fj = e_chain8_fj - q_g8b_fc*supply
let e_own9_fj = e_chain9_fj - q_g9b_fc*supply
let cl_pf = cl*1e12

print e_chain1_fj e_chain2_fj e_chain3_fj e_chain4_fj e_chain5_fj e_chain6_fj e_chain7_fj e_chain8_fj e_chain9_fj
print drive_split_pj drive_pct cl_pf leak_idle_na e_gates_pj
print q_g1_fc q_g2_fc q_g3_fc q_g4_fc q_g5_fc q_g6b_fc q_g7b_fc q_g8b_fc q_g9b_fc
print e_own1_fj e_own2_fj e_own3_fj e_own4_fj e_own5_fj e_own6_fj e_own7_fj e_own8_fj e_own9_fj
.endc
