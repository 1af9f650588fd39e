* cml_latch_1
.subckt cml_latch_1 D D_N CLK CLK_N Q Q_N VB VCC VEE
.ends
