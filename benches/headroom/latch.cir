Headroom of cml_latch_1 clocked through cml_ef_1, and of cml_bias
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
* Whole values of STATE are the states below, the steps between them the crossings.
* The clock rises only while D equals the stored state, so the sweep never has to follow a
* regenerative flip.
* 0 track D=1, 1 hold Q=1 D=1, 2 hold Q=1 D=0, 3 hold Q=1 D=1,
* 4 track D=1, 5 track D=0, 6 hold Q=0 D=0, 7 hold Q=0 D=1
VSTATE STATE 0 0
BD D 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,1, 1,1, 2,0, 3,1, 4,1, 5,0, 6,0, 7,1)
BDN D_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,1, 1,1, 2,0, 3,1, 4,1, 5,0, 6,0, 7,1)
BCK CKA 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,1, 1,0, 3,0, 4,1, 5,1, 6,0, 7,0)
BCKN CKA_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,1, 1,0, 3,0, 4,1, 5,1, 6,0, 7,0)

* CLOCK TO L2, THEN THE LATCH
XEF CKA CKA_N CLK CLK_N VB VCC VEE cml_ef_1
XDUT D D_N CLK CLK_N Q Q_N VB VCC VEE cml_latch_1

.control
set num_threads = 1
set filetype = ascii
dc VSTATE 0 7 0.05
write headroom.raw all
.endc
.end
