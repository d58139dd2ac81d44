#!/usr/bin/env bash
# Each block's shortest bench once at the crossings in benches/crossings.toml, outside CI (make crossed)
set -euo pipefail

out=build/crossed
jobs=${JOBS:-4}
mkdir -p "$out"
corners=$(sed -nE 's/^name = "(.*)"$/\1/p' benches/crossings.toml | paste -sd,)
[[ -n $corners ]] || { echo "crossed.sh: no corners in benches/crossings.toml" >&2; exit 1; }

# run CONFIG BENCH... [OPTIONS]: the configuration with the crossings added, its table in $out/NAME
run() {
    local config=$1 name
    shift
    name=$(basename "$config" .toml)
    printf 'include = ["%s", "benches/crossings.toml"]\n' "$config" >"$out/$name.toml"
    signoff sim "$out/$name.toml" "$@" --corner "$corners" --samples 0 -j "$jobs" --out "$out/$name" \
        | tee "$out/$name.log"
}

# The step bench stands for the blocks that have no bench of their own (th_bootswitch,
# th_switches, th_drivers), at the fast rate, where the off time is shortest. Each run has its
# own output folder.
run signoff/trackhold.toml startup loop
mv "$out/trackhold.log" "$out/blocks.log"
rm -rf "$out/blocks" && mv "$out/trackhold" "$out/blocks"
run signoff/trackhold.toml step --at slow=0
run signoff/th_ota.toml loop
run signoff/th_cmfb.toml cmfb
run signoff/th_caps.toml caps
