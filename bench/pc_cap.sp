Capacitance on pc of the core with every switch open

.include ip/pclk_core.spice

* CORE AT REST
* Every enable low opens every switch. The tanks sit at their steady levels and pc at mid-rail,
* where the junctions on pc are near their mean bias over a period.
vsup vdd 0 {vdd}
ven en 0 0
vpre pre 0 0
xcore pc t1 t2 t3 en en en en en pre vdd 0 pclk_core
vt1 t1 0 {0.3028*vdd}
vt2 t2 0 {0.5352*vdd}
vt3 t3 0 {0.7676*vdd}
vpc pcsrc 0 dc {0.5*vdd} ac 1
rpc pcsrc pc 10

.control
ac lin 1 1meg 1meg
let pc_cap_ff = abs(imag(i(vpc)))/(2*pi*1e6)*1e15
print pc_cap_ff
.endc
.end
