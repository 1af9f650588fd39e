* cml_dff_1 ports for the model tests
.subckt cml_dff_1 D D_N CLK CLK_N Q Q_N VB VCC VEE
.ends cml_dff_1
