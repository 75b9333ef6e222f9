#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# power.sh    Logic power estimate at simulated activity, typical Liberty
# ------------------------------------------------------------------------------
set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: power.sh TESTBENCH SOURCE..." >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
build=$here/../build/logic
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=$build/vernier_logic_typ.v
vcd=$build/power_tb.vcd
log=$build/power_typ.log
figures=$build/power_mw.txt

testbench=$1
shift
sources="$*"

# Cells that the kit's stock flow keeps out
dont_use="-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2"

mkdir -p "$build"
rm -f "$figures" "$figures.new" "$vcd"

# ==============================================================================
# Synthesis
# ==============================================================================
# yosys-abc writes its scratch files under TMPDIR.
cd "$here"
TMPDIR=/tmp yosys -q -l "$build/synth_typ.log" -p "
    read_slang $sources --top vernier_logic
    synth -top vernier_logic -flatten
    dfflibmap -liberty $liberty $dont_use
    abc -liberty $liberty $dont_use
    opt_clean -purge
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    setundef -zero
    tee -o $build/cells_typ.txt stat -liberty $liberty
    write_verilog -noattr -noexpr $netlist
"

# ==============================================================================
# Gate-level simulation
# ==============================================================================
# Icarus prints a "sorry" for every edge-sensitive ifnone path of the kit's cell
# models and simulates without delays, so its compile log is shown only when the
# compile fails. The testbench checks its own count and fails with $fatal.
iverilog -g2012 -o "$build/power_tb.vvp" "$testbench" "$netlist" \
    "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" > "$build/power_tb_compile.log" 2>&1 \
    || { cat "$build/power_tb_compile.log"; echo "power testbench does not compile"; exit 1; }
vvp -n "$build/power_tb.vvp" +vcd="$vcd" > "$build/power_tb.log" 2>&1 \
    || { cat "$build/power_tb.log"; echo "power testbench failed"; exit 1; }
grep '^power_tb: N = ' "$build/power_tb.log" \
    || { cat "$build/power_tb.log"; echo "power testbench reported no result"; exit 1; }
[ -s "$vcd" ] || { echo "power testbench wrote no VCD"; exit 1; }

# ==============================================================================
# Power
# ==============================================================================
# The default figure comes first, from OpenSTA's default input toggle rate, then
# the VCD annotates every pin that it names. The figures are put in place only
# after the annotation check.
sta -no_init -no_splash -exit /dev/stdin > "$log" <<TCL
read_liberty $liberty
read_verilog $netlist
link_design vernier_logic
create_clock -name CLK -period 0.990099 [get_ports CLK]
set default [lindex [sta::design_power [sta::cmd_scene]] 3]

read_vcd -scope power_tb/dut $vcd
puts "activity annotation begin"
report_activity_annotation
puts "activity annotation end"
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]

set out [open $figures.new w]
puts \$out "# estimate, typical Liberty, ideal clock, activity of one measurement in power_tb"
puts \$out [format "logic_power_mw = %.4f" [expr {\$total * 1e3}]]
puts \$out [format "logic_power_default_mw = %.4f" [expr {\$default * 1e3}]]
close \$out
TCL

# ==============================================================================
# Annotation check
# ==============================================================================
# A scope or net name that the VCD does not match leaves pins at the default
# activity without an error, so every pin must be annotated from the VCD.
annotated=0
pins=0
while read -r origin count extra; do
    if [[ ! $count =~ ^[0-9]+$ ]] || [ -n "$extra" ]; then
        echo "unparsed activity annotation line: $origin $count $extra"
        exit 1
    fi
    pins=$((pins + count))
    if [ "$origin" = vcd ]; then
        annotated=$count
    fi
done < <(sed -n '/^activity annotation begin$/,/^activity annotation end$/{//!p}' "$log")

if [ "$pins" -eq 0 ]; then
    echo "$log holds no activity annotation"
    exit 1
fi
echo "pins annotated from the VCD: $annotated of $pins ($((100 * annotated / pins)) %)"
if [ "$annotated" -ne "$pins" ]; then
    echo "the VCD leaves $((pins - annotated)) pins at the default activity"
    exit 1
fi

mv "$figures.new" "$figures"
cat "$figures"
