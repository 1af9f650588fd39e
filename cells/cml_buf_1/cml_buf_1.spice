* cml_buf_1
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE

* LOADS
XRL1 VCC Y VEE rppd w=1.5e-6 l=1.385e-6
XRL2 VCC Y_N VEE rppd w=1.5e-6 l=1.385e-6

* INPUT PAIR
XQA1 Y_N A NP VEE npn13G2 Nx=1
XQA2 Y A_N NP VEE npn13G2 Nx=1

* LEVEL SHIFT
XRS NP NS VEE rppd w=2e-6 l=9.1e-6

* TAIL
XQS NS VB NE VEE npn13G2 Nx=1
XRDEG NE VEE VEE rppd w=2e-6 l=2.36e-6

.ends cml_buf_1
