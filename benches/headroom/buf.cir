Headroom of cml_buf_1 at the levels of L1 and of cml_term50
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
* Offsets from VCC of A and A_N. States 0, 1 and 4 are L1 (VCC - 0.2 V to VCC), crossing at
* VCC - 0.1 V. States 2 and 3 are the pad lines on cml_term50's centre level, VCC - 0.15 V, at the
* top input amplitude of 0.2 V peak per line (-4 dBm into 50 ohm), so A rises 50 mV above VCC.
* state  0     1     2      3      4
* A      0    -0.2  -0.35   +0.05   0
* A_N   -0.2   0    +0.05  -0.35  -0.2
* Y      1     0     0      1      1
VSTATE STATE 0 0
BA A 0 V = v(VCC) + pwl(v(STATE), 0,0, 1,-0.2, 2,-0.35, 3,0.05, 4,0)
BAN A_N 0 V = v(VCC) + pwl(v(STATE), 0,-0.2, 1,0, 2,0.05, 3,-0.35, 4,-0.2)
XDUT A A_N Y Y_N VB VCC VEE cml_buf_1

.control
set num_threads = 1
set filetype = ascii
dc VSTATE 0 4 0.05
write headroom.raw all
.endc
.end
