// ------------------------------------------------------------------------------------------
// sg13g2_set_dff_map.v  set flip-flop as a reset cell read at Q_N
// ------------------------------------------------------------------------------------------

// The kit has no flip-flop with an asynchronous set. The cell stores the inverted value and
// its Q_N pin drives the net, so that an output still comes straight from a flip-flop.
module \$_DFF_PN1_ (input D, input C, input R, output Q);
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(~D), .RESET_B(R), .Q_N(Q));
endmodule
