Divide-by-2 of one extracted cml_dff_1, clock pair held at the L2 common mode

* Gear integration: the trapezoidal rule stops with a time step too small in some clocked runs.
.option method=gear

* SUPPLY
VCC VCC 0 {vdd}
VEE VEE 0 0
VIDIV VCC VCC_DIV 0  $ divider current

* BIAS
XREF IREF VCC VEE iref_ref
XBIAS IREF VB VCC VEE cml_bias

* CLOCK HELD AT THE L2 COMMON MODE
VCLK CLK 0 {vdd - 1.0}
VCLK_N CLK_N 0 {vdd - 1.0}

* DIVIDER
XDFF Q_N Q CLK CLK_N Q Q_N VB VCC_DIV VEE cml_dff_1

* LOAD
* The load latch is held tracking, where its input pair conducts and loads Q and Q_N most.
XEF Q Q_N Y Y_N VB VCC VEE cml_ef_1
VLCK LCK 0 {vdd - 0.9}
VLCK_N LCK_N 0 {vdd - 1.1}
XLOAD Q Q_N LCK LCK_N LQ LQ_N VB VCC VEE cml_latch_1

* START
* The master output is set apart at the operating point, so every run starts from one state
* instead of from whatever imbalance the solver leaves at the balanced point.
.ic v(XDFF.MQ)={vdd - 0.05} v(XDFF.MQ_N)={vdd - 0.15}

.control
set num_threads = 1
* 1 ns to settle, then twelve periods at 5 GHz
tran 0.5p 3.4n 1n 0.5p
wrdata wave.txt v(q) v(q_n) v(clk) v(clk_n) i(vidiv)
.endc
.end
