#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh   shortest block benches at the range crossings
# ------------------------------------------------------------------------------
# Usage: scripts/crossings.sh [CORES]
#
# Each crossing runs the select core's taps bench, the hold core's stability,
# droop and headroom benches and the whole-circuit function bench once on the
# extracted cores. The string and tree bench and the headroom bench read
# device parameters by instance name, so they run on the schematic. The
# supply-step bench sets its own supplies, so it has no supply crossing.
# Every run keeps its own folder under build/crossings, and a run that fails
# makes the script fail after the others have finished. Every figure printed
# is then written to doc/crossings_figures.csv.
set -u
cd "$(dirname "$0")/.."

cores=${1:-4}
out=build/crossings
config=signoff/windowhold_dac.toml
sweep=sweeps/crossings.toml

# name, configuration, corner and settings
crossings=(
    "ss_85c_1v6        $config  slow_cold         --at temp=85 --at vdd=1.6"
    "ff_85c_1v6        $config  fast_hot          --at vdd=1.6"
    "ff_m40c_1v95      $config  fast_hot          --at temp=-40"
    "tt_passives_high  $sweep   tt_passives_high"
    "tt_passives_low   $sweep   tt_passives_low"
)

mkdir -p "$out"
status=0
for line in "${crossings[@]}"; do
    read -r name file corner settings <<<"$line"

    signoff sim "$file" taps stability droop function --corner "$corner" $settings \
        -j "$cores" --out "$out/$name" >"$out/$name.log" 2>&1 || { echo "$name: benches failed" >&2; status=1; }
    signoff sim "$file" string_tree headroom --schematic --corner "$corner" $settings \
        -j "$cores" --out "$out/${name}_schematic" >"$out/${name}_schematic.log" 2>&1 || { echo "$name: schematic benches failed" >&2; status=1; }

    echo "== $name"
    grep -h -v '^Not a sign-off' "$out/$name.log" "$out/${name}_schematic.log"
done

python3 scripts/crossings_record.py "$out" doc/crossings_figures.csv || status=1
exit $status
