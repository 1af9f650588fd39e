#!/usr/bin/env bash
# Degeneration drop of the schematic cml_latch_1 in track, on cml_bias and the IREF reference, over
# the HBT and RES corners, -40 to 105 C, 2.85 and 3.15 V and both ends of V_REF 1.15 V +-0.5 %.
# Usage: benches/review/tail_drop.sh RUN_DIR   (prints the least and the largest drop in V)
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
run=${1:?run folder}
mkdir -p "$run"
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice
cp "$models/.spiceinit" "$run/"

for hbt in typ wcs bcs; do for res in typ wcs bcs; do for temp in -40 27 105; do
  for vcc in 2.85 3.15; do for vref in 1.14425 1.15575; do
    cat > "$run/drop_${hbt}_${res}_${temp}_${vcc}_${vref}.cir" <<DECK
Degeneration drop of cml_latch_1 in track
.lib $models/models/cornerHBT.lib hbt_$hbt
.lib $models/models/cornerRES.lib res_$res
.include $root/benches/iref.spice
.include $root/cells/cml_bias/cml_bias.spice
.include $root/cells/cml_latch_1/cml_latch_1.spice
* The operating point fails at one condition (bcs, wcs, 27 C, 2.85 V) unless VB starts near its level.
.option rshunt=1e10
.nodeset v(VB)=1.05
.temp $temp
VCC VCC 0 $vcc
VEE VEE 0 0
XREF IREF VCC VEE iref_ref vref=$vref
XBIAS IREF VB VCC VEE cml_bias
VD D 0 $vcc
VDN D_N 0 {$vcc - 0.2}
VCK CLK 0 {$vcc - 0.9}
VCKN CLK_N 0 {$vcc - 1.1}
XLATCH D D_N CLK CLK_N Q Q_N VB VCC VEE cml_latch_1
.control
set num_threads = 1
op
echo "DROP $hbt $res $temp $vcc $vref \$&v(xlatch.ne)"
.endc
.end
DECK
  done; done
done; done; done

cd "$run"
ls drop_*.cir | xargs -P "${CORES:-2}" -I{} sh -c 'PDK=ihp-sg13g2 ngspice -b {} > {}.log 2>&1 || { echo "ngspice failed on {}"; exit 1; }'
found=$(grep -h "^DROP" drop_*.log | awk 'NF == 7 && $7 + 0 > 0' | wc -l)
[ "$found" -eq 108 ] || { echo "tail_drop: $found of 108 runs gave a drop"; exit 1; }
grep -h "^DROP" drop_*.log | sort -g -k7 | sed -n '1p;$p'
