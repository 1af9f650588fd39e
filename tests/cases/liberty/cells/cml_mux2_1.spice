* cml_mux2_1, its ports on two lines
.subckt cml_mux2_1 D0 D0_N D1 D1_N S S_N
+ Y Y_N VB VCC VEE
.ends
