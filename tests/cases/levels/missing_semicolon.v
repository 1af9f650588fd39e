// An instance without its closing semicolon.
module missing_semicolon (iref, VCC, VEE);
  (* cml_level = "ref" *) input iref;
  inout VCC, VEE;
  wire vb;

  cml_bias XBIAS (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE))
endmodule
