// Sequencer RTL wrapped for ngspice's d_cosim under Icarus: the whole-macro benches' stand-in for
// the gate netlist, whose transistors cost too much CPU a period (see the README). The RTL's
// flip-flops and logic run here. The six output flip-flops that drive the core are the kit's
// dfrbp_1 on transistors in the stand-in, clocked by the analog clk, so the enables' timing does not
// hang on the analog time step at which this model sees a clock edge. This wrapper hands them their
// D inputs, which are the RTL's own next-state outputs, and the synchronised reset. ready and the
// phase, which the core does not use, are the RTL's own registered outputs. One input vector and
// one output vector, in the order of the stand-in's bridges.
`timescale 1ns / 1ps
module pclk_seq_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire wake,
    output wire d_en1,
    output wire d_en2,
    output wire d_en3,
    output wire d_en4,
    output wire d_en5,
    output wire d_pre,
    output wire d_ready,
    output wire d_phase1,
    output wire d_phase0,
    output wire reset_sync_n
);
    // No delay here: Icarus must never run ahead of the analog time, which can still step back.
    // The logic delay is the d_cosim model's delay parameter in the deck.
    wire en1, en2, en3, en4, en5, pre, ready, phase1, phase0;  // the RTL's own registers

    pclk_seq core (
        .clk(clk), .rst_n(rst_n), .wake(wake),
        .en1(en1), .en2(en2), .en3(en3), .en4(en4), .en5(en5),
        .pre(pre), .ready(ready), .phase1(phase1), .phase0(phase0)
    );

    assign {d_en5, d_en4, d_en3, d_en2, d_en1} = core.switch_next;
    assign d_pre = core.pre_next;
    assign d_ready = ready;
    assign {d_phase1, d_phase0} = {phase1, phase0};
    assign reset_sync_n = core.reset_sync_n;
endmodule
