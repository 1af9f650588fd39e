* cml_ef_1 without VB
.subckt cml_ef_1 A A_N Y Y_N VCC VEE
.ends
