8-step power-clock core in steady state at twice the load: plateau ends and energy

.include ip/pclk8_core.spice
.include ip/pclk8_power.spice
.include bench/pclk_load.spice
.include bench/pclk8_enables.spice
.option method=gear reltol=1e-4

* SUPPLIES
vsup vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}

* ENABLES
xenables en1 en2 en3 en4 en5 en6 en7 en8 en9 vlogic 0 pclk8_enables

* PRECHARGE OFF
vpre presrc 0 0
rpre presrc pre 1k

* CORE, TANKS AND LOAD
* The PFAL gate's inputs are held at a = b = 1, so it evaluates the same vector every period.
xpower pc t1 t2 t3 t4 t5 t6 t7 en1 en2 en3 en4 en5 en6 en7 en8 en9 pre vdd 0 pclk8_power
vhigh high 0 {vdd}
ra high a 1k
rb high b 1k
rab 0 ab 1k
rbb 0 bb 1k
xload pc a ab b bb y yb 0 pclk_load
* A second 10 pF of the load's cap_cmim.
xcl3 pc 0 cap_cmim w=57.68u l=57.68u
xcl4 pc 0 cap_cmim w=57.68u l=57.68u

* TANKS AT STEADY STATE
* The ideal-switch levels at CTT/CL = 4.95.
.ic v(t1)={0.2568*vdd} v(t2)={0.3630*vdd} v(t3)={0.4691*vdd} v(t4)={0.5753*vdd} v(t5)={0.6815*vdd}
+ v(t6)={0.7877*vdd} v(t7)={0.8938*vdd} v(pc)=0

.save v(vdd) i(vsup) v(pc) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9)

.control
set filetype=binary
tran 1n 8200n
let ivdd = i(vsup)
write core.raw vdd ivdd pc t1 t2 t3 t4 t5 t6 t7 en1 en2 en3 en4 en5 en6 en7 en8 en9
shell python3 $ROOT/scripts/ngspice_cpu.py report 10
.endc
.end
