* cml_dff_1
.subckt cml_dff_1 D D_N CLK CLK_N Q Q_N VB VCC VEE

* MASTER LOADS
XMRL1 VCC MQ VEE rppd w=1.5e-6 l=1.385e-6
XMRL2 VCC MQ_N VEE rppd w=1.5e-6 l=1.385e-6

* MASTER TRACK PAIR
XMQT1 MQ_N D NMT VEE npn13G2 Nx=1
XMQT2 MQ D_N NMT VEE npn13G2 Nx=1

* MASTER LATCH PAIR
XMQL1 MQ_N MQ NML VEE npn13G2 Nx=1
XMQL2 MQ MQ_N NML VEE npn13G2 Nx=1

* MASTER CLOCK PAIR, TRACKING WHILE CLK IS LOW
XMQC1 NMT CLK_N NMS VEE npn13G2 Nx=1
XMQC2 NML CLK NMS VEE npn13G2 Nx=1

* MASTER TAIL
XMQS NMS VB NME VEE npn13G2 Nx=1
XMRDEG NME VEE VEE rppd w=2e-6 l=2.36e-6

* SLAVE LOADS
XSRL1 VCC Q VEE rppd w=1.5e-6 l=1.385e-6
XSRL2 VCC Q_N VEE rppd w=1.5e-6 l=1.385e-6

* SLAVE TRACK PAIR
XSQT1 Q_N MQ NST VEE npn13G2 Nx=1
XSQT2 Q MQ_N NST VEE npn13G2 Nx=1

* SLAVE LATCH PAIR
XSQL1 Q_N Q NSL VEE npn13G2 Nx=1
XSQL2 Q Q_N NSL VEE npn13G2 Nx=1

* SLAVE CLOCK PAIR, TRACKING WHILE CLK IS HIGH
XSQC1 NST CLK NSS VEE npn13G2 Nx=1
XSQC2 NSL CLK_N NSS VEE npn13G2 Nx=1

* SLAVE TAIL
XSQS NSS VB NSE VEE npn13G2 Nx=1
XSRDEG NSE VEE VEE rppd w=2e-6 l=2.36e-6

.ends cml_dff_1
