* cml_ef_1
.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE

* FOLLOWERS
XQF1 VCC A Y VEE npn13G2 Nx=2
XQF2 VCC A_N Y_N VEE npn13G2 Nx=2

* LEVEL SHIFT, BOTH ENDS ON THE JOINED PULL-DOWN COLLECTORS
XRS1 Y NC VEE rppd w=2e-6 l=5.63e-6
XRS2 Y_N NC VEE rppd w=2e-6 l=5.63e-6

* PULL-DOWNS
XQP1 NC VB NE1 VEE npn13G2 Nx=1
XRDEG1 NE1 VEE VEE rppd w=2e-6 l=1.545e-6
XQP2 NC VB NE2 VEE npn13G2 Nx=1
XRDEG2 NE2 VEE VEE rppd w=2e-6 l=1.545e-6

.ends cml_ef_1
