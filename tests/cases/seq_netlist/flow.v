module small (a,
    clk,
    q,
    state);
 input a;
 input clk;
 output q;
 output [1:0] state;

 wire _0_;
 wire \cnt[0] ;
 wire one;

 fake_nand2 _2_ (.A(a),
    .B(\cnt[0] ),
    .Y(_0_));
 fake_dff \cnt[0]$_DFF_PN0_  (.CLK(clk),
    .D(_0_),
    .Q(\cnt[0] ),
    .Q_N(state[0]),
    .RESET_B(one));
 fake_dff \state[1]$_DFF_PN0_  (.CLK(clk),
    .D(\cnt[0] ),
    .Q(state[1]),
    .Q_N(q),
    .RESET_B(one));
 fake_tiehi _4_ (.L_HI(one));
 fake_antenna ANTENNA_1 (.A(a));
 fake_fill_1 FILLER_0_0 ();
 fake_fill_1 FILLER_0_1 ();
 fake_tapcell TAP_0 ();
endmodule
