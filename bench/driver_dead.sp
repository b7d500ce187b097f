Gate driver dead time and leakage on the switch bank

* SEQUENCER OUTPUTS
* Each enable comes from an sg13g2_inv_1, the same output stage as the sequencer's sg13g2_dfrbp_1.
vlogic_supply vlogic 0 {vlogic}
vin1 in1 0 pwl(0n 0 5n 0 5.1n {vlogic} 280n {vlogic} 280.1n 0)
vin2 in2 0 pwl(0n {vlogic} 5n {vlogic} 5.1n 0 30n 0 30.1n {vlogic} 255n {vlogic} 255.1n 0 280n 0 280.1n {vlogic})
vin3 in3 0 pwl(0n {vlogic} 30n {vlogic} 30.1n 0 55n 0 55.1n {vlogic} 230n {vlogic} 230.1n 0 255n 0 255.1n {vlogic})
vin4 in4 0 pwl(0n {vlogic} 55n {vlogic} 55.1n 0 80n 0 80.1n {vlogic} 205n {vlogic} 205.1n 0 230n 0 230.1n {vlogic})
vin5 in5 0 pwl(0n {vlogic} 80n {vlogic} 80.1n 0 205n 0 205.1n {vlogic})
rin1 in1 inr1 1k
rin2 in2 inr2 1k
rin3 in3 inr3 1k
rin4 in4 inr4 1k
rin5 in5 inr5 1k
xinv1 en1 inr1 vlogic 0 sg13g2_inv_1
xinv2 en2 inr2 vlogic 0 sg13g2_inv_1
xinv3 en3 inr3 vlogic 0 sg13g2_inv_1
xinv4 en4 inr4 vlogic 0 sg13g2_inv_1
xinv5 en5 inr5 vlogic 0 sg13g2_inv_1
* 100 um of Metal2 from the sequencer to the drivers
cen1 en1 0 15f
cen2 en2 0 15f
cen3 en3 0 15f
cen4 en4 0 15f
cen5 en5 0 15f

* ENABLE WIRE MISMATCH
* Extra wiring on one enable, zero unless set from the command line (--at wire_en3=85f).
.param wire_en1=0 wire_en2=0 wire_en3=0 wire_en4=0 wire_en5=0
cxen1 en1 0 {wire_en1}
cxen2 en2 0 {wire_en2}
cxen3 en3 0 {wire_en3}
cxen4 en4 0 {wire_en4}
cxen5 en5 0 {wire_en5}

* DRIVERS, BANK AND LOAD
* The drivers have their own supply source so that their current can be measured.
vdriver vdrv 0 {vdd}
xdrv en1 en2 en3 en4 en5 g1 g2 g2b g3 g3b g4 g4b g5b vdrv 0 pclk_driver
vsupply vdd 0 {vdd}
xsw pc t1 t2 t3 g1 g2 g2b g3 g3b g4 g4b g5b vdd 0 pclk_switch
xtanks t1 t2 t3 0 pclk_tanks
xcl1 pc 0 cap_cmim w=57.68u l=57.68u
xcl2 pc 0 cap_cmim w=57.68u l=57.68u
cpc pc 0 300f

* GATE WIRING
* Estimate for the core's schematic, which holds no wire loads: 40 um of Metal2 from the
* driver row to the bank at about 0.15 fF/um.
cwg1 g1 0 6f
cwg2 g2 0 6f
cwg2b g2b 0 6f
cwg3 g3 0 6f
cwg3b g3b 0 6f
cwg4 g4 0 6f
cwg4b g4b 0 6f
cwg5b g5b 0 6f

.ic v(t1)={0.28*vdd} v(t2)={0.5*vdd} v(t3)={0.72*vdd} v(pc)=0

.option method=gear reltol=1e-4
.save v(g1) v(g2) v(g2b) v(g3) v(g3b) v(g4) v(g4b) v(g5b) v(vdrv) i(vdriver)

.control
tran 10p 380n
meas tran supply find v(vdrv) at=100n
let level_n = 0.3
let level_p = supply - 0.3
let full_n = 0.9*supply
let full_p = 0.1*supply

* DEAD TIME AT EACH TRANSITION
* A gate counts as on once it is 0.3 V past its rail, so the dead time runs from the
* last outgoing gate leaving that level to the first incoming gate reaching it.
* close_N is the time from the clock edge until every incoming gate is within 10% of its rail.

* S1 TO S2
meas tran off1_n when v(g1)=$&level_n fall=1 td=4n
meas tran on1_n when v(g2)=$&level_n rise=1 td=4n
meas tran full1_n when v(g2)=$&full_n rise=1 td=4n
meas tran on1_p when v(g2b)=$&level_p fall=1 td=4n
meas tran full1_p when v(g2b)=$&full_p fall=1 td=4n
let dead_1_s1_s2 = ((on1_n+on1_p-abs(on1_n-on1_p))/2 - off1_n)*1e9
let close_1_s2_ns = ((full1_n+full1_p+abs(full1_n-full1_p))/2 - 5n)*1e9

* S2 TO S3
meas tran off2_n when v(g2)=$&level_n fall=1 td=29n
meas tran off2_p when v(g2b)=$&level_p rise=1 td=29n
meas tran on2_n when v(g3)=$&level_n rise=1 td=29n
meas tran full2_n when v(g3)=$&full_n rise=1 td=29n
meas tran on2_p when v(g3b)=$&level_p fall=1 td=29n
meas tran full2_p when v(g3b)=$&full_p fall=1 td=29n
let dead_2_s2_s3 = ((on2_n+on2_p-abs(on2_n-on2_p))/2 - (off2_n+off2_p+abs(off2_n-off2_p))/2)*1e9
let close_2_s3_ns = ((full2_n+full2_p+abs(full2_n-full2_p))/2 - 30n)*1e9

