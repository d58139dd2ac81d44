#!/usr/bin/env bash
# Sequencer testbench and reset test under Icarus Verilog, run from the project root
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
rtl=$root/rtl/th_sequencer.sv
model=$root/model/th_hold.sv
tests=$root/tests/sequencer

die() {
    echo "sequencer.sh: $*" >&2
    exit 1
}

for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null || die "$tool not found"
done
for file in "$rtl" "$model" "$tests/th_sequencer_tb.sv" "$tests/th_sequencer_reset_tb.sv"; do
    [[ -f $file ]] || die "missing $file"
done
mkdir -p "$work"

# run_bench NAME: compile and run one bench, leaving its log in the work folder
run_bench() {
    local name=$1
    rm -f "$work/$name.vvp" "$work/$name.log"
    iverilog -g2012 -Wall -s "$name" -o "$work/$name.vvp" "$rtl" "$model" "$tests/$name.sv" \
        >"$work/$name.compile.log" 2>&1 || die "$name does not compile (see $work/$name.compile.log)"
    timeout 300 vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1 || die "$name crashed or timed out (see $work/$name.log)"
}

# summary FILE PATTERN: the figure from the one summary line that matches
summary() {
    local lines
    lines=$(grep -E "$2" "$1" || true)
    [[ $(printf '%s\n' "$lines" | grep -c .) -eq 1 ]] || die "no single summary line in $1"
    printf '%s\n' "$lines" | sed -E "s/$2/\\1/"
}

run_bench th_sequencer_tb
run_bench th_sequencer_reset_tb

failures=$(summary "$work/th_sequencer_tb.log" \
    '^th_sequencer_tb summary: checks = [0-9]+ failures = ([0-9]+)$')
unknowns=$(summary "$work/th_sequencer_reset_tb.log" \
    '^th_sequencer_reset_tb summary: samples = [0-9]+ reset_unknowns = ([0-9]+)$')

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
