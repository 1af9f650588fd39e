Headroom of cml_ef_1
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
* 0 A=1, 1 A=0, 2 A=1, with the crossings between
VSTATE STATE 0 0
BA A 0 V = v(VCC) - 0.2 + 0.2*pwl(v(STATE), 0,1, 1,0, 2,1)
BAN A_N 0 V = v(VCC) - 0.2*pwl(v(STATE), 0,1, 1,0, 2,1)
XDUT A A_N Y Y_N VB VCC VEE cml_ef_1

.control
set num_threads = 1
set filetype = ascii
dc VSTATE 0 2 0.05
write headroom.raw all
.endc
.end
