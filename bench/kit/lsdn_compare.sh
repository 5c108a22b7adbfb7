#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
kit=$PDK_ROOT/ihp-sg13g2
run=build/kit/lsdn_compare
mkdir -p "$run"
[[ -f build/extracted/ahv_lsdn_1.spice ]] || { echo "run make first: no build/extracted/ahv_lsdn_1.spice"; exit 1; }

# KIT CELL
# Its vss and iovss both tap the substrate, and signoff extract refuses that; the attempt is kept
# so that the day it extracts shows here.
cat > "$run/leveldown.toml" <<TOML
include = "signoff/island.limits.toml"
[library]
cells = ["sg13g2_LevelDown"]
layout = "\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
schematic = "\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
row = false
TOML
signoff extract "$run/leveldown.toml" sg13g2_LevelDown || echo "sg13g2_LevelDown: not extracted, the comparison stays open"

# LIBERTY AT THE SAME POINT (100 ps from 10 to 90 % is 75 ps from 20 to 80 %)
python3 bench/kit/liberty_delay.py --lib lib/ahv_typ_3p3V_1p2V_25C.lib --cell ahv_lsdn_1 --slew 0.075 --load 0.01 --swing 1.2

# SIMULATION
cp bench/kit/lsdn_compare.sp "$run/"
{
	echo "set num_threads=1"
	echo "set sourcepath = ( \$sourcepath $kit/libs.tech/ngspice/models )"
	for f in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi '$kit/libs.tech/ngspice/osdi/$f.osdi'"; done
} > "$run/.spiceinit"
sed -i "s#\.\./\.\./build/extracted#$PWD/build/extracted#" "$run/lsdn_compare.sp"
cd "$run" && ngspice -b lsdn_compare.sp > ngspice.out 2>&1 || { tail -20 ngspice.out; exit 1; }
grep -E "^(leakage_pw|delay_ps|energy_per_cycle_fj) " ngspice.out
if grep -qiE "error|failed" ngspice.out; then
	grep -iE "error|failed" ngspice.out
	exit 1
fi
