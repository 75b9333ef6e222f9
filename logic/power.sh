#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# power.sh    Logic power estimate, typical Liberty
# ------------------------------------------------------------------------------
set -euo pipefail

if [ $# -eq 0 ]; then
    echo "usage: power.sh SOURCE..." >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
build=$here/../build/logic
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
netlist=$build/vernier_logic_typ.v

sources="$*"

# Cells that the kit's stock flow keeps out
dont_use="-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2"

mkdir -p "$build"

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
# Power
# ==============================================================================
# Default activity: OpenSTA propagates its default input toggle rate.
sta -no_init -no_splash -exit /dev/stdin > "$build/power_typ.log" <<TCL
read_liberty $liberty
read_verilog $netlist
link_design vernier_logic
create_clock -name CLK -period 0.990099 [get_ports CLK]
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
set out [open $build/power_mw.txt w]
puts \$out [format "logic_power_mw = %.4f" [expr {\$total * 1e3}]]
close \$out
TCL

cat "$build/power_mw.txt"
