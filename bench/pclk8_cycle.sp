8-step power-clock macro, whole cycle: start-up, pattern, power-down and wake

.include ip/pclk8_core.spice
.include ip/pclk8_power.spice
.include bench/pclk8_seq_cosim.spice
* KLU, because on the extracted leaf Sparse spent most of the run in factoring: at ff_hot the
* same time points took 2.5 times the CPU.
.option method=gear klu

* SUPPLIES
vsup vdd 0 {vdd}
vlog vlogic 0 {vlogic}

* SUPPLY CHARGE
* Integrated into 1 F by the simulator, as in the 4-step's cycle bench, and held at zero for the
* operating point.
fqvdd 0 qvdd vsup -1
cqvdd qvdd 0 1
rqvdd qvdd 0 1e15
.ic v(qvdd)=0

* CLOCK
* Two counted bursts of the 40 MHz clock, 1073 pulses from 0 and again from 126.825 us, held low
* between them. The first burst ends 13 cycles after the 30th period and 41.5 cycles after wake
* falls, past the sequencer's 40-cycle bound.
vclk1 clkfirst 0 pulse(0 {vlogic} 0 0.5n 0.5n 12n 25n 1073)
vclk2 clksrc clkfirst pulse(0 {vlogic} 126825n 0.5n 0.5n 12n 25n)
rclk clksrc clk 100

* STEP LIMIT
* A 40 MHz sine on cpace keeps the step under 3 ns while the clock runs and is off in the
* power-down, as in the 4-step's deck.
bpace pace 0 v = (time < 26825n || time > 126825n) ? sin(2 * pi * 40e6 * time) : 0
cpace pace 0 1p

* RESET AND WAKE
* Both change half a clock away from a rising edge. The second wake comes exactly 158 periods
* after the first, so the PFAL inputs stay in phase, and 100.4 us after the 30th period ends.
vrst rstsrc 0 pwl(0 0 212n 0 213n {vlogic})
rrst rstsrc rst_n 1k
vwake wakesrc 0 pwl(0 0 512n 0 513n {vlogic} 25787n {vlogic} 25788n 0 126912n 0 126913n {vlogic})
rwake wakesrc wake 1k

* MACRO
* The macro with its sequencer's d_cosim stand-in in place of the gate netlist.
.model seqvlog8 d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq8/pclk8_seq_cosim.vvp"] delay = 1n
xseq clk rst_n wake en1 en2 en3 en4 en5 en6 en7 en8 en9 pre ready phase1 phase0 vlogic 0
+ pclk8_seq_cosim
xpower pc t1 t2 t3 t4 t5 t6 t7 en1 en2 en3 en4 en5 en6 en7 en8 en9 pre vdd 0 pclk8_power
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0
cready ready 0 5f
cphase1 phase1 0 5f
cphase0 phase0 0 5f

* PFAL INPUTS
* A preceding PFAL stage leads by a quarter period: its output ramps up in this gate's wait phase,
* holds through evaluate and ramps down in hold. Period n starts at 2500 ns + (n-1)*800 ns.
* The selects choose the rail that rises: a*b is 1 in periods 1 to 6, then
* 11 00 01 10 00 11 10 01 11 01 00 10 10 11 11 11 in periods 7 to 22, and 11 again after.
* The trapezoid runs once more after the 30th period, so that its wait phase sees the next
* inputs rise as every other does, and both rails stay low during the power-down.
vtrap1 trapfirst 0 pulse(0 {vdd} 2300n 200n 200n 200n 800n 31)
vtrap2 trap trapfirst pulse(0 {vdd} 128700n 200n 200n 200n 800n)
vsa sa 0 pwl(0n 0 2200n 0 2201n 1 7800n 1 7801n 0 9400n 0 9401n 1 10200n 1 10201n 0 11000n 0
+ 11001n 1 12600n 1 12601n 0 13400n 0 13401n 1 14200n 1 14201n 0 15800n 0 15801n 1 27350n 1
+ 27351n 0 128600n 0 128601n 1)
vsab sab 0 pwl(0n 0 7800n 0 7801n 1 9400n 1 9401n 0 10200n 0 10201n 1 11000n 1 11001n 0 12600n 0
+ 12601n 1 13400n 1 13401n 0 14200n 0 14201n 1 15800n 1 15801n 0)
vsb sb 0 pwl(0n 0 2200n 0 2201n 1 7800n 1 7801n 0 8600n 0 8601n 1 9400n 1 9401n 0 11000n 0
+ 11001n 1 11800n 1 11801n 0 12600n 0 12601n 1 15000n 1 15001n 0 17400n 0 17401n 1 27350n 1
+ 27351n 0 128600n 0 128601n 1)
vsbb sbb 0 pwl(0n 0 7800n 0 7801n 1 8600n 1 8601n 0 9400n 0 9401n 1 11000n 1 11001n 0 11800n 0
+ 11801n 1 12600n 1 12601n 0 15000n 0 15001n 1 17400n 1 17401n 0)
ba asrc 0 v = v(trap) * v(sa)
bab absrc 0 v = v(trap) * v(sab)
bb bsrc 0 v = v(trap) * v(sb)
bbb bbsrc 0 v = v(trap) * v(sbb)
ra asrc a 1k
rab absrc ab 1k
rb bsrc b 1k
rbb bbsrc bb 1k

* LOAD
xload pc a ab b bb y yb 0 pclk_load

* LOAD REPLICA
vcl ncl 0 pwl(0 0 100n {vdd})
xcl1 ncl 0 cap_cmim w=57.68u l=57.68u
xcl2 ncl 0 cap_cmim w=57.68u l=57.68u
fqcl 0 qcl vcl -1
cqcl qcl 0 1
rqcl qcl 0 1e15
.ic v(qcl)=0

.save v(vdd) v(qvdd) v(pc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(pre) v(wake)
+ v(a) v(ab) v(b) v(bb) v(y) v(yb) v(ncl) v(qcl)

.control
set filetype=binary

* TIME STEP
* 5, not the 4-step's 3: at ff_hot 3 stopped with 'timestep too small' at 2.56 us, in the first
* period's step to T3, while 4 and 5 ran through, and 5 takes the fewest time points.
set xtrtol=5
tran 1n 129750n 0 100n

write cycle.raw vdd qvdd pc t1 t2 t3 t4 t5 t6 t7 en1 en2 en3 en4 en5 en6 en7 en8 en9 pre wake a ab b bb y yb ncl qcl
* CPU TIME
* The clock runs for 26.825 us before the power-down and 2.925 us after it, 37.2 periods of
* 800 ns in all.
shell python3 $ROOT/scripts/ngspice_cpu.py report 37.2
.endc
.end
