8-step precharge settling, tap shift and off leakage

.option method=gear reltol=1e-4
.param trise=100n thigh=1.9u
.csparam vs={vdd} trise={trise} thigh={thigh}

* SUPPLIES
vlog vlog 0 {vlogic}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddd vddd 0 {vdd}
vddp vddp 0 {vdd}
vdds vdds 0 {vdd}

* PRE DRIVE
* A buf_1 stands in for the sequencer's flip-flop, whose output stage has the same devices.
* The 20 fF loads are the pre route from the sequencer, about 150 um of Metal2.
vpre src 0 pulse(0 {vlogic} {trise} 0.2n 0.2n {thigh-0.2n} 100u)
rsrc src srcr 1k
xbufa pre_a srcr vlog 0 sg13g2_buf_1
xbufb pre_b srcr vlog 0 sg13g2_buf_1
xbufd pre_d vlog vlog 0 sg13g2_buf_1
xbufp pre_p vlog vlog 0 sg13g2_buf_1
xbufs pre_s 0 vlog 0 sg13g2_buf_1
cwa pre_a 0 20f
cwb pre_b 0 20f
cwd pre_d 0 20f
cwp pre_p 0 20f
cws pre_s 0 20f

* EMPTY TANKS
xpa pre_a p1a p2a p3a p4a p5a p6a p7a vdda 0 pclk8_precharge
vi1a p1a t1a 0
vi2a p2a t2a 0
vi3a p3a t3a 0
vi4a p4a t4a 0
vi5a p5a t5a 0
vi6a p6a t6a 0
vi7a p7a t7a 0
xta t1a t2a t3a t4a t5a t6a t7a 0 pclk8_tanks

* FULL TANKS
xpb pre_b p1b p2b p3b p4b p5b p6b p7b vddb 0 pclk8_precharge
vi1b p1b t1b 0
vi2b p2b t2b 0
vi3b p3b t3b 0
vi4b p4b t4b 0
vi5b p5b t5b 0
vi6b p6b t6b 0
vi7b p7b t7b 0
xtb t1b t2b t3b t4b t5b t6b t7b 0 pclk8_tanks

.ic v(t1a)=0 v(t2a)=0 v(t3a)=0 v(t4a)=0 v(t5a)=0 v(t6a)=0 v(t7a)=0
+ v(t1b)={vdd} v(t2b)={vdd} v(t3b)={vdd} v(t4b)={vdd} v(t5b)={vdd} v(t6b)={vdd} v(t7b)={vdd}

* UNLOADED LADDER
xpd pre_d t1d t2d t3d t4d t5d t6d t7d vddd 0 pclk8_precharge

* SWITCH PROBE
* A 2 uA sink on each output reads the on-resistance of a tap switch at its own tap.
xpp pre_p t1p t2p t3p t4p t5p t6p t7p vddp 0 pclk8_precharge
ip1 t1p 0 2u
ip2 t2p 0 2u
ip3 t3p 0 2u
ip4 t4p 0 2u
ip5 t5p 0 2u
ip6 t6p 0 2u
ip7 t7p 0 2u

* HELD TANKS
* Tanks held at their steady levels through 1 kohm with pre low from the start, so the operating
* point is the ladder's own parked level after a long sleep.
xps pre_s p1s p2s p3s p4s p5s p6s p7s vdds 0 pclk8_precharge
vi1s p1s t1s 0
vi2s p2s t2s 0
vi3s p3s t3s 0
vi4s p4s t4s 0
vi5s p5s t5s 0
vi6s p6s t6s 0
vi7s p7s t7s 0
vh1 h1 0 {0.196*vdd}
rh1 h1 t1s 1k
vh2 h2 0 {0.311*vdd}
rh2 h2 t2s 1k
vh3 h3 0 {0.426*vdd}
rh3 h3 t3s 1k
vh4 h4 0 {0.541*vdd}
rh4 h4 t4s 1k
vh5 h5 0 {0.656*vdd}
rh5 h5 t5s 1k
vh6 h6 0 {0.77*vdd}
rh6 h6 t6s 1k
vh7 h7 0 {0.885*vdd}
rh7 h7 t7s 1k
xts t1s t2s t3s t4s t5s t6s t7s 0 pclk8_tanks

