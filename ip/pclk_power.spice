* Power half of the macro: the drawn core, which holds the tanks, and the control wires from the sequencer.
* The macro adds the sequencer; the whole-macro benches add the sequencer's d_cosim stand-in.
.subckt pclk_power pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd vss

* CORE
xcore pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd vss pclk_core

* Wire estimate: 100 um of Metal2 for each control net from the sequencer to the drivers.
cwen1 en1 vss 15f
cwen2 en2 vss 15f
cwen3 en3 vss 15f
cwen4 en4 vss 15f
cwen5 en5 vss 15f
cwpre pre vss 15f
.ends
