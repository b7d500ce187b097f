// The 8-step sequencer's RTL for ngspice's d_cosim, handing the output flip-flops their D inputs.
`timescale 1ns / 1ps
module pclk8_seq_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire wake,
    output wire d_en1,
    output wire d_en2,
    output wire d_en3,
    output wire d_en4,
    output wire d_en5,
    output wire d_en6,
    output wire d_en7,
    output wire d_en8,
    output wire d_en9,
    output wire d_pre,
    output wire d_ready,
    output wire d_phase1,
    output wire d_phase0,
    output wire reset_sync_n
);
    // No delay here: Icarus must never run ahead of the analog time, which can still step back.
    // The logic delay is the d_cosim model's delay parameter in the deck.
    wire en1, en2, en3, en4, en5, en6, en7, en8, en9, pre, ready, phase1, phase0;  // the RTL's own registers

    pclk8_seq core (
        .clk(clk), .rst_n(rst_n), .wake(wake),
        .en1(en1), .en2(en2), .en3(en3), .en4(en4), .en5(en5),
        .en6(en6), .en7(en7), .en8(en8), .en9(en9),
        .pre(pre), .ready(ready), .phase1(phase1), .phase0(phase0)
    );

    // OUTPUT FLIP-FLOP INPUTS
    // The enables and pre are registered again on transistors in the deck, so the next state leaves here.
    assign {d_en9, d_en8, d_en7, d_en6, d_en5, d_en4, d_en3, d_en2, d_en1} = core.switch_next;
    assign d_pre = core.pre_next;
    assign reset_sync_n = core.reset_sync_n;

    // REGISTERED OUTPUTS
    assign d_ready = ready;
    assign {d_phase1, d_phase0} = {phase1, phase0};
endmodule
