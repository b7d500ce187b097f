power-clock macro, whole cycle: start-up, pattern, power-down and wake

.include ip/pclk_core.spice
.include ip/pclk_power.spice
.include bench/pclk_seq_cosim.spice
.option method=gear

* SUPPLIES
vsup vdd 0 {vdd}
vlog vlogic 0 {vlogic}

* SUPPLY CHARGE
* The supply current is integrated into 1 F with the simulator's own method, so the charge of a
* period stays exact whatever the time step. A sum of the saved current samples read 0.25% low at
* a 1 ns step and 1.2% low at 5 ns. The integrator is held at zero for the operating point,
* because its resistor would otherwise carry that point's current through the whole run.
fqvdd 0 qvdd vsup -1
cqvdd qvdd 0 1
rqvdd qvdd 0 1e15
.ic v(qvdd)=0

* CLOCK
* The 40 MHz clock runs in two bursts, 593 whole pulses from 0 and again from 116.425 us, and is
* held low between them. Each burst is a pulse source with a pulse count, because a source that
* kept running would set breakpoints, and with them short time steps, through the power-down.
vclk1 clkfirst 0 pulse(0 {vlogic} 0 0.5n 0.5n 12n 25n 593)
vclk2 clksrc clkfirst pulse(0 {vlogic} 116425n 0.5n 0.5n 12n 25n)
rclk clksrc clk 100

* STEP LIMIT
* The truncation error of a 40 MHz sine on cpace keeps the time step under 3 ns while the clock
* runs, and the step grows to tran's 100 ns limit in the power-down, where nothing moves. Without
* it the steps reach 6 ns between clock edges, and at ss_cold the tanks then settle up to 0.8 mV
* away and the worst plateau end reads 0.00024 VDD low. The sine is switched off at its zero
* crossings, at the ends of the two clock bursts.
bpace pace 0 v = (time < 14825n || time > 116425n) ? sin(2 * pi * 40e6 * time) : 0
cpace pace 0 1p

* RESET AND WAKE
* Both change half a clock away from a rising edge. The second wake comes exactly 290 periods
* after the first, so the PFAL inputs below stay in phase with the power-clock.
vrst rstsrc 0 pwl(0 0 212n 0 213n {vlogic})
rrst rstsrc rst_n 1k
vwake wakesrc 0 pwl(0 0 512n 0 513n {vlogic} 14187n {vlogic} 14188n 0 116512n 0 116513n {vlogic})
rwake wakesrc wake 1k

* MACRO
* The macro of the product with its sequencer's d_cosim stand-in in place of the gate netlist,
* whose transistors cost about 67 s of CPU a period (README, "Sequencer in the benches").
* The delay, 1 ns, stands for the next-state logic after a clock edge (estimate); it only has to
* fall inside the cycle, since the output flip-flops on transistors set the outputs' timing.
.model seqvlog d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq/pclk_seq_cosim.vvp"] delay = 1n
xseq clk rst_n wake en1 en2 en3 en4 en5 pre ready phase1 phase0 vlogic 0 pclk_seq_cosim
xpower pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd 0 pclk_power
* The tanks start empty. Their nodes hang on open switches alone, and with the drawn tanks the
* operating point at ss_cold fell back to a transient one that left charge on the supply integrator.
.ic v(t1)=0 v(t2)=0 v(t3)=0
cready ready 0 5f
cphase1 phase1 0 5f
cphase0 phase0 0 5f

* PFAL INPUTS
* A preceding PFAL stage leads by a quarter period: its output ramps up in this gate's wait phase,
* holds through evaluate and ramps down in hold. Period n starts at 2500 ns + (n-1)*400 ns, one gap cycle after the preset.
* The select levels below choose the rail that rises for each vector: a*b is 1 in periods 1 to 12,
* then 11 00 01 10 00 11 10 01 11 01 00 10 10 11 11 11 in periods 13 to 28, and 11 again after.
* Both rails stay low during the power-down.
* The trapezoid also stops for the power-down, after the 30th period, for the same reason.
vtrap1 trapfirst 0 pulse(0 {vdd} 2400n 100n 100n 100n 400n 30)
vtrap2 trap trapfirst pulse(0 {vdd} 118400n 100n 100n 100n 400n)
vsa sa 0 pwl(0 0 2350n 0 2351n 1 7550n 1 7551n 0 8350n 0 8351n 1 8750n 1 8751n 0 9150n 0 9151n 1
+ 9950n 1 9951n 0 10350n 0 10351n 1 10750n 1 10751n 0 11550n 0 11551n 1 14350n 1 14351n 0
+ 118350n 0 118351n 1)
vsab sab 0 pwl(0 0 7550n 0 7551n 1 8350n 1 8351n 0 8750n 0 8751n 1 9150n 1 9151n 0 9950n 0
+ 9951n 1 10350n 1 10351n 0 10750n 0 10751n 1 11550n 1 11551n 0)
vsb sb 0 pwl(0 0 2350n 0 2351n 1 7550n 1 7551n 0 7950n 0 7951n 1 8350n 1 8351n 0 9150n 0 9151n 1
+ 9550n 1 9551n 0 9950n 0 9951n 1 11150n 1 11151n 0 12350n 0 12351n 1 14350n 1 14351n 0
+ 118350n 0 118351n 1)
vsbb sbb 0 pwl(0 0 7550n 0 7551n 1 7950n 1 7951n 0 8350n 0 8351n 1 9150n 1 9151n 0 9550n 0
+ 9551n 1 9950n 1 9951n 0 11150n 0 11151n 1 12350n 1 12351n 0)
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
* Same two capacitors as the load, charged once, to give CL at this corner. Their charge is
* integrated like the supply's.
vcl ncl 0 pwl(0 0 100n {vdd})
xcl1 ncl 0 cap_cmim w=57.68u l=57.68u
xcl2 ncl 0 cap_cmim w=57.68u l=57.68u
fqcl 0 qcl vcl -1
cqcl qcl 0 1
rqcl qcl 0 1e15
.ic v(qcl)=0

.save v(vdd) v(qvdd) v(pc) v(t1) v(t2) v(t3) v(en1) v(en2)
+ v(en3) v(en4) v(en5) v(pre) v(wake) v(a) v(ab) v(b) v(bb) v(y) v(yb)
+ v(ncl) v(qcl)

.control
set filetype=binary

* TIME STEP
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE devices, as the
* sequencer's bridges and d_cosim are. 3 is set instead, because 7 stopped with 'timestep too
* small' at the crossings X2 and X5.
set xtrtol=3
tran 1n 118950n 0 100n

write cycle.raw vdd qvdd pc t1 t2 t3 en1 en2 en3 en4 en5 pre wake a ab b bb y yb ncl qcl
* CPU TIME
* The clock runs for 14.818 us before the power-down and 2.532 us after it, 43.4 power-clock
* periods in all; the sleep between costs little, so the whole run's CPU time is divided by 43.4.
shell python3 $ROOT/scripts/ngspice_cpu.py report 43.4
.endc
.end
