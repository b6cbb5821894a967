#!/usr/bin/env bash
# ----------------------------------------------------------------------------
#  run.sh   pips_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
mkdir -p "$work"

: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# KLayout's deck asks for four threads; the run-time copy uses one.
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc.lydrc"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      PIPS_ROOT="$root" NUM_CORES=2 KLAYOUT_DRC_FILE="$work/drc.lydrc")

# ============================================================================
#  Flow, then KLayout DRC of the final GDS
# ============================================================================
# Every run starts clean, so no stage is taken from an earlier one.

rm -rf "$work"/{logs,objects,reports,results}
"${orfs[@]}" finish > "$work/make.log" 2>&1 || { tail -30 "$work/make.log" >&2; echo "flow: ORFS failed" >&2; exit 1; }
"${orfs[@]}" drc >> "$work/make.log" 2>&1 || { tail -30 "$work/make.log" >&2; echo "flow: KLayout DRC failed" >&2; exit 1; }

base=sky130hd/pips_ctrl/base
results=$work/results/$base
reports=$work/reports/$base
logs=$work/logs/$base

# ============================================================================
#  Slack at each corner
# ============================================================================

# The flow's own Liberty files of each corner
for corner in SLOW FAST; do
    lib=$("${orfs[@]}" -s print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: //p")
    [ -f "$lib" ] || { echo "flow: no Liberty file for the corner $corner" >&2; exit 1; }
    declare "${corner,,}_lib=$lib"
done

cat > "$work/slack.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    puts [format "slack %s setup %.4f" \$corner [sta::worst_slack -max -corner \$corner]]
    puts [format "slack %s hold %.4f" \$corner [sta::worst_slack -min -corner \$corner]]
}
exit
EOF
openroad -no_init -no_splash -threads 2 -exit "$work/slack.tcl" > "$work/slack.log" 2>&1 \
    || { cat "$work/slack.log" >&2; echo "flow: slack report failed" >&2; exit 1; }

# ============================================================================
#  Figures
# ============================================================================
# A report that is missing or holds no figure fails the run.

python3 - "$reports" "$logs" "$work/slack.log" <<'EOF'
import json, re, sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

reports, logs, slack_log = map(Path, sys.argv[1:])


def fail(message):
    sys.exit(f"flow: {message}")


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {path}: {error}")
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path} is {value!r}")
    return value


route = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")

try:
    database = ElementTree.parse(reports / "6_drc.lyrdb").getroot()
except (OSError, ElementTree.ParseError) as error:
    fail(f"KLayout left no readable DRC report: {error}")
if database.findtext("top-cell") != "pips_ctrl" or not database.findall("categories/category"):
    fail("the KLayout DRC report holds no rules run on pips_ctrl")
drc = len(database.findall("items/item"))

slack = {}
for line in slack_log.read_text().splitlines():
    if match := re.fullmatch(r"slack (slow|fast) (setup|hold) (-?\d+\.\d+)", line.strip()):
        slack[match[1], match[2]] = float(match[3])
if len(slack) != 4:
    fail(f"{slack_log} gives {len(slack)} of the 4 slacks")

# OpenSTA gives a huge slack where no path is timed
if untimed := [key for key, value in slack.items() if abs(value) > 1000]:
    fail(f"no path is timed for {untimed}")

for (corner, check), value in sorted(slack.items()):
    print(f"{check}_slack_{corner}_ns = {value:.4f}")
print(f"route_drc = {route}")
print(f"antenna_nets = {antenna}")
print(f"klayout_drc = {drc}")
print(f"violations = {route + antenna + drc}")
print(f"setup_slack_ns = {min(slack['slow', 'setup'], slack['fast', 'setup']):.4f}")
print(f"hold_slack_ns = {min(slack['slow', 'hold'], slack['fast', 'hold']):.4f}")
EOF
