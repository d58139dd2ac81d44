#!/usr/bin/env bash
# th_sequencer through the stock ORFS flow on ihp-sg13g2: bash flow/flow.sh [WORK]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
drc_deck=$platform/drc/sg13g2_minimal.lydrc

die() {
    echo "flow/flow.sh: $*" >&2
    exit 1
}

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || die "$tool not found"
done
for file in "$flow_home/Makefile" "$drc_deck" "$root/rtl/th_sequencer.sv"; do
    [[ -f $file ]] || die "missing $file"
done

# A stale result must never be reported, so each run starts from an empty work folder.
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
rm -rf logs objects reports results drc sta flow.log

# synthesis to the final report
orfs=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)
"${orfs[@]}" finish >flow.log 2>&1 || die "ORFS stopped (see $work/flow.log)"
results=$work/results/ihp-sg13g2/th_sequencer/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || die "ORFS left no $file"
done

# The deck of ORFS's own `make drc`, run without its density rules. Those judge the density of
# Activ, GatPoly and each metal over the whole chip or 800 um tiles, after fill, which a 100 um
# block without fill cannot meet on its own.
mkdir drc
klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc/th_sequencer.lyrdb" \
    -rd densityRules=false -rd threads=1 -r "$drc_deck" >drc/drc.log 2>&1 \
    || die "KLayout DRC stopped (see $work/drc/drc.log)"

# one corner a session
mkdir sta
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    name=${corner%%_*}
    FLOW_RESULTS=$results FLOW_LIBERTY=$platform/lib/sg13g2_stdcell_$corner.lib \
    FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$work/sta/$name.txt \
        openroad -no_init -no_splash -exit -threads 2 "$root/flow/report.tcl" >"sta/$name.log" 2>&1 \
        || die "timing at $name stopped (see $work/sta/$name.log)"
done
