#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:=/opt/pdk}"
kit=$PDK_ROOT/ihp-sg13g2
python3 bench/kit/liberty_delay.py --lib lib/ahv_typ_3p3V_1p2V_25C.lib --cell ahv_inv_1
python3 bench/kit/liberty_delay.py --lib "$kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" --cell sg13g2_inv_1
run=build/kit/inv_compare
mkdir -p "$run"
cp bench/kit/inv_compare.sp "$run/"
cp "$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" "$run/"
{
	echo "set num_threads=1"
	echo "set sourcepath = ( \$sourcepath $kit/libs.tech/ngspice/models )"
	for f in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi '$kit/libs.tech/ngspice/osdi/$f.osdi'"; done
} > "$run/.spiceinit"
sed -i "s#\.\./\.\./build/extracted#$PWD/build/extracted#" "$run/inv_compare.sp"
cd "$run" && ngspice -b inv_compare.sp 2>&1 | grep -E "rise_ps|fall_ps|leakage_pw|energy_per_cycle_fj|Error"
