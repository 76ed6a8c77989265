#!/usr/bin/env bash
# -----------------------------------------------------------------------------------------------
# run.sh  Calibration logic through the stock OpenROAD flow, sky130hd
# -----------------------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
rm -rf "$work"
mkdir -p "$work"

# Synthesis to the final report
# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# Figures from the flow's own reports
python3 - "$work/logs/sky130hd/cal_sar/base" "$work/reports/sky130hd/cal_sar/base" \
  "$work/results/sky130hd/cal_sar/base" <<'PYTHON'
import json
import math
import re
import sys
from pathlib import Path

logs, reports, results = (Path(p) for p in sys.argv[1:4])


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        return path.read_text()
    except OSError as err:
        fail(f"cannot read {path}: {err}")


def metrics(name):
    try:
        return json.loads(read(logs / name))
    except ValueError as err:
        fail(f"{logs / name} is not JSON: {err}")


def number(data, key, name):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{name} holds no {key}")
    return value


route = metrics("5_2_route.json")
finish = metrics("6_report.json")
violations = number(route, "detailedroute__route__drc_errors", "5_2_route.json")
setup = number(finish, "finish__timing__setup__ws", "6_report.json")
hold = number(finish, "finish__timing__hold__ws", "6_report.json")

# Cells: all classes but fillers and taps
prefix = "finish__design__instance__count__class:"
classes = {k[len(prefix):]: number(finish, k, "6_report.json")
           for k in finish if k.startswith(prefix)}
if not classes:
    fail("6_report.json holds no cell classes")
cells = sum(n for c, n in classes.items() if c not in ("fill_cell", "tap_cell", "endcap_cell"))
if not classes.get("clock_gate_cell"):
    fail("6_report.json counts no clock-gate cell")
final = read(results / "6_final.v")
for cell in ("sky130_fd_sc_hd__dlclkp_", "sky130_fd_sc_hd__dlrtp_"):
    if cell not in final:
        fail(f"no {cell[:-1]} in 6_final.v")

# Yosys may print the area as 1.43E+03
synth_stat = read(reports / "synth_stat.txt")
stat = re.search(r"^\s*(\d+)\s+[\d.]+(?:E[+-]?\d+)?\s+cells\s*$", synth_stat, re.M)
if not stat:
    fail("synth_stat.txt holds no cell count")

# Derate: the smallest of the early and late factors that the final timing was loaded with
early, late = [], []
for line in read(results / "6_final.sdc").splitlines():
    words = line.split()
    if words[:1] != ["set_timing_derate"]:
        continue
    try:
        factor = float(words[-1])
    except ValueError:
        fail(f"6_final.sdc: derate unread: {line}")
    if "-early" in words:
        early.append(1 - factor)
    if "-late" in words:
        late.append(factor - 1)
if not early or not late:
    fail("6_final.sdc holds no early and late derate")

print(f"route_violations = {violations}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"derate_pct = {100 * min(early + late):.2f}")
print(f"std_cells = {cells}")
print(f"synth_cells = {stat.group(1)}")
PYTHON
