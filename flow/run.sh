#!/usr/bin/env bash
#---------------------------------------------------------------------------
# run.sh  march self-test through the stock ORFS flow
#---------------------------------------------------------------------------
set -euo pipefail

root="$(pwd)"
config="$root/flow/config.mk"

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold ORFS"; exit 1; }
[ -n "${SIGNOFF_DIR:-}" ] || { echo "run through signoff: SIGNOFF_DIR is not set"; exit 1; }

#--- flow ------------------------------------------------------------------------
# signoff gives every run an empty folder, so no stage is reused from an old RTL.
work="$SIGNOFF_DIR/flow"
mkdir -p "$work"
( cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" ) \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow failed, log in $work/flow.log"; exit 1; }

#--- figures ---------------------------------------------------------------------
# Slacks come from the final report's metrics, which OpenSTA takes as the
# worst over both loaded corners. The text reports must agree with them.
python3 - "$work/logs/ihp-sg13g2/march_bist/base" "$work/reports/ihp-sg13g2/march_bist/base" <<'PY'
import json
import re
import sys
from pathlib import Path

logs, reports = Path(sys.argv[1]), Path(sys.argv[2])


def read(path):
    if not path.is_file():
        sys.exit(f"missing report {path}")
    return path.read_text()


def metric(path, key):
    value = json.loads(read(path)).get(key)
    if not isinstance(value, (int, float)):
        sys.exit(f"no {key} in {path}")
    return value


def last_match(path, pattern):
    found = re.findall(pattern, read(path), re.M)
    if not found:
        sys.exit(f"no match for '{pattern}' in {path}")
    return float(found[-1])


setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

reported_setup = last_match(reports / "6_finish.rpt", r"^worst slack max (\S+)$")
arrival = last_match(logs / "6_report.log", r"^latest output arrival (\S+)$")
reported_drc = last_match(logs / "5_2_route.log", r"Number of violations = (\d+)\.")
listed_drc = read(reports / "5_route_drc.rpt").count("violation type")

if abs(reported_setup - setup) > 0.006:
    sys.exit(f"setup slack {setup} in the metrics, {reported_setup} in 6_finish.rpt")
if not drc == reported_drc == listed_drc:
    sys.exit(f"route violations {drc} in the metrics, {reported_drc} in the log, {listed_drc} listed")

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {drc}")
print(f"output_arrival_ns = {arrival:.3f}")
PY
