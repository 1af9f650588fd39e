// A latch fed from top input pairs whose names do not mark the complement.
module top_pair_misnamed (d, db, clkp, clkn, iref, q, q_n, VCC, VEE);
  (* cml_level = "L1" *) input d, db;
  (* cml_level = "L2" *) input clkp, clkn;
  (* cml_level = "ref" *) input iref;
  output q, q_n;
  inout VCC, VEE;
  wire vb;

  cml_bias XBIAS (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XLATCH (.D(d), .D_N(db), .CLK(clkp), .CLK_N(clkn), .Q(q), .Q_N(q_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
