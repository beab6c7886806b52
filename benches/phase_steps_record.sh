#!/bin/sh
set -u
cd "$(dirname "$0")/.."

out=${1:-build/phase_steps}
corners=${CORNERS:-"tt ss_cold ff_hot"}
figures="ring_mhz width0_steps width1_steps width2_steps width3_steps width4_steps width5_steps width6_steps width7_steps widest_steps narrowest_steps alternation_steps complement_skew_steps resolution_steps"
status=0

# RUNS
# A corner whose folder already holds a post log is read again, not rerun, when KEEP is set.
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- design rtl benches signoff || commit="$commit with local changes"
for corner in $corners; do
    if [ -n "${KEEP:-}" ] && [ -f "$out/$corner/spec/phase_steps/$corner/post.log" ]; then
        continue
    fi
    /usr/bin/time -f "%U %S" -o "$out.$corner.time" \
        signoff sim signoff/reaq.toml phase_steps --corner "$corner" --out "$out/$corner" > "$out.$corner.log" 2>&1 || status=1
done

# TABLE
echo "phase_steps, schematic, commit $commit, widths in eighths of a ring cycle"
printf '%-22s' figure
for corner in $corners; do printf ' %10s' "$corner"; done
echo
for figure in $figures cpu_minutes; do
    printf '%-22s' "$figure"
    for corner in $corners; do
        if [ "$figure" = cpu_minutes ]; then
            value=$(awk '{ printf "%.1f", ($1 + $2) / 60 }' "$out.$corner.time" 2>/dev/null)
        else
            value=$(sed -n "s/^$figure = \([-+0-9.eE]*\)$/\1/p" "$out/$corner/spec/phase_steps/$corner/post.log" 2>/dev/null | tail -n 1)
        fi
        if [ -z "$value" ]; then
            echo "error: $corner gave no $figure" >&2
            value=-
            status=1
        fi
        printf ' %10s' "$value"
    done
    echo
done
exit $status
