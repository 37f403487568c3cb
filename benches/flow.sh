#!/usr/bin/env bash
set -euo pipefail

# ORFS takes openroad, yosys and klayout from its tools/install folder,
# which links to /usr/local here. The PATH covers sta and the helpers.
export PATH="/usr/local/bin:$PATH"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export NUM_CORES=2

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"
out="$root/build/flow"

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
kit_libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rules="$PDK_ROOT/sky130A/libs.tech/openlane"
for file in "$kit_libs/sky130_fd_sc_hd__ss_100C_1v60.lib" "$kit_libs/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
            "$rules/rules.openrcx.sky130A.max.calibre" "$rules/rules.openrcx.sky130A.min.calibre"; do
  [ -f "$file" ] || fail "missing $file"
done

rm -rf "$out"
mkdir -p "$out/timing"

# FLOW
# make runs inside build/flow, because some steps drop files in their
# working folder.
results="$out/results/sky130hd/detector_ctrl/base"
reports="$out/reports/sky130hd/detector_ctrl/base"
logs="$out/logs/sky130hd/detector_ctrl/base"

(cd "$out" && timeout 1500 make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" FLOW_VARIANT=base \
    NUM_CORES="$NUM_CORES" finish) > "$out/flow.log" 2>&1 \
  || { tail -n 40 "$out/flow.log" >&2; fail "the flow stopped, see build/flow/flow.log"; }

for file in "$results/6_final.odb" "$results/6_final.gds" "$results/1_2_yosys.v" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing ${file#"$root"/}"
done
# A clean route leaves an empty report.
[ -f "$reports/5_route_drc.rpt" ] || fail "missing ${reports#"$root"/}/5_route_drc.rpt"

# ROUTE VIOLATIONS
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in ${logs#"$root"/}/5_2_route.log"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$listed" = "$violations" ] || fail "5_route_drc.rpt lists $listed violations, the log says $violations"

# SIGN-OFF CORNERS
# One openroad session for each corner, so that nothing of one corner's
# libraries or parasitics reaches the other.
slacks="$out/timing/slacks.txt"
: > "$slacks"
for corner in slow fast; do
  case $corner in
    slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib; rc=max ;;
    fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=min ;;
  esac
  TIMING_CORNER=$corner TIMING_DIR="$out/timing" FINAL_ODB="$results/6_final.odb" \
  TIMING_LIB="$kit_libs/$lib" TIMING_RULES="$rules/rules.openrcx.sky130A.$rc.calibre" \
  CONTROLLER_SDC="$root/flow/constraint.sdc" \
    timeout 600 openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" \
    > "$out/timing/$corner.log" 2>&1 \
    || { tail -n 20 "$out/timing/$corner.log" >&2; fail "timing at the $corner corner did not finish"; }
  grep '^slack ' "$out/timing/$corner.log" >> "$slacks" || true
  found=$(grep -c "^slack $corner " "$slacks" || true)
  [ "$found" = 4 ] || fail "$found of 4 slacks read at the $corner corner"
done

worst=$(awk '$4 ~ /^-?[0-9]+(\.[0-9]+)?$/ { if (n == 0 || $4 < w) w = $4; n++ } END { if (n == 8) printf "%.3f", w }' "$slacks")
[ -n "$worst" ] || fail "slacks in build/flow/timing/slacks.txt could not be read"

# FIGURES
cat "$slacks"
echo "worst_slack_ns = $worst"
echo "route_violations = $violations"
