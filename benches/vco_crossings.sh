#!/bin/sh
set -u
cd "$(dirname "$0")/.."

status=0
for corner in ring_slow ring_fast; do
    log=build/signoff/crossings.sim.vco_trim/spec/vco_trim/$corner/run.log
    rm -f "$log"
    signoff sim benches/crossings.toml vco_trim --corner "$corner" > /dev/null 2>&1

    for figure in f0_untrimmed_mhz trim_code f0_mhz fmax_mhz power_mw; do
        value=$(sed -n "s/^$figure = \([-+0-9.eE]*\)\$/\1/p" "$log" 2>/dev/null | tail -n 1)
        if [ -z "$value" ]; then
            echo "error: $corner gave no $figure" >&2
            status=1
            continue
        fi
        echo "$corner.$figure = $value"
    done

    # trimmed frequency window and the counter's ceiling
    awk -v corner="$corner" '
        /^f0_mhz = / { if ($3 < 185 || $3 > 215) { print "error: " corner " trims to " $3 " MHz" > "/dev/stderr"; bad = 1 } }
        /^fmax_mhz = / { if ($3 >= 387) { print "error: " corner " reaches " $3 " MHz" > "/dev/stderr"; bad = 1 } }
        END { exit bad }' "$log" || status=1
done
exit $status
