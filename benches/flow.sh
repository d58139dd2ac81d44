#!/usr/bin/env bash
# Sequencer through the OpenROAD flow and its figures, run from the project root
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

die() {
    echo "benches/flow.sh: $*" >&2
    exit 1
}

for file in flow/flow.sh flow/config.mk flow/constraint.sdc flow/report.tcl benches/flow_figures.py; do
    [[ -f $file ]] || die "missing $file"
done

bash flow/flow.sh "$work"
python3 benches/flow_figures.py "$work"