.save v(t1a) v(t2a) v(t3a) v(t4a) v(t5a) v(t6a) v(t7a)
.save v(t1b) v(t2b) v(t3b) v(t4b) v(t5b) v(t6b) v(t7b)
.save v(t1d) v(t2d) v(t3d) v(t4d) v(t5d) v(t6d) v(t7d)
.save v(t1p) v(t2p) v(t3p) v(t4p) v(t5p) v(t6p) v(t7p)
.save v(xpd.top) v(xpd.bottom) v(xpd.tap1) v(xpd.tap2) v(xpd.tap3) v(xpd.tap4) v(xpd.tap5) v(xpd.tap6) v(xpd.tap7)
.save v(xpp.tap1) v(xpp.tap2) v(xpp.tap3) v(xpp.tap4) v(xpp.tap5) v(xpp.tap6) v(xpp.tap7)
.save v(xps.top)
.save i(vdda) i(vddb) i(vddd) i(vdds)
.save i(vi1a) i(vi2a) i(vi3a) i(vi4a) i(vi5a) i(vi6a) i(vi7a)
.save i(vi1b) i(vi2b) i(vi3b) i(vi4b) i(vi5b) i(vi6b) i(vi7b)
.save i(vi1s) i(vi2s) i(vi3s) i(vi4s) i(vi5s) i(vi6s) i(vi7s)

.control
tran 1n 23u

let tset = trise + thigh
let toff = tset + 0.5u
let toff_end = toff + 0.8u
let tfit0 = trise + 0.6u
let tfit1 = trise + 1.1u
let tsleep = tset + 20u
let tsleep_end = tsleep + 0.8u

* TAP LEVELS
meas tran vt1 find v(t1d) at=$&tset
meas tran vt2 find v(t2d) at=$&tset
meas tran vt3 find v(t3d) at=$&tset
meas tran vt4 find v(t4d) at=$&tset
meas tran vt5 find v(t5d) at=$&tset
meas tran vt6 find v(t6d) at=$&tset
meas tran vt7 find v(t7d) at=$&tset
let tap_err1 = (vt1 - 12/61*vs)/vs
let tap_err2 = (vt2 - 19/61*vs)/vs
let tap_err3 = (vt3 - 26/61*vs)/vs
let tap_err4 = (vt4 - 33/61*vs)/vs
let tap_err5 = (vt5 - 40/61*vs)/vs
let tap_err6 = (vt6 - 47/61*vs)/vs
let tap_err7 = (vt7 - 54/61*vs)/vs
let tap_err_max = max(max(max(max(max(max(abs(tap_err1), abs(tap_err2)), abs(tap_err3)), abs(tap_err4)), abs(tap_err5)), abs(tap_err6)), abs(tap_err7))

* SETTLING
meas tran v1a find v(t1a) at=$&tset
meas tran v2a find v(t2a) at=$&tset
meas tran v3a find v(t3a) at=$&tset
meas tran v4a find v(t4a) at=$&tset
meas tran v5a find v(t5a) at=$&tset
meas tran v6a find v(t6a) at=$&tset
meas tran v7a find v(t7a) at=$&tset
meas tran v1b find v(t1b) at=$&tset
meas tran v2b find v(t2b) at=$&tset
meas tran v3b find v(t3b) at=$&tset
meas tran v4b find v(t4b) at=$&tset
meas tran v5b find v(t5b) at=$&tset
meas tran v6b find v(t6b) at=$&tset
meas tran v7b find v(t7b) at=$&tset
let err1 = abs(v1a - vt1)/vs
let err2 = abs(v2a - vt2)/vs
let err3 = abs(v3a - vt3)/vs
let err4 = abs(v4a - vt4)/vs
let err5 = abs(v5a - vt5)/vs
let err6 = abs(v6a - vt6)/vs
let err7 = abs(v7a - vt7)/vs
let err1_vdd = abs(v1b - vt1)/vs
let err2_vdd = abs(v2b - vt2)/vs
let err3_vdd = abs(v3b - vt3)/vs
let err4_vdd = abs(v4b - vt4)/vs
let err5_vdd = abs(v5b - vt5)/vs
let err6_vdd = abs(v6b - vt6)/vs
let err7_vdd = abs(v7b - vt7)/vs
let err_max = max(max(max(max(max(max(err1, err2), err3), err4), err5), err6), err7)
let err_max_vdd = max(max(max(max(max(max(err1_vdd, err2_vdd), err3_vdd), err4_vdd), err5_vdd), err6_vdd), err7_vdd)
meas tran v1fit0 find v(t1a) at=$&tfit0
meas tran v1fit1 find v(t1a) at=$&tfit1
meas tran v4fit0 find v(t4a) at=$&tfit0
meas tran v4fit1 find v(t4a) at=$&tfit1
meas tran v7fit0 find v(t7a) at=$&tfit0
meas tran v7fit1 find v(t7a) at=$&tfit1
let tau1_ns = 0.5e3/ln(abs(v1fit0 - vt1)/abs(v1fit1 - vt1))
let tau4_ns = 0.5e3/ln(abs(v4fit0 - vt4)/abs(v4fit1 - vt4))
let tau7_ns = 0.5e3/ln(abs(v7fit0 - vt7)/abs(v7fit1 - vt7))
let tau_fit_ns = max(max(tau1_ns, tau4_ns), tau7_ns)

