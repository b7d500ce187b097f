* Power half of the macro: the core with its tanks and the control wires from the sequencer.
* The macro adds the sequencer; the whole-macro benches add the sequencer's d_cosim stand-in.
.subckt pclk_power pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd vss

* CORE AND TANKS
xcore pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd vss pclk_core
xtanks t1 t2 t3 vss pclk_tanks

* Wire estimate: 200 um of Metal3 for pc from the bank to the macro pin.
cwpc pc vss 40f

* Wire estimate: 100 um of Metal2 for each control net from the sequencer to the drivers.
cwen1 en1 vss 15f
cwen2 en2 vss 15f
cwen3 en3 vss 15f
cwen4 en4 vss 15f
cwen5 en5 vss 15f
cwpre pre vss 15f
.ends
