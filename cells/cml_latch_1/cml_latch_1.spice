* cml_latch_1
.subckt cml_latch_1 D D_N CLK CLK_N Q Q_N VB VCC VEE

* LOADS
XRL1 VCC Q VEE rppd w=1.5e-6 l=1.385e-6
XRL2 VCC Q_N VEE rppd w=1.5e-6 l=1.385e-6

* TRACK PAIR
XQT1 Q_N D NT VEE npn13G2 Nx=1
XQT2 Q D_N NT VEE npn13G2 Nx=1

* LATCH PAIR
XQL1 Q_N Q NL VEE npn13G2 Nx=1
XQL2 Q Q_N NL VEE npn13G2 Nx=1

* CLOCK PAIR
XQC1 NT CLK NS VEE npn13G2 Nx=1
XQC2 NL CLK_N NS VEE npn13G2 Nx=1

* TAIL
XQS NS VB NE VEE npn13G2 Nx=1
XRDEG NE VEE VEE rppd w=2e-6 l=2.36e-6

.ends cml_latch_1
