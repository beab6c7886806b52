#!/bin/sh
set -u
cd "$(dirname "$0")/.."

# CORNERS AND THEIR CONFIGURATIONS
runs="tt:signoff/reaq.toml ss_cold:signoff/reaq.toml ff_hot:signoff/reaq.toml ring_slow:benches/crossings.toml ring_fast:benches/crossings.toml"

simulate() {
    corner=${1%%:*}
    config=${1#*:}
    rm -rf "build/crossings/$corner"
    signoff sim "$config" vco_trim --corner "$corner" --out "build/crossings/$corner" > /dev/null 2>&1
}

# TWO RUNS AT A TIME
set -- $runs
while [ $# -gt 0 ]; do
    simulate "$1" &
    if [ $# -gt 1 ]; then
        simulate "$2" &
        shift
    fi
    shift
    wait
done

# TABLE
status=0
printf '%-10s %14s %5s %9s %17s %9s\n' corner f0_untrimmed code f0 fmax_default fmax
for run in $runs; do
    corner=${run%%:*}
    log=build/crossings/$corner/spec/vco_trim/$corner/run.log
    row=$corner
    for figure in f0_untrimmed_mhz trim_code f0_mhz fmax_default_mhz fmax_mhz; do
        value=$(sed -n "s/^$figure = \([-+0-9.eE]*\)\$/\1/p" "$log" 2>/dev/null | tail -n 1)
        if [ -z "$value" ]; then
            echo "error: $corner gave no $figure" >&2
            value=-
            status=1
        fi
        row="$row $value"
    done
    echo "$row" | awk '{ printf "%-10s %14s %5s %9s %17s %9s\n", $1, $2, $3, $4, $5, $6 }'

    # trimmed window and the counter's ceiling
    echo "$row" | awk '
        $4 != "-" && ($4 < 185 || $4 > 215) { print "error: " $1 " trims to " $4 " MHz" > "/dev/stderr"; bad = 1 }
        $5 != "-" && $5 >= 387 { print "error: " $1 " reaches " $5 " MHz at the default code" > "/dev/stderr"; bad = 1 }
        $6 != "-" && $6 >= 387 { print "error: " $1 " reaches " $6 " MHz" > "/dev/stderr"; bad = 1 }
        END { exit bad }' || status=1
done
exit $status
