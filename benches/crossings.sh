#!/usr/bin/env bash
set -uo pipefail

out=${CROSSINGS_OUT:-build/crossings}
cores=${CORES:-2}
benches=${BENCHES:-ota ctia_loop buffer_loop buffer_dc startup droop readout testmode overload overrange}

mkdir -p "$out"
cat signoff/channel.toml benches/crossings.toml > "$out/crossings.toml"

# name, corner, settings
crossings=(
    "ss_cold_1v62 slow"
    "ss_cold_1v98 slow --at vdd=1.98"
    "ff_hot_1v62 fast --at vdd=1.62"
    "ss_hot_1v62 slow --at temp=95"
    "sf sf"
    "fs fs"
    "sf_hot_1v62 sf --at vdd=1.62 --at temp=95"
    "fs_hot_1v62 fs --at vdd=1.62 --at temp=95"
    "sf_cold_1v62 sf --at vdd=1.62 --at temp=-40"
    "fs_cold_1v62 fs --at vdd=1.62 --at temp=-40"
    "ss_low_rc ss_low_rc"
    "ff_high_rc ff_high_rc"
)

for crossing in "${crossings[@]}"; do
    read -r name corner settings <<< "$crossing"
    # a missed row makes signoff sim exit non-zero, and the figures are read below all the same
    # shellcheck disable=SC2086
    signoff sim "$out/crossings.toml" $benches --corner "$corner" $settings --samples 0 -j "$cores" \
        --out "$out/$name" > "$out/$name.log" 2>&1
    for bench in $benches; do
        if figures=$(grep -E "^$bench [a-z_]+[^:]*: [a-z]" "$out/$name.log"); then
            echo "$name $figures"
        else
            echo "$name $bench: no figures"
        fi
    done
    # the drivers' inner nets exist only on the schematic
    # shellcheck disable=SC2086
    signoff sim "$out/crossings.toml" switch_timing --corner "$corner" $settings --schematic --samples 0 \
        --out "$out/$name.timing" > "$out/$name.timing.log" 2>&1
    if figures=$(grep -E "^switch_timing [a-z_]+[^:]*: [a-z]" "$out/$name.timing.log"); then
        echo "$name $figures (schematic)"
    else
        echo "$name switch_timing: no figures"
    fi
done | tee "$out/figures.txt"
grep -h "^row .*missed" "$out"/*.log | sort | tee "$out/missed.txt"

# a bench that printed nothing is a failed run, never a pass
! grep -q "no figures" "$out/figures.txt"