* S3 TO S4
meas tran off3_n when v(g3)=$&level_n fall=1 td=54n
meas tran off3_p when v(g3b)=$&level_p rise=1 td=54n
meas tran on3_n when v(g4)=$&level_n rise=1 td=54n
meas tran full3_n when v(g4)=$&full_n rise=1 td=54n
meas tran on3_p when v(g4b)=$&level_p fall=1 td=54n
meas tran full3_p when v(g4b)=$&full_p fall=1 td=54n
let dead_3_s3_s4 = ((on3_n+on3_p-abs(on3_n-on3_p))/2 - (off3_n+off3_p+abs(off3_n-off3_p))/2)*1e9
let close_3_s4_ns = ((full3_n+full3_p+abs(full3_n-full3_p))/2 - 55n)*1e9

* S4 TO S5
meas tran off4_n when v(g4)=$&level_n fall=1 td=79n
meas tran off4_p when v(g4b)=$&level_p rise=1 td=79n
meas tran on4_p when v(g5b)=$&level_p fall=1 td=79n
meas tran full4_p when v(g5b)=$&full_p fall=1 td=79n
let dead_4_s4_s5 = (on4_p - (off4_n+off4_p+abs(off4_n-off4_p))/2)*1e9
let close_4_s5_ns = (full4_p - 80n)*1e9

* S5 TO S4
meas tran off5_p when v(g5b)=$&level_p rise=1 td=204n
meas tran on5_n when v(g4)=$&level_n rise=1 td=204n
meas tran full5_n when v(g4)=$&full_n rise=1 td=204n
meas tran on5_p when v(g4b)=$&level_p fall=1 td=204n
meas tran full5_p when v(g4b)=$&full_p fall=1 td=204n
let dead_5_s5_s4 = ((on5_n+on5_p-abs(on5_n-on5_p))/2 - off5_p)*1e9
let close_5_s4_ns = ((full5_n+full5_p+abs(full5_n-full5_p))/2 - 205n)*1e9

* S4 TO S3
meas tran off6_n when v(g4)=$&level_n fall=1 td=229n
meas tran off6_p when v(g4b)=$&level_p rise=1 td=229n
meas tran on6_n when v(g3)=$&level_n rise=1 td=229n
meas tran full6_n when v(g3)=$&full_n rise=1 td=229n
meas tran on6_p when v(g3b)=$&level_p fall=1 td=229n
meas tran full6_p when v(g3b)=$&full_p fall=1 td=229n
let dead_6_s4_s3 = ((on6_n+on6_p-abs(on6_n-on6_p))/2 - (off6_n+off6_p+abs(off6_n-off6_p))/2)*1e9
let close_6_s3_ns = ((full6_n+full6_p+abs(full6_n-full6_p))/2 - 230n)*1e9

* S3 TO S2
meas tran off7_n when v(g3)=$&level_n fall=1 td=254n
meas tran off7_p when v(g3b)=$&level_p rise=1 td=254n
meas tran on7_n when v(g2)=$&level_n rise=1 td=254n
meas tran full7_n when v(g2)=$&full_n rise=1 td=254n
meas tran on7_p when v(g2b)=$&level_p fall=1 td=254n
meas tran full7_p when v(g2b)=$&full_p fall=1 td=254n
let dead_7_s3_s2 = ((on7_n+on7_p-abs(on7_n-on7_p))/2 - (off7_n+off7_p+abs(off7_n-off7_p))/2)*1e9
let close_7_s2_ns = ((full7_n+full7_p+abs(full7_n-full7_p))/2 - 255n)*1e9

* S2 TO S1
meas tran off8_n when v(g2)=$&level_n fall=1 td=279n
meas tran off8_p when v(g2b)=$&level_p rise=1 td=279n
meas tran on8_n when v(g1)=$&level_n rise=1 td=279n
meas tran full8_n when v(g1)=$&full_n rise=1 td=279n
let dead_8_s2_s1 = (on8_n - (off8_n+off8_p+abs(off8_n-off8_p))/2)*1e9
let close_8_s1_ns = (full8_n - 280n)*1e9

let dead_list = vector(8)
let dead_list[0] = dead_1_s1_s2
let dead_list[1] = dead_2_s2_s3
let dead_list[2] = dead_3_s3_s4
let dead_list[3] = dead_4_s4_s5
let dead_list[4] = dead_5_s5_s4
let dead_list[5] = dead_6_s4_s3
let dead_list[6] = dead_7_s3_s2
let dead_list[7] = dead_8_s2_s1
let dead_min_ns = vecmin(dead_list)
let dead_max_ns = vecmax(dead_list)

* LEAKAGE WITH EVERY ENABLE STATIC
meas tran charge_hold integ i(vdriver) from=150n to=200n
meas tran charge_wait integ i(vdriver) from=330n to=380n
let leak_hold_na = -charge_hold/50n*1e9
let leak_wait_na = -charge_wait/50n*1e9

* GATE DRIVE ENERGY OVER ONE PERIOD
meas tran charge_period integ i(vdriver) from=0 to=380n
let drive_energy_pj = -charge_period*supply*1e12

print dead_1_s1_s2 dead_2_s2_s3 dead_3_s3_s4 dead_4_s4_s5 dead_5_s5_s4 dead_6_s4_s3 dead_7_s3_s2 dead_8_s2_s1
print close_1_s2_ns close_2_s3_ns close_3_s4_ns close_4_s5_ns close_5_s4_ns close_6_s3_ns close_7_s2_ns close_8_s1_ns
print dead_min_ns dead_max_ns leak_hold_na leak_wait_na drive_energy_pj
.endc
