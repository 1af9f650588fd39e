// The first part of the demonstrator (architecture plan, Demonstrator and routed block), with the
// cells that exist: one bias cell, a limiter of two buffers, a flip-flop divide-by-2 clocked through
// an emitter follower, a second divide-by-2 of a latch pair clocked by the first one's output, and a
// 2:1 selector that chooses the divide-by-2 or the divide-by-4 output.
// Written by hand as the design; the schematic for LVS is generated from it (bottomrail.schematic).
module bottomrail_demo (CLK, CLK_N, IREF, SEL, SEL_N, Y, Y_N, VCC, VEE);
  (* cml_level = "L1" *) input CLK, CLK_N;
  (* cml_level = "ref" *) input IREF;
  (* cml_level = "L2" *) input SEL, SEL_N;
  output Y, Y_N;
  inout VCC, VEE;
  wire vb;
  wire l1, l1_n, l2, l2_n;
  wire ck1, ck1_n, ck2, ck2_n;
  wire q1, q1_n, m2, m2_n, q2, q2_n;

  cml_bias XBIAS (.IREF(IREF), .VB(vb), .VCC(VCC), .VEE(VEE));

  // LIMITER: two buffers give an input the slope the divider needs
  cml_buf_1 XLIM1 (.A(CLK), .A_N(CLK_N), .Y(l1), .Y_N(l1_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_buf_1 XLIM2 (.A(l1), .A_N(l1_n), .Y(l2), .Y_N(l2_n), .VB(vb), .VCC(VCC), .VEE(VEE));

  // FIRST DIVIDE-BY-2: a flip-flop with Q_N fed back to D
  cml_ef_1 XEF1 (.A(l2), .A_N(l2_n), .Y(ck1), .Y_N(ck1_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_dff_1 XDIV1 (.D(q1_n), .D_N(q1), .CLK(ck1), .CLK_N(ck1_n), .Q(q1), .Q_N(q1_n),
                   .VB(vb), .VCC(VCC), .VEE(VEE));

  // SECOND DIVIDE-BY-2, clocked by the first one's output shifted to L2
  cml_ef_1 XEF2 (.A(q1), .A_N(q1_n), .Y(ck2), .Y_N(ck2_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XM2 (.D(q2_n), .D_N(q2), .CLK(ck2), .CLK_N(ck2_n), .Q(m2), .Q_N(m2_n),
                   .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XS2 (.D(m2), .D_N(m2_n), .CLK(ck2_n), .CLK_N(ck2), .Q(q2), .Q_N(q2_n),
                   .VB(vb), .VCC(VCC), .VEE(VEE));

  // SELECTOR: Y = SEL ? divide-by-4 : divide-by-2
  cml_mux2_1 XMUX (.D0(q1), .D0_N(q1_n), .D1(q2), .D1_N(q2_n), .S(SEL), .S_N(SEL_N),
                   .Y(Y), .Y_N(Y_N), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
