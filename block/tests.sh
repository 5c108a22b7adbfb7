#!/bin/bash
set -uo pipefail
cd "$(dirname "$(readlink -f "${BASH_SOURCE[0]}")")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

out=build/block/tests
rm -rf "$out"
mkdir -p "$out"
failures=0

report() {
	echo "$1"
	[[ $1 == pass* ]] || failures=$((failures + 1))
}

# flow NAME VAR=VALUE... runs the flow into its own folder.
flow() {
	local name=$1
	shift
	mkdir -p "$out/$name"
	env "$@" BLOCK_OUT="$out/$name" openroad -no_init -no_splash -exit block/flow.tcl >"$out/$name/flow.log" 2>&1
}

passes() {
	local name=$1
	if flow "$@"; then
		report "pass  $name"
	else
		report "FAIL  $name: $(grep '^block: ' "$out/$name/flow.log" | tail -n 1)"
	fi
}

stops() {
	local name=$1 message=$2
	shift 2
	if flow "$name" "$@"; then
		report "FAIL  $name: the flow ran to its end"
	elif grep -qF -- "$message" "$out/$name/flow.log"; then
		report "pass  $name: $message"
	else
		report "FAIL  $name: the flow stopped without '$message': $(tail -n 1 "$out/$name/flow.log")"
	fi
}

# chain LENGTH SHIFTERS OUT writes an inverter chain, with or without the up shifter.
chain() {
	BLOCK_CHAIN=$1 BLOCK_SHIFTERS=$2 BLOCK_NETLIST_OUT=$3 openroad -no_init -no_splash -exit block/netlist.tcl >/dev/null 2>&1
}

# NETLISTS
length=$(sed -n '1s/.*BLOCK_CHAIN=\([0-9]*\).*/\1/p' block/ahv_block.v)
shifters=$(sed -n '1s/.*BLOCK_SHIFTERS=\([0-9]*\).*/\1/p' block/ahv_block.v)
if [[ -n $length && -n $shifters ]] && chain "$length" "$shifters" "$out/ahv_block.v" && cmp -s "$out/ahv_block.v" block/ahv_block.v; then
	report "pass  netlist: block/ahv_block.v is what block/netlist.tcl writes"
else
	report "FAIL  netlist: block/ahv_block.v differs from what block/netlist.tcl writes, run make block-netlist"
fi
chain 8 0 "$out/chain_8.v" || report "FAIL  netlist: block/netlist.tcl did not run"
chain 3 0 "$out/chain_3.v" || report "FAIL  netlist: block/netlist.tcl did not run"
if chain 3 2 "$out/chain_bad.v"; then
	report "FAIL  netlist: BLOCK_SHIFTERS=2 was taken"
else
	report "pass  netlist: BLOCK_SHIFTERS=2 is refused"
fi

