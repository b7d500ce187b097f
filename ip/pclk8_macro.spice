.subckt pclk8_macro vdd vlogic vss clk rst_n wake pc ready phase1 phase0

* SEQUENCER
xseq clk rst_n wake en1 en2 en3 en4 en5 en6 en7 en8 en9 pre ready phase1 phase0 vlogic vss
+ pclk8_seq

* CORE, TANKS AND CONTROL WIRES
xpower pc t1 t2 t3 t4 t5 t6 t7 en1 en2 en3 en4 en5 en6 en7 en8 en9 pre vdd vss pclk8_power
.ends
