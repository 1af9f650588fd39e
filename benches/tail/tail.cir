Tail currents of cml_latch_1 and cml_mux2_1 on cml_bias, each in a static state
* Each cell's VCC current is its tail current less the base current of its lower pair, which
* the ideal input sources feed.

* SUPPLY AND BIAS
VCC VCC 0 {vdd}
VEE VEE 0 0
XREF IREF VCC VEE iref_ref
XBIAS IREF VB VCC VEE cml_bias

* LATCH, TRACKING D = 1
VLATCH VCC VCC_LATCH 0
VD D 0 {vdd}
VD_N D_N 0 {vdd - 0.2}
VCLK CLK 0 {vdd - 0.9}
VCLK_N CLK_N 0 {vdd - 1.1}
XLATCH D D_N CLK CLK_N Q Q_N VB VCC_LATCH VEE cml_latch_1

* MULTIPLEXER, SELECTING D1 = 1
VMUX VCC VCC_MUX 0
VS S 0 {vdd - 0.9}
VS_N S_N 0 {vdd - 1.1}
XMUX D D_N D D_N S S_N Y Y_N VB VCC_MUX VEE cml_mux2_1

.control
set num_threads = 1
op
let latch_tail_ma = i(vlatch) * 1000
let mux_tail_ma = i(vmux) * 1000
print latch_tail_ma mux_tail_ma
.endc
.end