# TEMPLATES AND VIEWS WITH ONE FAULT EACH
sed 's/^height = 6.72/height = "tall"/' tech/ahv_template.toml >"$out/height.toml"
sed '/^\[\[rail\]\]/,/^$/{/net = "VDD"/,/^$/d}' tech/ahv_template.toml >"$out/no_vdd.toml"
# lu VALUE FILE writes the template with LU.a and LU.b at VALUE.
lu() {
	sed -e "s/^\"LU.a\" = 20.0$/\"LU.a\" = $1/" -e "s/^\"LU.b\" = 20.0$/\"LU.b\" = $1/" tech/ahv_template.toml >"$2"
	[[ $(grep -cE "^\"LU.[ab]\" = $1$" "$2") == 2 ]] || report "FAIL  template: LU.a and LU.b were not set to $1"
}
lu 13.7 "$out/latchup.toml"
sed 's/^tie = .*/tie = "left"/' tech/ahv_template.toml >"$out/tie.toml"
{ cat tech/ahv_template.toml; echo "this line is no entry"; } >"$out/garbled.toml"
mkdir -p "$out/narrow_tap"
cp lef/*.lef "$out/narrow_tap/"
sed -i 's/SIZE 1.920 BY 6.720/SIZE 1.440 BY 6.720/' "$out/narrow_tap/ahv_tap_1.lef"

# CASES
# Three columns 11 sites apart, with a 4-site tap, need 26 sites (12.48 um), so 25 leave VDDL without a strap.
narrow=(BLOCK_ROWS=3 BLOCK_NETLIST=$out/chain_3.v)
passes narrow_block BLOCK_ROWS=3 BLOCK_WIDTH=20.16 BLOCK_NETLIST="$out/chain_8.v"
passes three_columns "${narrow[@]}" BLOCK_WIDTH=12.48 BLOCK_STOP=power
stops too_narrow "net VDDL would have no strap" "${narrow[@]}" BLOCK_WIDTH=12.0 BLOCK_STOP=power
stops die_margin "the edge rails' stacks reach 0.63 um" "${narrow[@]}" BLOCK_WIDTH=20.16 BLOCK_MARGIN_ROWS=0
stops tap_too_narrow "reaches past its tap" "${narrow[@]}" BLOCK_WIDTH=20.16 BLOCK_LEF_DIR="$out/narrow_tap" BLOCK_STOP=power
stops latchup_pitch "beyond the latch-up pitch of 27.36 um" "${narrow[@]}" BLOCK_WIDTH=20.16 BLOCK_TEMPLATE="$out/latchup.toml"
stops template_height "site.height = tall is not a positive number" "${narrow[@]}" BLOCK_WIDTH=20.16 BLOCK_TEMPLATE="$out/height.toml"
stops template_rail "exactly one [[rail]] of net VDD" "${narrow[@]}" BLOCK_WIDTH=20.16 BLOCK_TEMPLATE="$out/no_vdd.toml"
stops template_tie "taps.tie = left is not a pair of numbers" "${narrow[@]}" BLOCK_WIDTH=20.16 BLOCK_TEMPLATE="$out/tie.toml"
stops template_garbled "is not a TOML entry" "${narrow[@]}" BLOCK_WIDTH=20.16 BLOCK_TEMPLATE="$out/garbled.toml"
stops template_missing "cannot read the template" "${narrow[@]}" BLOCK_WIDTH=20.16 BLOCK_TEMPLATE="$out/none.toml"
stops netlist_missing "cannot read $out/none.v" BLOCK_ROWS=3 BLOCK_WIDTH=20.16 BLOCK_NETLIST="$out/none.v"
stops width_off_grid "is not a whole number of 0.48 um sites" "${narrow[@]}" BLOCK_WIDTH=20.0
stops no_rows "BLOCK_ROWS must be a count of at least 1" "${narrow[@]}" BLOCK_ROWS=0 BLOCK_WIDTH=20.16

# THE WIDEST CELL AT THE LATCH-UP PITCH
# The receiver with a tap beside it sets the least column gap. With LU.a and LU.b moved to the
# distance of the point midway between two such columns from their ties, its farthest Activ lies
# exactly at the rule, and 0.005 um less puts it just past. A core one site short of three such
# columns stops.
rx_sites=$(awk '/^MACRO ahv_rx_1/ { inside = 1 } inside && /SIZE/ { printf "%d", $2 / 0.48 + 0.5; exit }' lef/ahv_rx_1.lef)
tie_width=$(awk -F'[][,]' '/^tie = / { printf "%.3f", $3 - $2 }' tech/ahv_template.toml)
gap=$((rx_sites + 4))
midway=$(awk -v gap="$gap" -v tie="$tie_width" 'BEGIN { printf "%.3f", (gap * 0.48 - tie) / 2 }')
past=$(awk -v at="$midway" 'BEGIN { printf "%.3f", at - 0.005 }')
fits=$(awk -v gap="$gap" 'BEGIN { printf "%.2f", (2 * gap + 4) * 0.48 }')
short=$(awk -v gap="$gap" 'BEGIN { printf "%.2f", (2 * gap + 3) * 0.48 }')
lu "$midway" "$out/latchup_at.toml"
lu "$past" "$out/latchup_past.toml"
passes wide_cell_at_lu BLOCK_WIDTH="$fits" BLOCK_STOP=taps BLOCK_TEMPLATE="$out/latchup_at.toml"
stops wide_cell_past_lu "ahv_rx_1 is $rx_sites sites wide and fits between no two tap columns" BLOCK_WIDTH="$fits" BLOCK_STOP=taps BLOCK_TEMPLATE="$out/latchup_past.toml"
stops wide_cell_core "ahv_rx_1 is $rx_sites sites wide, so tap columns stand at least $gap sites apart" BLOCK_WIDTH="$short" BLOCK_STOP=taps

# REPEATABILITY
# pinned COUNT NAME VAR=VALUE... runs the flow on the first COUNT CPUs only.
pinned() {
	local count=$1 name=$2
	shift
	mkdir -p "$out/$name"
	(
		# taskset drops CPUs that the machine lacks, so the count is checked.
		taskset -p -c "0-$((count - 1))" $BASHPID >/dev/null && (($(nproc) == count)) || {
			echo "block: cannot run on $count CPUs" >"$out/$name/flow.log"
			exit 1
		}
		flow "$@"
	)
}

# The release block, routed, on one CPU and on two must give the same DEF.
repeat=(BLOCK_STOP=routing)
if ! pinned 1 repeat_1cpu "${repeat[@]}"; then
	report "FAIL  repeatable: the run on 1 CPU failed: $(grep '^block: ' "$out/repeat_1cpu/flow.log" | tail -n 1)"
elif ! pinned 2 repeat_2cpu "${repeat[@]}"; then
	report "FAIL  repeatable: the run on 2 CPUs failed: $(grep '^block: ' "$out/repeat_2cpu/flow.log" | tail -n 1)"
elif [[ ! -s $out/repeat_1cpu/ahv_block.def || ! -s $out/repeat_2cpu/ahv_block.def ]]; then
	report "FAIL  repeatable: a run wrote no DEF"
elif cmp -s "$out/repeat_1cpu/ahv_block.def" "$out/repeat_2cpu/ahv_block.def"; then
	report "pass  repeatable: the same DEF on 1 CPU and on 2"
else
	report "FAIL  repeatable: the DEF on 1 CPU differs from the one on 2"
fi

# STREAM
# stream NAME GDS... streams the narrow block with the given cell layouts.
stream() {
	local name=$1
	shift
	mkdir -p "$out/$name"
	klayout -zz -r block/stream.py -rd def_file="$out/narrow_block/ahv_block.def" -rd gds_out="$out/$name/ahv_block.gds" \
		-rd layer_map="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map" \
		-rd lef_files="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(echo lef/*.lef)" \
		-rd cell_gds="$*" >"$out/$name/stream.log" 2>&1
}
if stream stream_narrow build/gds/ahv_*.gds && [[ -s $out/stream_narrow/ahv_block.gds ]]; then
	report "pass  stream_narrow"
else
	report "FAIL  stream_narrow: $(tail -n 1 "$out/stream_narrow/stream.log")"
fi
if stream stream_missing_cell $(ls build/gds/ahv_*.gds | grep -v ahv_inv_1); then
	report "FAIL  stream_missing_cell: the stream ran without the inverter's layout"
elif grep -qF "no layout for ahv_inv_1" "$out/stream_missing_cell/stream.log"; then
	report "pass  stream_missing_cell: no layout for ahv_inv_1"
else
	report "FAIL  stream_missing_cell: $(tail -n 1 "$out/stream_missing_cell/stream.log")"
fi

if ((failures)); then
	echo "block tests: $failures failed"
	exit 1
fi
echo "block tests: all passed"
