precharge settling, tap shift and off leakage

.option method=gear reltol=1e-4
.param trise=100n thigh=1.9u
.csparam vs={vdd} trise={trise} thigh={thigh}

* SUPPLIES
vlog vlog 0 {vlogic}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddd vddd 0 {vdd}
vddp vddp 0 {vdd}

* PRE DRIVE
* A buf_1 stands in for the sequencer's flip-flop, whose output stage has the same devices.
* The 20 fF loads are the pre route from the sequencer, about 150 um of Metal2.
vpre src 0 pulse(0 {vlogic} {trise} 0.2n 0.2n {thigh-0.2n} 100u)
rsrc src srcr 1k
xbufa pre_a srcr vlog 0 sg13g2_buf_1
xbufb pre_b srcr vlog 0 sg13g2_buf_1
xbufd pre_d vlog vlog 0 sg13g2_buf_1
xbufp pre_p vlog vlog 0 sg13g2_buf_1
cwa pre_a 0 20f
cwb pre_b 0 20f
cwd pre_d 0 20f
cwp pre_p 0 20f

* EMPTY TANKS
xpa pre_a p1a p2a p3a vdda 0 pclk_precharge
vi1a p1a t1a 0
vi2a p2a t2a 0
vi3a p3a t3a 0
xta t1a t2a t3a 0 pclk_tanks

* FULL TANKS
xpb pre_b p1b p2b p3b vddb 0 pclk_precharge
vi1b p1b t1b 0
vi2b p2b t2b 0
vi3b p3b t3b 0
xtb t1b t2b t3b 0 pclk_tanks
.ic v(t1a)=0 v(t2a)=0 v(t3a)=0 v(t1b)={vdd} v(t2b)={vdd} v(t3b)={vdd}

* UNLOADED LADDER
xpd pre_d t1d t2d t3d vddd 0 pclk_precharge

* SWITCH PROBE
* A 2 uA sink on each output reads the on-resistance of a tap switch at its own tap.
xpp pre_p t1p t2p t3p vddp 0 pclk_precharge
ip1 t1p 0 2u
ip2 t2p 0 2u
ip3 t3p 0 2u

.save v(t1a) v(t2a) v(t3a) v(t1b) v(t2b) v(t3b) v(t1d) v(t2d) v(t3d) v(t1p) v(t2p) v(t3p)
.save v(xpd.top) v(xpd.bottom) v(xpd.tap1) v(xpp.tap1) v(xpp.tap2) v(xpp.tap3)
.save i(vdda) i(vddb) i(vddd) i(vi1a) i(vi2a) i(vi3a) i(vi1b) i(vi2b) i(vi3b)

.control
tran 1n 22.5u

let tset = trise + thigh
let toff = tset + 0.5u
let tfit0 = trise + 0.9u
let tfit1 = trise + 1.4u
let tsleep = tset + 20u

* SETTLING
meas tran v1a find v(t1a) at=$&tset
meas tran v2a find v(t2a) at=$&tset
meas tran v3a find v(t3a) at=$&tset
meas tran v1b find v(t1b) at=$&tset
meas tran v2b find v(t2b) at=$&tset
meas tran v3b find v(t3b) at=$&tset
meas tran v2fit0 find v(t2a) at=$&tfit0
meas tran v2fit1 find v(t2a) at=$&tfit1
let err1 = abs(v1a - 0.25*vs)/vs
let err2 = abs(v2a - 0.5*vs)/vs
let err3 = abs(v3a - 0.75*vs)/vs
let err_max = max(max(err1, err2), err3)
let err1_vdd = abs(v1b - 0.25*vs)/vs
let err2_vdd = abs(v2b - 0.5*vs)/vs
let err3_vdd = abs(v3b - 0.75*vs)/vs
let err_max_vdd = max(max(err1_vdd, err2_vdd), err3_vdd)

