Power-clock core in steady state: plateau ends with bench enables

.include ip/pclk_core.spice
.include ip/pclk_tanks.spice
.include ip/pclk_power.spice
.include bench/pclk_load.spice
.option method=gear reltol=1e-4

* SUPPLIES
vsup vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}

* ENABLES
* Each enable comes from an sg13g2_inv_1, the output stage of the sequencer's flip-flops, fed
* through 1 kohm with 0.1 ns edges. Time 0 is the start of the wait phase (c = 11), so c = 0
* starts at 125 ns of each 400 ns period. S2 to S4 close twice a period, so two pulse trains
* meet in a kit NOR gate.
vin1 in1 0 pulse(0 {vlogic} 125n 0.1n 0.1n 274.9n 400n)
vin2 in2 0 pulse(0 {vlogic} 125n 0.1n 0.1n 24.9n 400n)
vin2r in2r 0 pulse(0 {vlogic} 375n 0.1n 0.1n 24.9n 400n)
vin3 in3 0 pulse(0 {vlogic} 150n 0.1n 0.1n 24.9n 400n)
vin3r in3r 0 pulse(0 {vlogic} 350n 0.1n 0.1n 24.9n 400n)
vin4 in4 0 pulse(0 {vlogic} 175n 0.1n 0.1n 24.9n 400n)
vin4r in4r 0 pulse(0 {vlogic} 325n 0.1n 0.1n 24.9n 400n)
vin5 in5 0 pulse({vlogic} 0 200n 0.1n 0.1n 124.9n 400n)
rin1 in1 inr1 1k
rin5 in5 inr5 1k
xnor2 inr2 in2 in2r vlogic 0 sg13g2_nor2_1
xnor3 inr3 in3 in3r vlogic 0 sg13g2_nor2_1
xnor4 inr4 in4 in4r vlogic 0 sg13g2_nor2_1
xinv1 en1 inr1 vlogic 0 sg13g2_inv_1
xinv2 en2 inr2 vlogic 0 sg13g2_inv_1
xinv3 en3 inr3 vlogic 0 sg13g2_inv_1
xinv4 en4 inr4 vlogic 0 sg13g2_inv_1
xinv5 en5 inr5 vlogic 0 sg13g2_inv_1

* PRECHARGE OFF
vpre presrc 0 0
rpre presrc pre 1k

* CORE, TANKS AND LOAD
* The PFAL gate's inputs are held at a = b = 1, so it evaluates the same vector every period.
xpower pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd 0 pclk_power
vhigh high 0 {vdd}
ra high a 1k
rb high b 1k
rab 0 ab 1k
rbb 0 bb 1k
xload pc a ab b bb y yb 0 pclk_load

* Tanks start at the steady levels of ideal switches with CTT/CL = 9.9.
.ic v(t1)={0.3028*vdd} v(t2)={0.5352*vdd} v(t3)={0.7676*vdd} v(pc)=0

.save v(vdd) i(vsup) v(pc) v(t1) v(t2) v(t3) v(en1) v(en2) v(en3) v(en4) v(en5)

.control
set filetype=binary
tran 1n 8100n
let ivdd = i(vsup)
write core.raw vdd ivdd pc t1 t2 t3 en1 en2 en3 en4 en5
shell python3 $ROOT/scripts/ngspice_cpu.py report 20
.endc
.end
