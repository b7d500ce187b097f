.subckt pclk_macro vdd vlogic vss clk rst_n wake pc ready phase1 phase0

* SEQUENCER
xseq clk rst_n wake en1 en2 en3 en4 en5 pre ready phase1 phase0 vlogic vss pclk_seq

* CORE, TANKS AND CONTROL WIRES
xpower pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd vss pclk_power
.ends
