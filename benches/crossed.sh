#!/usr/bin/env bash
# Each block's shortest bench once at the crossings in benches/crossings.toml, outside CI (make crossed)
set -uo pipefail

out=build/crossed
jobs=${JOBS:-4}
mkdir -p "$out"
corners=$(sed -nE 's/^name = "(.*)"$/\1/p' benches/crossings.toml | paste -sd,)
[[ -n $corners ]] || { echo "crossed.sh: no corners in benches/crossings.toml" >&2; exit 1; }

# run NAME CONFIG BENCH... [OPTIONS]: the configuration with the crossings added, its output in
# $out/NAME. A missed row is a result here, so every run goes ahead and the worst status is kept.
status=0
run() {
    local name=$1 config=$2
    shift 2
    printf 'include = ["%s", "benches/crossings.toml"]\n' "$config" >"$out/$name.toml"
    signoff sim "$out/$name.toml" "$@" --corner "$corners" --samples 0 -j "$jobs" --out "$out/$name" \
        | tee "$out/$name.log"
    local code=${PIPESTATUS[0]}
    echo "crossed.sh: $name exited $code"
    ((code > status)) && status=$code
}

# The step bench stands for th_drivers, which has no bench of its own, at the fast rate, where the
# off time is shortest.
run blocks signoff/trackhold.toml startup loop
run whole signoff/trackhold.toml step --at slow=0
run th_ota signoff/th_ota.toml loop
run th_cmfb signoff/th_cmfb.toml cmfb
run th_caps signoff/th_caps.toml caps
run th_switches signoff/th_switches.toml switches_ron
run th_bootswitch signoff/th_bootswitch.toml ron
exit $status
