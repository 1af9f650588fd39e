// A latch fed from two top input pairs, one with each spelling of the complement.
module top_pair (d, d_N, clk, clk_n, iref, q, q_n, VCC, VEE);
  (* cml_level = "L1" *) input d, d_N;
  (* cml_level = "L2" *) input clk, clk_n;
  (* cml_level = "ref" *) input iref;
  output q, q_n;
  inout VCC, VEE;
  wire vb;

  cml_bias XBIAS (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XLATCH (.D(d), .D_N(d_N), .CLK(clk_n), .CLK_N(clk), .Q(q), .Q_N(q_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
