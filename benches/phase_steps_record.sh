#!/bin/sh
set -u
cd "$(dirname "$0")/.."

out=${1:-build/phase_steps}
corners="tt ss_cold ff_hot"
figures="ring_mhz width0_steps width1_steps width2_steps width3_steps width4_steps width5_steps width6_steps width7_steps widest_steps narrowest_steps alternation_steps complement_skew_steps resolution_steps"

# RUN
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- design rtl benches signoff || commit="$commit with local changes"
/usr/bin/time -f "%U %S" -o "$out.time" \
    signoff sim signoff/reaq.toml phase_steps --corner tt,ss_cold,ff_hot -j 1 --out "$out" > "$out.log" 2>&1
status=$?

# TABLE
echo "phase_steps, schematic, commit $commit, widths in eighths of a ring cycle"
printf '%-22s' figure
for corner in $corners; do printf ' %10s' "$corner"; done
echo
for figure in $figures; do
    printf '%-22s' "$figure"
    for corner in $corners; do
        value=$(sed -n "s/^$figure = \([-+0-9.eE]*\)$/\1/p" "$out/spec/phase_steps/$corner/post.log" 2>/dev/null | tail -n 1)
        if [ -z "$value" ]; then
            echo "error: $corner gave no $figure" >&2
            value=-
            status=1
        fi
        printf ' %10.4f' "$value" 2>/dev/null || printf ' %10s' "$value"
    done
    echo
done
printf 'cpu_minutes %s\n' "$(awk '{ printf "%.1f", ($1 + $2) / 60 }' "$out.time")"
exit $status
