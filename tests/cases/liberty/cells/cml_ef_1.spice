* cml_ef_1
.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
.ends
