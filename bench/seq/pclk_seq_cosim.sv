// Sequencer RTL wrapped for ngspice's d_cosim under Icarus (the analog benches' stand-in for the
// gate netlist, whose transistors cost too much CPU a period; see the README). One input vector
// and one output vector, in the order of the stand-in's bridges.
`timescale 1ns / 1ps
module pclk_seq_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire wake,
    output wire en1,
    output wire en2,
    output wire en3,
    output wire en4,
    output wire en5,
    output wire pre,
    output wire ready,
    output wire phase1,
    output wire phase0
);
    // No delay here: Icarus must never run ahead of the analog time, which can still step back.
    // The clock-to-output delay is the d_cosim model's delay parameter in the deck.
    pclk_seq core (
        .clk(clk), .rst_n(rst_n), .wake(wake),
        .en1(en1), .en2(en2), .en3(en3), .en4(en4), .en5(en5),
        .pre(pre), .ready(ready), .phase1(phase1), .phase0(phase0)
    );
endmodule
