Switch bank settling in steady state, driven by the gate drivers, 8-step variant

.include ip/pclk8_power.spice
.include bench/pclk_load.spice
.include bench/pclk8_enables.spice

* SUPPLIES AND ENABLES
vsupply vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
xenables en1 en2 en3 en4 en5 en6 en7 en8 en9 vlogic 0 pclk8_enables

* PRECHARGE OFF
vpre presrc 0 0
rpre presrc pre 1k

* CORE AND LOAD
* The PFAL gate's inputs are held at a = b = 1, so it evaluates the same vector every period.
xpower pc t1 t2 t3 t4 t5 t6 t7 en1 en2 en3 en4 en5 en6 en7 en8 en9 pre vdd 0 pclk8_power
vhigh high 0 {vdd}
ra high a 1k
rb high b 1k
rab 0 ab 1k
rbb 0 bb 1k
xload pc a ab b bb y yb 0 pclk_load

* The tanks start at their steady levels with CTT/CL = 9.9. The second period is measured, so
* every step starts from the level that the real switches leave.
.ic v(t1)={0.196*vdd} v(t2)={0.311*vdd} v(t3)={0.426*vdd} v(t4)={0.541*vdd} v(t5)={0.656*vdd} v(t6)={0.77*vdd} v(t7)={0.885*vdd} v(pc)=0

.option method=gear reltol=1e-4
.save v(pc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vdd) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9)

.control
tran 20p 1610n
meas tran supply find v(vdd) at=1200n
let half = 0.5*supply
let d1 = abs(v(pc)-v(t1))
let d2 = abs(v(pc)-v(t2))
let d3 = abs(v(pc)-v(t3))
let d4 = abs(v(pc)-v(t4))
let d5 = abs(v(pc)-v(t5))
let d6 = abs(v(pc)-v(t6))
let d7 = abs(v(pc)-v(t7))

* STEP EDGES IN THE SECOND PERIOD
* A step runs from its enable's rising edge to its falling edge, where the switch starts to open.
* Up steps start at 1025 ns, down steps at 1425 ns.
meas tran up1_on when v(en2)=half rise=1 td=1000n
meas tran up1_off when v(en2)=half fall=1 td=1000n
meas tran down1_on when v(en2)=half rise=1 td=1410n
meas tran down1_off when v(en2)=half fall=1 td=1410n
meas tran up2_on when v(en3)=half rise=1 td=1000n
meas tran up2_off when v(en3)=half fall=1 td=1000n
meas tran down2_on when v(en3)=half rise=1 td=1410n
meas tran down2_off when v(en3)=half fall=1 td=1410n
meas tran up3_on when v(en4)=half rise=1 td=1000n
meas tran up3_off when v(en4)=half fall=1 td=1000n
meas tran down3_on when v(en4)=half rise=1 td=1410n
meas tran down3_off when v(en4)=half fall=1 td=1410n
meas tran up4_on when v(en5)=half rise=1 td=1000n
meas tran up4_off when v(en5)=half fall=1 td=1000n
meas tran down4_on when v(en5)=half rise=1 td=1410n
meas tran down4_off when v(en5)=half fall=1 td=1410n
meas tran up5_on when v(en6)=half rise=1 td=1000n
meas tran up5_off when v(en6)=half fall=1 td=1000n
meas tran down5_on when v(en6)=half rise=1 td=1410n
meas tran down5_off when v(en6)=half fall=1 td=1410n
meas tran up6_on when v(en7)=half rise=1 td=1000n
meas tran up6_off when v(en7)=half fall=1 td=1000n
meas tran down6_on when v(en7)=half rise=1 td=1410n
meas tran down6_off when v(en7)=half fall=1 td=1410n
meas tran up7_on when v(en8)=half rise=1 td=1000n
meas tran up7_off when v(en8)=half fall=1 td=1000n
meas tran down7_on when v(en8)=half rise=1 td=1410n
meas tran down7_off when v(en8)=half fall=1 td=1410n

