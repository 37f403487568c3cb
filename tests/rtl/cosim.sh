#!/usr/bin/env bash
set -euo pipefail

export PATH="/usr/local/bin:$PATH"

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"
out=build/logic
mkdir -p "$out"

fail() {
  echo "cosim: $*" >&2
  exit 1
}

[ -f build/rtl/detector_ctrl.vvp ] || fail "build/rtl/detector_ctrl.vvp missing"
command -v ngspice >/dev/null || fail "ngspice not found"

# The deck names the vvp file relative to the project root.
timeout 300 ngspice -b tests/rtl/cosim.cir > "$out/cosim.log" 2>&1 \
  || { tail -n 40 "$out/cosim.log" >&2; fail "ngspice did not run to the end"; }

value() {
  local found
  found=$(sed -n "s/^$1 *= *\([-+0-9.e]*\).*/\1/p" "$out/cosim.log")
  [ "$(printf '%s\n' "$found" | grep -c .)" = 1 ] || fail "no $1 in $out/cosim.log"
  printf '%.0f\n' "$found"
}

status=0
for pair in cal_ready=1 cal_pass=1 cal_alarm=0 cal_pf1=32 det_ready=1 det_pass=1 det_alarm=0 det_pf1=32; do
  name=${pair%=*}
  want=${pair#*=}
  got=$(value "$name")
  echo "$name = $got"
  [ "$got" = "$want" ] || { echo "cosim: $name is $got, expected $want" >&2; status=1; }
done
exit $status
