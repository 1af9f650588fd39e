DC and small-signal figures of cml_buf_1 on cml_bias, inputs at the levels of cml_term50 and L1
* Each input hangs from VCC through a source whose DC value is its offset below VCC, so the levels
* follow the corner's supply and the AC drive is differential. The bias cell and its reference run
* from a supply of their own, as in the fixtures of signoff/cells.toml.

* SUPPLY AND BIAS
VCC VCC 0 {vdd}
VCCB VCCB 0 {vdd}
VEE VEE 0 0
XREF IREF VCCB VEE iref_ref
XBIAS IREF VB VCCB VEE cml_bias

* BUFFER
VBUF VCC VCC_BUF 0
VA A VCC dc -0.15 ac 0.5
VA_N A_N VCC dc -0.15 ac 0.5 180
XBUF A A_N Y Y_N VB VCC_BUF VEE cml_buf_1

.control
set num_threads = 1

* CROSSING AT CML_TERM50'S LEVEL, VCC - 0.15 V
op
let tail_ma = i(vbuf) * 1000
let shift_v = v(xbuf.np) - v(xbuf.ns)
let deg_v = v(xbuf.ne)
let shift_over_deg = shift_v / deg_v
let tail_vce_v = v(xbuf.ns) - v(xbuf.ne)
let tail_vcb_v = v(xbuf.ns) - v(vb)
let load_ohm = (v(vcc) - v(y)) / (i(vbuf) / 2)
print tail_ma shift_v deg_v shift_over_deg tail_vce_v tail_vcb_v load_ohm

ac lin 1 1meg 1meg
let gain = mag(v(y) - v(y_n))
print gain

* Above the thermal corner of the pair (rth cth, about 5 ns) self-heating no longer follows the
* signal, and the gain is that of g_m R_C with the emitter resistance.
ac lin 1 300meg 300meg
let gain_300mhz = mag(v(y) - v(y_n))
print gain_300mhz

* CROSSING AT THE MIDDLE OF L1, VCC - 0.1 V
alter va dc = -0.1
alter va_n dc = -0.1
op
let tail_vcb_l1_v = v(xbuf.ns) - v(vb)
let tail_vce_l1_v = v(xbuf.ns) - v(xbuf.ne)
print tail_vcb_l1_v tail_vce_l1_v

* STATIC STATES AT L1, A HIGH THEN LOW
alter va dc = 0
alter va_n dc = -0.2
op
let tail_vce_high_v = v(xbuf.ns) - v(xbuf.ne)
let high_ma = i(vbuf) * 1000
let y_high = v(y)
set y_high = $&y_high
print tail_vce_high_v high_ma
alter va dc = -0.2
alter va_n dc = 0
op
let swing_mv = ($y_high - v(y)) * 1000
let low_ma = i(vbuf) * 1000
print swing_mv low_ma
.endc
.end
