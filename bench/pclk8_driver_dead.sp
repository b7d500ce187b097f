Gate driver dead time between adjacent switches, 8-step variant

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

* ENABLE WIRE MISMATCH
* Extra wiring on one enable, zero unless set from the command line (--at wire_en4=40f).
.param wire_en1=0 wire_en2=0 wire_en3=0 wire_en4=0 wire_en5=0 wire_en6=0 wire_en7=0 wire_en8=0 wire_en9=0
cxen1 en1 0 {wire_en1}
cxen2 en2 0 {wire_en2}
cxen3 en3 0 {wire_en3}
cxen4 en4 0 {wire_en4}
cxen5 en5 0 {wire_en5}
cxen6 en6 0 {wire_en6}
cxen7 en7 0 {wire_en7}
cxen8 en8 0 {wire_en8}
cxen9 en9 0 {wire_en9}

* STEP LIMIT
* Each source sets a breakpoint every 10 ps for 4 ns from 0.5 ns before one of the 16
* transitions, so the gate edges are resolved there and the steps grow freely in between.
vstep1 step1 0 pulse(0 1m 224.5n 10p 10p 0 20p 200)
rstep1 step1 0 1k
vstep2 step2 0 pulse(0 1m 249.5n 10p 10p 0 20p 200)
rstep2 step2 0 1k
vstep3 step3 0 pulse(0 1m 274.5n 10p 10p 0 20p 200)
rstep3 step3 0 1k
vstep4 step4 0 pulse(0 1m 299.5n 10p 10p 0 20p 200)
rstep4 step4 0 1k
vstep5 step5 0 pulse(0 1m 324.5n 10p 10p 0 20p 200)
rstep5 step5 0 1k
vstep6 step6 0 pulse(0 1m 349.5n 10p 10p 0 20p 200)
rstep6 step6 0 1k
vstep7 step7 0 pulse(0 1m 374.5n 10p 10p 0 20p 200)
rstep7 step7 0 1k
vstep8 step8 0 pulse(0 1m 399.5n 10p 10p 0 20p 200)
rstep8 step8 0 1k
vstep9 step9 0 pulse(0 1m 624.5n 10p 10p 0 20p 200)
rstep9 step9 0 1k
vstep10 step10 0 pulse(0 1m 649.5n 10p 10p 0 20p 200)
rstep10 step10 0 1k
vstep11 step11 0 pulse(0 1m 674.5n 10p 10p 0 20p 200)
rstep11 step11 0 1k
vstep12 step12 0 pulse(0 1m 699.5n 10p 10p 0 20p 200)
rstep12 step12 0 1k
vstep13 step13 0 pulse(0 1m 724.5n 10p 10p 0 20p 200)
rstep13 step13 0 1k
vstep14 step14 0 pulse(0 1m 749.5n 10p 10p 0 20p 200)
rstep14 step14 0 1k
vstep15 step15 0 pulse(0 1m 774.5n 10p 10p 0 20p 200)
rstep15 step15 0 1k
vstep16 step16 0 pulse(0 1m 799.5n 10p 10p 0 20p 200)
rstep16 step16 0 1k

* DRIVERS, BANK, PRECHARGE, TANKS AND LOAD
* The drivers have their own supply source.
vdriver vdrv 0 {vdd}
xdrv en1 en2 en3 en4 en5 en6 en7 en8 en9 g1 g2 g3 g4 g5 g6b g7b g8b g9b vdrv 0 pclk8_driver
vsupply vdd 0 {vdd}
xsw pc t1 t2 t3 t4 t5 t6 t7 g1 g2 g3 g4 g5 g6b g7b g8b g9b vdd 0 pclk8_switch
vpre presrc 0 0
rpre presrc pre 1k
xprecharge pre t1 t2 t3 t4 t5 t6 t7 vdd 0 pclk8_precharge
xtanks t1 t2 t3 t4 t5 t6 t7 0 pclk8_tanks
vhigh high 0 {vdd}
ra high a 1k
rb high b 1k
rab 0 ab 1k
rbb 0 bb 1k
xload pc a ab b bb y yb 0 pclk_load

* WIRE ESTIMATES OF THE CORE
cwpc pc 0 25f
cwt1 t1 0 100f
cwt2 t2 0 100f
cwt3 t3 0 100f
cwt4 t4 0 100f
cwt5 t5 0 100f
cwt6 t6 0 100f
cwt7 t7 0 100f
cwg1 g1 0 6f
cwg2 g2 0 6f
cwg3 g3 0 6f
cwg4 g4 0 6f
cwg5 g5 0 6f
cwg6b g6b 0 6f
cwg7b g7b 0 6f
cwg8b g8b 0 6f
cwg9b g9b 0 6f

