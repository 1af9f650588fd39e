* cml_mux2_1
.subckt cml_mux2_1 D0 D0_N D1 D1_N S S_N Y Y_N VB VCC VEE

* LOADS
XRL1 VCC Y VEE rppd w=1.5e-6 l=1.385e-6
XRL2 VCC Y_N VEE rppd w=1.5e-6 l=1.385e-6

* D1 PAIR
XQD1A Y_N D1 ND1 VEE npn13G2 Nx=1
XQD1B Y D1_N ND1 VEE npn13G2 Nx=1

* D0 PAIR
XQD0A Y_N D0 ND0 VEE npn13G2 Nx=1
XQD0B Y D0_N ND0 VEE npn13G2 Nx=1

* SELECT PAIR
XQS1 ND1 S NS VEE npn13G2 Nx=1
XQS0 ND0 S_N NS VEE npn13G2 Nx=1

* TAIL
XQS NS VB NE VEE npn13G2 Nx=1
XRDEG NE VEE VEE rppd w=2e-6 l=2.36e-6

.ends cml_mux2_1
