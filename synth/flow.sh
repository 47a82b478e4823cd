#!/usr/bin/env bash
# synth/flow.sh, run from the project root (make flow)
set -euo pipefail

out=build/flow
work=$out/orfs
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
cell_models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
start=$(date +%s.%N)

rm -rf "$work"
rm -f "$out"/*.rpt "$out"/*.log "$out"/*.txt "$out"/*.vcd "$out"/*.lib "$out"/*.v "$out"/*.spef "$out"/*.vvp
mkdir -p "$work"

# stock flow, in a work folder of its own so that nothing is written under FLOW_HOME
make -C "$work" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME=. NUM_CORES=2 \
  DESIGN_CONFIG="$PWD/synth/flow_config.mk" finish > "$out/orfs.log" 2>&1 \
  || { tail -40 "$out/orfs.log"; echo "flow failed, see $out/orfs.log"; exit 1; }

results=$work/results/ihp-sg13g2/sar_ctrl/base
reports=$work/reports/ihp-sg13g2/sar_ctrl/base
cp "$results/6_final.v" "$out/sar_ctrl_routed.v"
cp "$results/6_final.spef" "$out/sar_ctrl_routed.spef"

# routing and antenna checks of the final database
ODB=$results/6_final.odb DRC_REPORT=$reports/5_route_drc.rpt ANTENNA_REPORT=$out/antenna.rpt \
  OUT=$out/checks.rpt openroad -no_init -exit synth/flow_checks.tcl > "$out/checks.log" 2>&1

# timing, one corner at a time
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  LIBERTY=$kit_lib/sg13g2_stdcell_$corner.lib NETLIST=$out/sar_ctrl_routed.v \
    SPEF=$out/sar_ctrl_routed.spef SDC=synth/sar_ctrl.sdc \
    sta -no_init -exit synth/flow_timing.tcl > "$out/timing_${corner%%_*}.rpt" 2>&1
done

# switching activity of the routed netlist, converting at 250 MHz
iverilog -g2012 -o "$out/activity.vvp" -s flow_activity synth/flow_activity.sv "$out/sar_ctrl_routed.v" \
  -l "$cell_models/sg13g2_udp.v" -l "$cell_models/sg13g2_stdcell.v" 2> "$out/iverilog_activity.log" \
  || { cat "$out/iverilog_activity.log"; exit 1; }
vvp -n "$out/activity.vvp" > "$out/activity.log"

# power at tt, with the kit's Liberty mended for OpenSTA and as it is
python3 synth/power_liberty.py "$kit_lib/sg13g2_stdcell_typ_1p20V_25C.lib" "$out/sg13g2_stdcell_typ_1p20V_25C_power.lib"
for liberty in "$out/sg13g2_stdcell_typ_1p20V_25C_power.lib:power_tt.rpt" "$kit_lib/sg13g2_stdcell_typ_1p20V_25C.lib:power_tt_kit_liberty.rpt"; do
  LIBERTY=${liberty%%:*} NETLIST=$out/sar_ctrl_routed.v SPEF=$out/sar_ctrl_routed.spef \
    SDC=synth/sar_ctrl.sdc VCD=$out/activity.vcd \
    sta -no_init -exit synth/flow_power.tcl > "$out/${liberty##*:}" 2>&1
done

if grep -l "^Error" "$out"/timing_*.rpt "$out"/power_*.rpt; then exit 1; fi

times > "$out/times.txt"
cpu=$(awk 'NR == 2 { split($1, u, "[ms]"); split($2, s, "[ms]"); print u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$out/times.txt")
wall=$(awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { print end - start }')
printf "wall_s %.1f\ncpu_s %.1f\n" "$wall" "$cpu" > "$out/flow_time.txt"
cat "$out/checks.rpt" "$out/flow_time.txt"
