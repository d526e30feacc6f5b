#!/usr/bin/env bash
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
BUILD="$ROOT/build/rtl"
KIT="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY="$KIT/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS="$KIT/verilog/sg13g2_stdcell.v"
PRIMITIVES="$KIT/verilog/sg13g2_udp.v"
NETLIST="$BUILD/ssece_ctrl_netlist.v"
VCD="$BUILD/logic_power.vcd"

# Yosys fails on a read-only or missing TMPDIR
export TMPDIR=/tmp

for tool in yosys iverilog vvp sta; do
  command -v "$tool" >/dev/null || { echo "logic_power: $tool not found" >&2; exit 1; }
done
[ -f "$LIBERTY" ] || { echo "logic_power: no Liberty file $LIBERTY" >&2; exit 1; }
for models in "$CELLS" "$PRIMITIVES"; do
  [ -f "$models" ] || { echo "logic_power: no cell models $models" >&2; exit 1; }
done
mkdir -p "$BUILD"
rm -f "$NETLIST" "$VCD"

# SYNTHESIS
yosys -q -l "$BUILD/logic_synth.log" -p "
  read_slang $ROOT/rtl/ssece_ctrl.sv
  synth -top ssece_ctrl -flatten
  dfflibmap -liberty $LIBERTY
  abc -liberty $LIBERTY
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  setundef -zero
  opt_clean -purge
  tee -o $BUILD/logic_cells.txt stat -liberty $LIBERTY
  write_verilog -noattr -noexpr $NETLIST
"
[ -s "$NETLIST" ] || { echo "logic_power: no netlist" >&2; exit 1; }
cells=$(awk '$NF == "cells" && $1 ~ /^[0-9]+$/ {print $1; exit}' "$BUILD/logic_cells.txt")
[ -n "$cells" ] || { echo "logic_power: no cell count" >&2; exit 1; }

# GATE-LEVEL ACTIVITY
# The cell models trip many "sorry" notes on their specify blocks, so they go to a log.
iverilog -g2012 -DFUNCTIONAL -DVCD_FILE="\"$VCD\"" -o "$BUILD/logic_power_tb.vvp" \
  "$PRIMITIVES" "$CELLS" "$NETLIST" "$ROOT/rtl/logic_power_tb.sv" > "$BUILD/logic_power_build.log" 2>&1 \
  || { cat "$BUILD/logic_power_build.log" >&2; exit 1; }
vvp -n "$BUILD/logic_power_tb.vvp" > "$BUILD/logic_power_sim.log"
grep -q "logic_power_tb done" "$BUILD/logic_power_sim.log" \
  || { echo "logic_power: activity run did not finish" >&2; exit 1; }
[ -s "$VCD" ] || { echo "logic_power: no VCD" >&2; exit 1; }

# POWER
sta -no_init -no_splash -exit > "$BUILD/logic_power_sta.log" 2>&1 <<EOF
read_liberty $LIBERTY
read_verilog $NETLIST
link_design ssece_ctrl
create_clock -name clk -period 32000 [get_ports clk]
read_vcd -scope logic_power_tb/dut $VCD
report_power -digits 6
EOF

# The Total row gives internal, switching, leakage and total power in W.
total=$(awk '$1 == "Total" && NF >= 5 {print $5; exit}' "$BUILD/logic_power_sta.log")
if ! [[ "$total" =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
  echo "logic_power: no total power in $BUILD/logic_power_sta.log" >&2
  exit 1
fi

echo "logic_cells = $cells"
awk -v watts="$total" 'BEGIN {printf "logic_nw = %.2f\n", watts * 1e9}'
