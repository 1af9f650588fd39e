Headroom of cml_mux2_1 selected through cml_ef_1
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
* Whole values of STATE are the states below, one input changing between neighbours, so the
* steps between them are the crossings of that input.
* state  0 1 2 3 4 5 6 7 8
* S      0 0 0 0 1 1 1 1 0
* D0     0 0 1 1 1 1 0 0 0
* D1     0 1 1 0 0 1 1 0 0
* Y      0 0 1 1 0 1 1 0 0
VSTATE STATE 0 0
BD0 D0 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,0, 1,0, 2,1, 5,1, 6,0, 8,0)
BD0N D0_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,0, 1,0, 2,1, 5,1, 6,0, 8,0)
BD1 D1 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,0, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0, 8,0)
BD1N D1_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,0, 1,1, 2,1, 3,0, 4,0, 5,1, 6,1, 7,0, 8,0)
BS SA 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,0, 3,0, 4,1, 7,1, 8,0)
BSN SA_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,0, 3,0, 4,1, 7,1, 8,0)

* SELECT TO L2, THEN THE MULTIPLEXER
XEF SA SA_N S S_N VB VCC VEE cml_ef_1
XDUT D0 D0_N D1 D1_N S S_N Y Y_N VB VCC VEE cml_mux2_1

.control
set num_threads = 1
set filetype = ascii
dc VSTATE 0 8 0.05
write headroom.raw all
.endc
.end