.ic v(t1)={0.196*vdd} v(t2)={0.311*vdd} v(t3)={0.426*vdd} v(t4)={0.541*vdd} v(t5)={0.656*vdd} v(t6)={0.77*vdd} v(t7)={0.885*vdd} v(pc)=0

.option method=gear reltol=1e-4
.save v(vdrv) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6b) v(g7b) v(g8b) v(g9b)

.control
tran 1n 810n
meas tran supply find v(vdrv) at=100n
let level_n = 0.3
let level_p = supply - 0.3
let full_n = 0.9*supply
let full_p = 0.1*supply

* DEAD TIME AT EACH TRANSITION
* A gate counts as on once it is 0.3 V past its rail, so the dead time runs from the outgoing
* gate leaving that level to the incoming gate reaching it. close is the time from the enable
* edge until the incoming gate is within 10% of its rail.

* S1 TO S2
meas tran off1 when v(g1)=$&level_n fall=1 td=224n
meas tran on1 when v(g2)=$&level_n rise=1 td=224n
meas tran full1 when v(g2)=$&full_n rise=1 td=224n
let dead_1_s1_s2 = (on1 - off1)*1e9
let close_1_s2_ns = (full1 - 225n)*1e9

* S2 TO S3
meas tran off2 when v(g2)=$&level_n fall=1 td=249n
meas tran on2 when v(g3)=$&level_n rise=1 td=249n
meas tran full2 when v(g3)=$&full_n rise=1 td=249n
let dead_2_s2_s3 = (on2 - off2)*1e9
let close_2_s3_ns = (full2 - 250n)*1e9

* S3 TO S4
meas tran off3 when v(g3)=$&level_n fall=1 td=274n
meas tran on3 when v(g4)=$&level_n rise=1 td=274n
meas tran full3 when v(g4)=$&full_n rise=1 td=274n
let dead_3_s3_s4 = (on3 - off3)*1e9
let close_3_s4_ns = (full3 - 275n)*1e9

* S4 TO S5
meas tran off4 when v(g4)=$&level_n fall=1 td=299n
meas tran on4 when v(g5)=$&level_n rise=1 td=299n
meas tran full4 when v(g5)=$&full_n rise=1 td=299n
let dead_4_s4_s5 = (on4 - off4)*1e9
let close_4_s5_ns = (full4 - 300n)*1e9

* S5 TO S6
meas tran off5 when v(g5)=$&level_n fall=1 td=324n
meas tran on5 when v(g6b)=$&level_p fall=1 td=324n
meas tran full5 when v(g6b)=$&full_p fall=1 td=324n
let dead_5_s5_s6 = (on5 - off5)*1e9
let close_5_s6_ns = (full5 - 325n)*1e9

* S6 TO S7
meas tran off6 when v(g6b)=$&level_p rise=1 td=349n
meas tran on6 when v(g7b)=$&level_p fall=1 td=349n
meas tran full6 when v(g7b)=$&full_p fall=1 td=349n
let dead_6_s6_s7 = (on6 - off6)*1e9
let close_6_s7_ns = (full6 - 350n)*1e9

* S7 TO S8
meas tran off7 when v(g7b)=$&level_p rise=1 td=374n
meas tran on7 when v(g8b)=$&level_p fall=1 td=374n
meas tran full7 when v(g8b)=$&full_p fall=1 td=374n
let dead_7_s7_s8 = (on7 - off7)*1e9
let close_7_s8_ns = (full7 - 375n)*1e9

* S8 TO S9
meas tran off8 when v(g8b)=$&level_p rise=1 td=399n
meas tran on8 when v(g9b)=$&level_p fall=1 td=399n
meas tran full8 when v(g9b)=$&full_p fall=1 td=399n
let dead_8_s8_s9 = (on8 - off8)*1e9
let close_8_s9_ns = (full8 - 400n)*1e9

* S9 TO S8
meas tran off9 when v(g9b)=$&level_p rise=1 td=624n
meas tran on9 when v(g8b)=$&level_p fall=1 td=624n
meas tran full9 when v(g8b)=$&full_p fall=1 td=624n
let dead_9_s9_s8 = (on9 - off9)*1e9
let close_9_s8_ns = (full9 - 625n)*1e9