* SETTLING
* The fraction of the step's starting difference that is gone when the enable falls.
meas tran first_up1 find d1 at=up1_on
meas tran last_up1 find d1 at=up1_off
meas tran first_down1 find d1 at=down1_on
meas tran last_down1 find d1 at=down1_off
meas tran first_up2 find d2 at=up2_on
meas tran last_up2 find d2 at=up2_off
meas tran first_down2 find d2 at=down2_on
meas tran last_down2 find d2 at=down2_off
meas tran first_up3 find d3 at=up3_on
meas tran last_up3 find d3 at=up3_off
meas tran first_down3 find d3 at=down3_on
meas tran last_down3 find d3 at=down3_off
meas tran first_up4 find d4 at=up4_on
meas tran last_up4 find d4 at=up4_off
meas tran first_down4 find d4 at=down4_on
meas tran last_down4 find d4 at=down4_off
meas tran first_up5 find d5 at=up5_on
meas tran last_up5 find d5 at=up5_off
meas tran first_down5 find d5 at=down5_on
meas tran last_down5 find d5 at=down5_off
meas tran first_up6 find d6 at=up6_on
meas tran last_up6 find d6 at=up6_off
meas tran first_down6 find d6 at=down6_on
meas tran last_down6 find d6 at=down6_off
meas tran first_up7 find d7 at=up7_on
meas tran last_up7 find d7 at=up7_off
meas tran first_down7 find d7 at=down7_on
meas tran last_down7 find d7 at=down7_off
let settle_up_1 = 1 - last_up1/first_up1
let settle_down_1 = 1 - last_down1/first_down1
let settle_up_2 = 1 - last_up2/first_up2
let settle_down_2 = 1 - last_down2/first_down2
let settle_up_3 = 1 - last_up3/first_up3
let settle_down_3 = 1 - last_down3/first_down3
let settle_up_4 = 1 - last_up4/first_up4
let settle_down_4 = 1 - last_down4/first_down4
let settle_up_5 = 1 - last_up5/first_up5
let settle_down_5 = 1 - last_down5/first_down5
let settle_up_6 = 1 - last_up6/first_up6
let settle_down_6 = 1 - last_down6/first_down6
let settle_up_7 = 1 - last_up7/first_up7
let settle_down_7 = 1 - last_down7/first_down7
let settle_list = vector(14)
let settle_list[0] = settle_up_1
let settle_list[1] = settle_down_1
let settle_list[2] = settle_up_2
let settle_list[3] = settle_down_2
let settle_list[4] = settle_up_3
let settle_list[5] = settle_down_3
let settle_list[6] = settle_up_4
let settle_list[7] = settle_down_4
let settle_list[8] = settle_up_5
let settle_list[9] = settle_down_5
let settle_list[10] = settle_up_6
let settle_list[11] = settle_down_6
let settle_list[12] = settle_up_7
let settle_list[13] = settle_down_7
let settle_min = vecmin(settle_list)

* TANK LEVELS AT THE END OF THE PERIOD
meas tran tank1 find v(t1) at=1600n
let tank1_vdd = tank1/supply
meas tran tank2 find v(t2) at=1600n
let tank2_vdd = tank2/supply
meas tran tank3 find v(t3) at=1600n
let tank3_vdd = tank3/supply
meas tran tank4 find v(t4) at=1600n
let tank4_vdd = tank4/supply
meas tran tank5 find v(t5) at=1600n
let tank5_vdd = tank5/supply
meas tran tank6 find v(t6) at=1600n
let tank6_vdd = tank6/supply
meas tran tank7 find v(t7) at=1600n
let tank7_vdd = tank7/supply

* S9 AND S1
* Hold starts at c = 8, 1225 ns. Wait ends at 1025 ns.
meas tran s9_on when v(en9)=half rise=1 td=1000n
meas tran pc_s9_start find v(pc) at=s9_on
meas tran pc_hold find v(pc) at=1225n
meas tran pc_wait_end find v(pc) at=1024n
let pc_hold_vdd = pc_hold/supply
let tau_s9_ns = (1225n-s9_on)*1e9/ln((supply-pc_s9_start)/(supply-pc_hold))
let pc_wait_end_mv = pc_wait_end*1000

print settle_up_1 settle_up_2 settle_up_3 settle_up_4 settle_up_5 settle_up_6 settle_up_7
print settle_down_1 settle_down_2 settle_down_3 settle_down_4 settle_down_5 settle_down_6 settle_down_7
print settle_min
print tank1_vdd tank2_vdd tank3_vdd tank4_vdd tank5_vdd tank6_vdd tank7_vdd
print pc_hold_vdd tau_s9_ns pc_wait_end_mv
.endc
