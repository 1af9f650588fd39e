Headroom of cml_dff_1 clocked through cml_ef_1
.include $ROOT/benches/iref.spice
.param vref = 1.15
.option savecurrents
* A 10 Gohm shunt on every node (0.3 nA at most): without it the operating point fails at some
* 105 C conditions, where gmin and source stepping both give up.
.option rshunt=1e10

* SUPPLIES AND BIAS
VCC VCC 0 {vdd}
VEE VEE 0 0
XREF IREF VCC VEE iref_ref vref={vref}
XBIAS IREF VB VCC VEE cml_bias

* LOGIC STATE
* The master tracks D while CLK is low, the slave copies the master while CLK is high. State 0 puts
* the clock at its crossing, where each latch shares its tail between its track and latch pairs and
* so has one operating point, the input's; with a whole clock level the holding latch would have two
* and a balanced one. The clock falls only while D equals the master's value, so the master never
* has to flip. The slave flips at the rising edges into states 3 and 8, as the flip-flop does.
* state  0   1 2 3 4 5 6 7 8 9 10 11
* CLK    x   0 0 1 1 1 0 0 1 1 1  0
* D      1   1 0 0 1 0 0 1 1 0 1  1
* Q      1   1 1 0 0 0 0 0 1 1 1  1
VSTATE STATE 0 0
BD D 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,1, 1,1, 2,0, 3,0, 4,1, 5,0, 6,0, 7,1, 8,1, 9,0, 10,1, 11,1)
BDN D_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,1, 1,1, 2,0, 3,0, 4,1, 5,0, 6,0, 7,1, 8,1, 9,0, 10,1, 11,1)
BCK CKA 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,0.5, 1,0, 2,0, 3,1, 5,1, 6,0, 7,0, 8,1, 10,1, 11,0)
BCKN CKA_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,0.5, 1,0, 2,0, 3,1, 5,1, 6,0, 7,0, 8,1, 10,1, 11,0)

* CLOCK TO L2, THEN THE FLIP-FLOP
XEF CKA CKA_N CLK CLK_N VB VCC VEE cml_ef_1
XDUT D D_N CLK CLK_N Q Q_N VB VCC VEE cml_dff_1

.control
set num_threads = 1
set filetype = ascii
dc VSTATE 0 11 0.05
write headroom.raw all
.endc
.end
