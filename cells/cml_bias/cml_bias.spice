* cml_bias
.subckt cml_bias IREF VB VCC VEE

* REFERENCE AND ITS DIODE
XQD1 IREF IREF NREF VEE npn13G2 Nx=1
XQREF NREF VB NEREF VEE npn13G2 Nx=1
XRDEG NEREF VEE VEE rppd w=2e-6 l=1.545e-6

* BETA HELPER
XQD2 VCC VCC NHC VEE npn13G2 Nx=1
XQH NHC IREF VB VEE npn13G2 Nx=1
XRBLEED VB VEE VEE rppd w=0.98e-6 l=9.21e-6

.ends cml_bias
