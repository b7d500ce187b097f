Power-clock core in steady state: plateau ends with bench enables

.include ip/pclk_core.spice
.include ip/pclk_power.spice
.include bench/pclk_load.spice
.include bench/pclk_enables.spice
.option method=gear reltol=1e-4

* SUPPLIES
vsup vdd 0 {vdd}
vlogic_supply vlogic 0 {vlogic}

* ENABLES
xenables en1 en2 en3 en4 en5 vlogic 0 pclk_enables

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
