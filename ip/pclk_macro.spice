.subckt pclk_macro vdd vlogic vss clk rst_n wake pc ready phase1 phase0

* SEQUENCER
xseq clk rst_n wake en1 en2 en3 en4 en5 pre ready phase1 phase0 vlogic vss pclk_seq

* CORE AND TANKS
xcore pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd vss pclk_core
xtanks t1 t2 t3 vss pclk_tanks

* Wire estimate: 100 um of Metal2 for each control net from the sequencer to the drivers.
cwen1 en1 vss 15f
cwen2 en2 vss 15f
cwen3 en3 vss 15f
cwen4 en4 vss 15f
cwen5 en5 vss 15f
cwpre pre vss 15f
.ends
