#!/usr/bin/env bash
# ctrl place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

# Keep TMPDIR short, because yosys-abc hangs under a long one
export TMPDIR=/tmp

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# One core, so that the run's time is one core's time as for every other bench
cores=1

# Clear results of an earlier run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stages
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    log="$work/make_$stage.log"
    if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
            DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
            "$stage" > "$log" 2>&1; then
        tail -n 30 "$log"
        echo "flow: $stage failed, see $log"
        exit 1
    fi
done

# Read the figures
echo "flow: reading metrics"
python3 - "$work/logs/sky130hd/ctrl/base" <<'PYTHON'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])
figures = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws", float),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws", float),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors", int),
]
lines = []
for name, file, key, kind in figures:
    try:
        value = json.loads((logs / file).read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"flow: no {key} in {logs / file}: {error}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {key} in {file} is not a number: {value!r}")
    # OpenSTA reports 1e30 where no path is constrained
    if abs(value) >= 1e6 or (kind is int and value != int(value)):
        sys.exit(f"flow: {key} in {file} is out of range: {value!r}")
    lines.append(f"{name} = {kind(value)}")
print("\n".join(lines))
PYTHON