* HEADER, FOOTER AND LADDER
meas tran vtop find v(xpd.top) at=$&tset
meas tran vbottom find v(xpd.bottom) at=$&tset
meas tran iladder find i(vddd) at=$&tset
let ladder_ua = -iladder*1e6
let r_head = (vs - vtop)/(-iladder)
let r_foot = vbottom/(-iladder)
let r_seg = (vt3 - vt2)/(-iladder)

* TAP SWITCH RESISTANCE
meas tran vs1 find v(xpp.tap1) at=$&tset
meas tran vo1 find v(t1p) at=$&tset
let r_sw1 = (vs1 - vo1)/2u
meas tran vs2 find v(xpp.tap2) at=$&tset
meas tran vo2 find v(t2p) at=$&tset
let r_sw2 = (vs2 - vo2)/2u
meas tran vs3 find v(xpp.tap3) at=$&tset
meas tran vo3 find v(t3p) at=$&tset
let r_sw3 = (vs3 - vo3)/2u
meas tran vs4 find v(xpp.tap4) at=$&tset
meas tran vo4 find v(t4p) at=$&tset
let r_sw4 = (vs4 - vo4)/2u
meas tran vs5 find v(xpp.tap5) at=$&tset
meas tran vo5 find v(t5p) at=$&tset
let r_sw5 = (vs5 - vo5)/2u
meas tran vs6 find v(xpp.tap6) at=$&tset
meas tran vo6 find v(t6p) at=$&tset
let r_sw6 = (vs6 - vo6)/2u
meas tran vs7 find v(xpp.tap7) at=$&tset
meas tran vo7 find v(t7p) at=$&tset
let r_sw7 = (vs7 - vo7)/2u

* OFF CURRENTS
meas tran idda_off find i(vdda) at=$&toff
meas tran iddb_off find i(vddb) at=$&toff
meas tran idda_sleep find i(vdda) at=$&tsleep
meas tran idds_sleep find i(vdds) at=$&tsleep
let idd_off_na = -1e9*min(idda_off, iddb_off)
let sleep_na = -1e9*min(idda_sleep, idds_sleep)

