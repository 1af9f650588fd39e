Static supply current of bottomrail_demo
.include $ROOT/benches/iref.spice
.param vref = 1.15

* SUPPLIES AND BIAS
VCC VCC 0 {vdd}
VEE VEE 0 0
XREF IREF VCC VEE iref_ref vref={vref}

* INPUTS: clock held at L1, select at L2 (divide-by-2 chosen)
VCLK CLK 0 {vdd - 0.05}
VCLKN CLK_N 0 {vdd - 0.25}
VSEL SEL 0 {vdd - 1.1}
VSELN SEL_N 0 {vdd - 0.9}
XDUT CLK CLK_N IREF SEL SEL_N Y Y_N VCC VEE bottomrail_demo

.control
set num_threads = 1
op
let supply_ma = -i(VCC) * 1e3
print supply_ma
.endc
.end
