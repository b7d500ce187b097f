* 8-step sequencer stand-in for the whole-macro benches. The RTL's synchronisers, state and decode
* run in d_cosim under Icarus. The ten output flip-flops that drive the core (en1 to en9, pre) are the
* kit's sg13g2_dfrbp_1 on transistors, clocked by the analog clk as in the gate netlist, with their
* D inputs and reset from the model. ready and the phase, which the core does not use, leave the
* model through the kit's sg13g2_buf_1.
* The deck defines the d_cosim model seqvlog8, since it names the compiled file under the project's root.
.subckt pclk8_seq_cosim clk rst_n wake en1 en2 en3 en4 en5 en6 en7 en8 en9 pre ready phase1 phase0 vlogic vss

* INPUTS TO THE MODEL
* Each input is read at half of vlogic, as the cells' inverters do near their trip point.
bclk clkn vss v = v(clk, vss) / max(v(vlogic, vss), 0.1)
brst rstn vss v = v(rst_n, vss) / max(v(vlogic, vss), 0.1)
bwake waken vss v = v(wake, vss) / max(v(vlogic, vss), 0.1)
aread [clkn rstn waken] [dclk drst dwake] seqread8
.model seqread8 adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p)
* Input loads: the 23 flip-flops inside the model at about 1.6 fF of clock pin each, the
* reset and wake pins, and wiring. The ten output flip-flops below load clk themselves.
cclk clk vss 40f
crst rst_n vss 5f
cwake wake vss 5f

* LOGIC
alogic [dclk drst dwake] [d1 d2 d3 d4 d5 d6 d7 d8 d9 dpre drdy dph1 dph0 dres] seqvlog8

* MODEL OUTPUTS
* Each bridge drives 0 to 1 V and a source scales it to vlogic. The D inputs settle within about a
* nanosecond of the clock edge and are held for the rest of the 25 ns cycle.
awrite [d1 d2 d3 d4 d5 d6 d7 d8 d9 dpre drdy dph1 dph0 dres]
+ [u1 u2 u3 u4 u5 u6 u7 u8 u9 upre urdy uph1 uph0 ures] seqwrite8
.model seqwrite8 dac_bridge(out_low = 0 out_high = 1 t_rise = 0.1n t_fall = 0.1n)
b1 q1 vss v = (1 - v(u1)) * v(vlogic, vss)
b2 q2 vss v = v(u2) * v(vlogic, vss)
b3 q3 vss v = v(u3) * v(vlogic, vss)
b4 q4 vss v = v(u4) * v(vlogic, vss)
b5 q5 vss v = v(u5) * v(vlogic, vss)
b6 q6 vss v = v(u6) * v(vlogic, vss)
b7 q7 vss v = v(u7) * v(vlogic, vss)
b8 q8 vss v = v(u8) * v(vlogic, vss)
b9 q9 vss v = v(u9) * v(vlogic, vss)
bpre qpre vss v = v(upre) * v(vlogic, vss)
brdy qrdy vss v = v(urdy) * v(vlogic, vss)
bph1 qph1 vss v = v(uph1) * v(vlogic, vss)
bph0 qph0 vss v = v(uph0) * v(vlogic, vss)
bres qres vss v = v(ures) * v(vlogic, vss)

* OUTPUT FLIP-FLOPS
* en1 resets high, so, as in the gate netlist, it comes from Q_N with D inverted above.
xo1 nq1 en1 clk q1 qres vlogic vss sg13g2_dfrbp_1
xo2 en2 nq2 clk q2 qres vlogic vss sg13g2_dfrbp_1
xo3 en3 nq3 clk q3 qres vlogic vss sg13g2_dfrbp_1
xo4 en4 nq4 clk q4 qres vlogic vss sg13g2_dfrbp_1
xo5 en5 nq5 clk q5 qres vlogic vss sg13g2_dfrbp_1
xo6 en6 nq6 clk q6 qres vlogic vss sg13g2_dfrbp_1
xo7 en7 nq7 clk q7 qres vlogic vss sg13g2_dfrbp_1
xo8 en8 nq8 clk q8 qres vlogic vss sg13g2_dfrbp_1
xo9 en9 nq9 clk q9 qres vlogic vss sg13g2_dfrbp_1
xopre pre nqpre clk qpre qres vlogic vss sg13g2_dfrbp_1

* OUTPUT BUFFERS
* These three are the RTL's own registered outputs, so the buffers' inputs move about 1 ns after the edge.
xordy ready qrdy vlogic vss sg13g2_buf_1
xoph1 phase1 qph1 vlogic vss sg13g2_buf_1
xoph0 phase0 qph0 vlogic vss sg13g2_buf_1
.ends
