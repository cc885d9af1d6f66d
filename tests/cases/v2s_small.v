// ------------------------------------------------------------------------------------------
// v2s_small.v  gate-level case for the SPICE converter tests
// ------------------------------------------------------------------------------------------

module tiny(a, en, y, q);
  input a;
  wire a;
  input en;
  wire en;
  output [1:0] y;
  wire [1:0] y;
  output q;
  wire q;
  wire _0_;
  wire \cnt[0] ;
  nand_swapped u1 (
    .A(a),
    .B(en),
    .Y(_0_)
  );
  inv u2 (
    .A(_0_),
    .Y(y[0])
  );
  inv \u3.sub  (
    .A(\cnt[0] ),
    .Y(y[1])
  );
  (* keep *)
  dff u4 (
    .CLK(en),
    .D(_0_),
    .Q_N(\cnt[0] )
  );
  assign q = \cnt[0] ;
endmodule
