#!/usr/bin/env bash
# ----------------------------------------------------------------------------
#  run.sh   logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cd "$root"

iverilog -g2012 -o "$work/bench.vvp" rtl/pips_ctrl.sv benches/logic/tb_pips_ctrl.sv
iverilog -g2012 -o "$work/reset.vvp" rtl/pips_ctrl.sv benches/logic/tb_pips_ctrl_reset.sv

vvp -n "$work/bench.vvp" > "$work/bench.log"
vvp -n "$work/reset.vvp" > "$work/reset.log"

# A log without its figure line is a failed run, never a pass.
failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$work/bench.log")
unknowns=$(sed -n 's/^reset_unknowns = \([0-9]\+\)$/\1/p' "$work/reset.log")
if [ -z "$failures" ] || [ -z "$unknowns" ]; then
    cat "$work/bench.log" "$work/reset.log" >&2
    echo "logic bench: no figure in the logs" >&2
    exit 1
fi

grep '^FAIL' "$work/bench.log" || true
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