* S8 TO S7
meas tran off10 when v(g8b)=$&level_p rise=1 td=649n
meas tran on10 when v(g7b)=$&level_p fall=1 td=649n
meas tran full10 when v(g7b)=$&full_p fall=1 td=649n
let dead_10_s8_s7 = (on10 - off10)*1e9
let close_10_s7_ns = (full10 - 650n)*1e9

* S7 TO S6
meas tran off11 when v(g7b)=$&level_p rise=1 td=674n
meas tran on11 when v(g6b)=$&level_p fall=1 td=674n
meas tran full11 when v(g6b)=$&full_p fall=1 td=674n
let dead_11_s7_s6 = (on11 - off11)*1e9
let close_11_s6_ns = (full11 - 675n)*1e9

* S6 TO S5
meas tran off12 when v(g6b)=$&level_p rise=1 td=699n
meas tran on12 when v(g5)=$&level_n rise=1 td=699n
meas tran full12 when v(g5)=$&full_n rise=1 td=699n
let dead_12_s6_s5 = (on12 - off12)*1e9
let close_12_s5_ns = (full12 - 700n)*1e9

* S5 TO S4
meas tran off13 when v(g5)=$&level_n fall=1 td=724n
meas tran on13 when v(g4)=$&level_n rise=1 td=724n
meas tran full13 when v(g4)=$&full_n rise=1 td=724n
let dead_13_s5_s4 = (on13 - off13)*1e9
let close_13_s4_ns = (full13 - 725n)*1e9

* S4 TO S3
meas tran off14 when v(g4)=$&level_n fall=1 td=749n
meas tran on14 when v(g3)=$&level_n rise=1 td=749n
meas tran full14 when v(g3)=$&full_n rise=1 td=749n
let dead_14_s4_s3 = (on14 - off14)*1e9
let close_14_s3_ns = (full14 - 750n)*1e9

* S3 TO S2
meas tran off15 when v(g3)=$&level_n fall=1 td=774n
meas tran on15 when v(g2)=$&level_n rise=1 td=774n
meas tran full15 when v(g2)=$&full_n rise=1 td=774n
let dead_15_s3_s2 = (on15 - off15)*1e9
let close_15_s2_ns = (full15 - 775n)*1e9

* S2 TO S1
meas tran off16 when v(g2)=$&level_n fall=1 td=799n
meas tran on16 when v(g1)=$&level_n rise=1 td=799n
meas tran full16 when v(g1)=$&full_n rise=1 td=799n
let dead_16_s2_s1 = (on16 - off16)*1e9
let close_16_s1_ns = (full16 - 800n)*1e9

let dead_list = vector(16)
let dead_list[0] = dead_1_s1_s2
let dead_list[1] = dead_2_s2_s3
let dead_list[2] = dead_3_s3_s4
let dead_list[3] = dead_4_s4_s5
let dead_list[4] = dead_5_s5_s6
let dead_list[5] = dead_6_s6_s7
let dead_list[6] = dead_7_s7_s8
let dead_list[7] = dead_8_s8_s9
let dead_list[8] = dead_9_s9_s8
let dead_list[9] = dead_10_s8_s7
let dead_list[10] = dead_11_s7_s6
let dead_list[11] = dead_12_s6_s5
let dead_list[12] = dead_13_s5_s4
let dead_list[13] = dead_14_s4_s3
let dead_list[14] = dead_15_s3_s2
let dead_list[15] = dead_16_s2_s1
let dead_min_ns = vecmin(dead_list)
let dead_max_ns = vecmax(dead_list)

print dead_1_s1_s2 dead_2_s2_s3 dead_3_s3_s4 dead_4_s4_s5 dead_5_s5_s6 dead_6_s6_s7 dead_7_s7_s8 dead_8_s8_s9
print dead_9_s9_s8 dead_10_s8_s7 dead_11_s7_s6 dead_12_s6_s5 dead_13_s5_s4 dead_14_s4_s3 dead_15_s3_s2 dead_16_s2_s1
print close_1_s2_ns close_2_s3_ns close_3_s4_ns close_4_s5_ns close_5_s6_ns close_6_s7_ns close_7_s8_ns close_8_s9_ns close_9_s8_ns close_10_s7_ns close_11_s6_ns close_12_s5_ns close_13_s4_ns close_14_s3_ns close_15_s2_ns close_16_s1_ns
print dead_min_ns dead_max_ns
.endc
