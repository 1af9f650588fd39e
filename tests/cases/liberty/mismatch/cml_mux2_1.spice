* cml_mux2_1 with a port that Liberty lacks
.subckt cml_mux2_1 D0 D0_N D1 D1_N S S_N Y Y_N VB IREF VCC VEE
.ends
