* Sequencer stand-in for the whole-macro benches: the RTL's flip-flops and logic run in d_cosim
* under Icarus, and each output leaves through the kit's sg13g2_buf_1 on transistors, whose output
* stage equals the dfrbp_1's Q stage (nMOS 0.74u, pMOS 1.12u). The deck defines the d_cosim model
* seqvlog, since it names the compiled file under the project's root.
.subckt pclk_seq_cosim clk rst_n wake en1 en2 en3 en4 en5 pre ready phase1 phase0 vlogic vss

* INPUTS
* Each input is read at half of vlogic, as the cells' inverters do near their trip point.
bclk clkn vss v = v(clk, vss) / max(v(vlogic, vss), 0.1)
brst rstn vss v = v(rst_n, vss) / max(v(vlogic, vss), 0.1)
bwake waken vss v = v(wake, vss) / max(v(vlogic, vss), 0.1)
aread [clkn rstn waken] [dclk drst dwake] seqread
.model seqread adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
* Input loads: 28 dfrbp_1 clock pins of about 1.6 fF, one reset and one wake pin, plus wiring.
cclk clk vss 50f
crst rst_n vss 5f
cwake wake vss 5f

* LOGIC
alogic [dclk drst dwake] [d1 d2 d3 d4 d5 dpre drdy dph1 dph0] seqvlog

* OUTPUT CELLS
* Each bridge drives 0 to 1 V; a source scales it to vlogic with the 0.1 ns edge of the flop's inner node.
awrite [d1 d2 d3 d4 d5 dpre drdy dph1 dph0] [u1 u2 u3 u4 u5 upre urdy uph1 uph0] seqwrite
.model seqwrite dac_bridge(out_low = 0 out_high = 1 t_rise = 0.1n t_fall = 0.1n)
b1 q1 vss v = v(u1) * v(vlogic, vss)
b2 q2 vss v = v(u2) * v(vlogic, vss)
b3 q3 vss v = v(u3) * v(vlogic, vss)
b4 q4 vss v = v(u4) * v(vlogic, vss)
b5 q5 vss v = v(u5) * v(vlogic, vss)
bpre qpre vss v = v(upre) * v(vlogic, vss)
brdy qrdy vss v = v(urdy) * v(vlogic, vss)
bph1 qph1 vss v = v(uph1) * v(vlogic, vss)
bph0 qph0 vss v = v(uph0) * v(vlogic, vss)
xo1 en1 q1 vlogic vss sg13g2_buf_1
xo2 en2 q2 vlogic vss sg13g2_buf_1
xo3 en3 q3 vlogic vss sg13g2_buf_1
xo4 en4 q4 vlogic vss sg13g2_buf_1
xo5 en5 q5 vlogic vss sg13g2_buf_1
xopre pre qpre vlogic vss sg13g2_buf_1
xordy ready qrdy vlogic vss sg13g2_buf_1
xoph1 phase1 qph1 vlogic vss sg13g2_buf_1
xoph0 phase0 qph0 vlogic vss sg13g2_buf_1
.ends
