* Power half of the 8-step macro: the core, which holds the tanks, and the control wires from the
* sequencer. The macro adds the sequencer; the whole-macro benches add its d_cosim stand-in.
.subckt pclk8_power pc t1 t2 t3 t4 t5 t6 t7 en1 en2 en3 en4 en5 en6 en7 en8 en9 pre vdd vss

* CORE
xcore pc t1 t2 t3 t4 t5 t6 t7 en1 en2 en3 en4 en5 en6 en7 en8 en9 pre vdd vss pclk8_core

* Wire estimate: 100 um of Metal2 for each control net from the sequencer to the drivers.
cwen1 en1 vss 15f
cwen2 en2 vss 15f
cwen3 en3 vss 15f
cwen4 en4 vss 15f
cwen5 en5 vss 15f
cwen6 en6 vss 15f
cwen7 en7 vss 15f
cwen8 en8 vss 15f
cwen9 en9 vss 15f
cwpre pre vss 15f
.ends