* TAP SHIFT AND LADDER
meas tran vt1 find v(t1d) at=$&tset
meas tran vt2 find v(t2d) at=$&tset
meas tran vt3 find v(t3d) at=$&tset
meas tran vtop find v(xpd.top) at=$&tset
meas tran vbottom find v(xpd.bottom) at=$&tset
meas tran vtap1 find v(xpd.tap1) at=$&tset
meas tran iladder find i(vddd) at=$&tset
let tap_err1 = (vt1 - 0.25*vs)/vs
let tap_err2 = (vt2 - 0.5*vs)/vs
let tap_err3 = (vt3 - 0.75*vs)/vs
let tap_err_max = max(max(abs(tap_err1), abs(tap_err2)), abs(tap_err3))
let ladder_ua = -iladder*1e6
let r_head = (vs - vtop)/(-iladder)
let r_foot = vbottom/(-iladder)
let r_seg = (vtap1 - vbottom)/(-iladder)
let tau_fit_ns = 0.5e3/ln(abs(v2fit0 - vt2)/abs(v2fit1 - vt2))

* TAP SWITCH RESISTANCE
meas tran vs1 find v(xpp.tap1) at=$&tset
meas tran vs2 find v(xpp.tap2) at=$&tset
meas tran vs3 find v(xpp.tap3) at=$&tset
meas tran vo1 find v(t1p) at=$&tset
meas tran vo2 find v(t2p) at=$&tset
meas tran vo3 find v(t3p) at=$&tset
let r_sw1 = (vs1 - vo1)/2u
let r_sw2 = (vs2 - vo2)/2u
let r_sw3 = (vs3 - vo3)/2u

* OFF CURRENTS
meas tran idda_off find i(vdda) at=$&toff
meas tran iddb_off find i(vddb) at=$&toff
meas tran i1a_off find i(vi1a) at=$&toff
meas tran i2a_off find i(vi2a) at=$&toff
meas tran i3a_off find i(vi3a) at=$&toff
meas tran i1b_off find i(vi1b) at=$&toff
meas tran i2b_off find i(vi2b) at=$&toff
meas tran i3b_off find i(vi3b) at=$&toff
meas tran idda_sleep find i(vdda) at=$&tsleep
meas tran i1a_sleep find i(vi1a) at=$&tsleep
meas tran i2a_sleep find i(vi2a) at=$&tsleep
meas tran i3a_sleep find i(vi3a) at=$&tsleep
let idd_off_na = -1e9*min(idda_off, iddb_off)
let itank_off_na = 1e9*max(abs(i1a_off) + abs(i2a_off) + abs(i3a_off), abs(i1b_off) + abs(i2b_off) + abs(i3b_off))
let idd_sleep_na = -1e9*idda_sleep
let itank_sleep_na = 1e9*(abs(i1a_sleep) + abs(i2a_sleep) + abs(i3a_sleep))

echo "err1 = $&err1"
echo "err2 = $&err2"
echo "err3 = $&err3"
echo "err_max = $&err_max"
echo "err1_vdd = $&err1_vdd"
echo "err2_vdd = $&err2_vdd"
echo "err3_vdd = $&err3_vdd"
echo "err_max_vdd = $&err_max_vdd"
echo "tau_fit_ns = $&tau_fit_ns"
echo "tap_err1 = $&tap_err1"
echo "tap_err2 = $&tap_err2"
echo "tap_err3 = $&tap_err3"
echo "tap_err_max = $&tap_err_max"
echo "ladder_ua = $&ladder_ua"
echo "r_head = $&r_head"
echo "r_foot = $&r_foot"
echo "r_seg = $&r_seg"
echo "r_sw1 = $&r_sw1"
echo "r_sw2 = $&r_sw2"
echo "r_sw3 = $&r_sw3"
echo "idd_off_na = $&idd_off_na"
echo "itank_off_na = $&itank_off_na"
echo "idd_sleep_na = $&idd_sleep_na"
echo "itank_sleep_na = $&itank_sleep_na"
.endc
.end
