#!/usr/bin/env bash
set -euo pipefail

# Icarus 13 and the newer Verilator live in /usr/local/bin, ahead of the
# distribution copies in /usr/bin.
export PATH="/usr/local/bin:$PATH"

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"
out=build/logic
mkdir -p "$out"

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp verilator; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done

# RESET TEST
iverilog -g2012 -o "$out/reset_tb.vvp" tests/rtl/reset_tb.sv rtl/detector_ctrl.sv \
  > "$out/reset_build.log" 2>&1 || { cat "$out/reset_build.log" >&2; fail "reset test did not build"; }
timeout 300 vvp -n "$out/reset_tb.vvp" > "$out/reset.log" 2>&1 \
  || { cat "$out/reset.log" >&2; fail "reset test did not run to the end"; }

# SELF-CHECKING BENCH
verilator --binary --timing -j 2 -Mdir "$out/ctrl_obj" --top-module ctrl_tb -o ctrl_tb \
  tests/rtl/ctrl_tb.sv rtl/detector_ctrl.sv \
  > "$out/ctrl_build.log" 2>&1 || { tail -n 40 "$out/ctrl_build.log" >&2; fail "bench did not build"; }
timeout 300 "$out/ctrl_obj/ctrl_tb" > "$out/ctrl.log" 2>&1 \
  || { cat "$out/ctrl.log" >&2; fail "bench did not run to the end"; }

# FIGURES
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/ctrl.log")
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/ctrl.log")
[ "$(printf '%s\n' "$unknown" | grep -c .)" = 1 ] || fail "no unknown_outputs line in $out/reset.log"
[ "$(printf '%s\n' "$failures" | grep -c .)" = 1 ] || fail "no failures line in $out/ctrl.log"
[ "$(printf '%s\n' "$checks" | grep -c .)" = 1 ] && [ "$checks" -gt 0 ] || fail "bench ran no checks"

grep '^FAIL ' "$out/ctrl.log" || true
echo "checks = $checks"
echo "failures = $failures"
echo "unknown_outputs = $unknown"