* TAP LEAKAGE INTO THE TANKS
meas tran qa1 integ i(vi1a) from=$&toff to=$&toff_end
meas tran qb1 integ i(vi1b) from=$&toff to=$&toff_end
meas tran qs1 integ i(vi1s) from=$&tsleep to=$&tsleep_end
let tap_leak1_fc = 1e15*max(max(abs(qa1), abs(qb1)), abs(qs1))
meas tran qa2 integ i(vi2a) from=$&toff to=$&toff_end
meas tran qb2 integ i(vi2b) from=$&toff to=$&toff_end
meas tran qs2 integ i(vi2s) from=$&tsleep to=$&tsleep_end
let tap_leak2_fc = 1e15*max(max(abs(qa2), abs(qb2)), abs(qs2))
meas tran qa3 integ i(vi3a) from=$&toff to=$&toff_end
meas tran qb3 integ i(vi3b) from=$&toff to=$&toff_end
meas tran qs3 integ i(vi3s) from=$&tsleep to=$&tsleep_end
let tap_leak3_fc = 1e15*max(max(abs(qa3), abs(qb3)), abs(qs3))
meas tran qa4 integ i(vi4a) from=$&toff to=$&toff_end
meas tran qb4 integ i(vi4b) from=$&toff to=$&toff_end
meas tran qs4 integ i(vi4s) from=$&tsleep to=$&tsleep_end
let tap_leak4_fc = 1e15*max(max(abs(qa4), abs(qb4)), abs(qs4))
meas tran qa5 integ i(vi5a) from=$&toff to=$&toff_end
meas tran qb5 integ i(vi5b) from=$&toff to=$&toff_end
meas tran qs5 integ i(vi5s) from=$&tsleep to=$&tsleep_end
let tap_leak5_fc = 1e15*max(max(abs(qa5), abs(qb5)), abs(qs5))
meas tran qa6 integ i(vi6a) from=$&toff to=$&toff_end
meas tran qb6 integ i(vi6b) from=$&toff to=$&toff_end
meas tran qs6 integ i(vi6s) from=$&tsleep to=$&tsleep_end
let tap_leak6_fc = 1e15*max(max(abs(qa6), abs(qb6)), abs(qs6))
meas tran qa7 integ i(vi7a) from=$&toff to=$&toff_end
meas tran qb7 integ i(vi7b) from=$&toff to=$&toff_end
meas tran qs7 integ i(vi7s) from=$&tsleep to=$&tsleep_end
let tap_leak7_fc = 1e15*max(max(abs(qa7), abs(qb7)), abs(qs7))
let tap_leak_max_fc = max(max(max(max(max(max(tap_leak1_fc, tap_leak2_fc), tap_leak3_fc), tap_leak4_fc), tap_leak5_fc), tap_leak6_fc), tap_leak7_fc)
meas tran vfloat find v(xps.top) at=$&tsleep

echo "tap_err1 = $&tap_err1"
echo "tap_err2 = $&tap_err2"
echo "tap_err3 = $&tap_err3"
echo "tap_err4 = $&tap_err4"
echo "tap_err5 = $&tap_err5"
echo "tap_err6 = $&tap_err6"
echo "tap_err7 = $&tap_err7"
echo "tap_err_max = $&tap_err_max"
echo "err1 = $&err1"
echo "err2 = $&err2"
echo "err3 = $&err3"
echo "err4 = $&err4"
echo "err5 = $&err5"
echo "err6 = $&err6"
echo "err7 = $&err7"
echo "err_max = $&err_max"
echo "err1_vdd = $&err1_vdd"
echo "err2_vdd = $&err2_vdd"
echo "err3_vdd = $&err3_vdd"
echo "err4_vdd = $&err4_vdd"
echo "err5_vdd = $&err5_vdd"
echo "err6_vdd = $&err6_vdd"
echo "err7_vdd = $&err7_vdd"
echo "err_max_vdd = $&err_max_vdd"
echo "tau1_ns = $&tau1_ns"
echo "tau4_ns = $&tau4_ns"
echo "tau7_ns = $&tau7_ns"
echo "tau_fit_ns = $&tau_fit_ns"
echo "ladder_ua = $&ladder_ua"
echo "r_head = $&r_head"
echo "r_foot = $&r_foot"
echo "r_seg = $&r_seg"
echo "r_sw1 = $&r_sw1"
echo "r_sw2 = $&r_sw2"
echo "r_sw3 = $&r_sw3"
echo "r_sw4 = $&r_sw4"
echo "r_sw5 = $&r_sw5"
echo "r_sw6 = $&r_sw6"
echo "r_sw7 = $&r_sw7"
echo "idd_off_na = $&idd_off_na"
echo "sleep_na = $&sleep_na"
echo "vfloat = $&vfloat"
echo "tap_leak1_fc = $&tap_leak1_fc"
echo "tap_leak2_fc = $&tap_leak2_fc"
echo "tap_leak3_fc = $&tap_leak3_fc"
echo "tap_leak4_fc = $&tap_leak4_fc"
echo "tap_leak5_fc = $&tap_leak5_fc"
echo "tap_leak6_fc = $&tap_leak6_fc"
echo "tap_leak7_fc = $&tap_leak7_fc"
echo "tap_leak_max_fc = $&tap_leak_max_fc"
.endc
.end
