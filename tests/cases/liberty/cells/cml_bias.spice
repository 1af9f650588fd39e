* cml_bias
.subckt cml_bias IREF VB VCC VEE
.ends
