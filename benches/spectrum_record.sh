#!/bin/sh
set -u
cd "$(dirname "$0")/.."

out=${1:-build/spectrum}
config=${2:-signoff/reaq.toml}
# parameters of the deck to set, such as "trim_bit1=0 trim_bit2=1" for trim code 5
at=${3:-}
corner=${4:-tt}
at_flags=""
for setting in $at; do
    at_flags="$at_flags --at $setting"
done
figures="sndr_db h2_dbc h3_dbc noise_0p6_1p25_dbfs noise_5_10_dbfs slips clipped_in_record min_advance max_advance vout_peak_mv"

# RUN
mkdir -p "$out"
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- design rtl benches signoff || commit="$commit with local changes"
/usr/bin/time -f "%U %S" -o "$out.time" \
    signoff sim "$config" modulator_spectrum --corner "$corner" $at_flags --out "$out" > "$out.log" 2>&1
status=$?

# RECORD
view=schematic
[ -f "$out/netlists/reaq_vco.spice" ] && view="extracted VCO core"
echo "modulator_spectrum, $view, corner $corner, commit $commit, config $config${at:+, $at}"
echo "-3 dBFS at 341.8 kHz, 2048 cycles after 32, Hann window, 1.25 MHz band"
for figure in $figures; do
    value=$(sed -n "s/^$figure = \([-+0-9.eE]*\)$/\1/p" "$out"/spec/modulator_spectrum/"$corner"*/post.log 2>/dev/null | tail -n 1)
    if [ -z "$value" ]; then
        echo "error: no $figure" >&2
        value=-
        status=1
    fi
    printf '%-22s %s\n' "$figure" "$value"
done
printf '%-22s %s\n' cpu_minutes "$(awk '{ printf "%.1f", ($1 + $2) / 60 }' "$out.time")"
echo "model, same tone and record:"
python3 -c "
import sys
sys.path.insert(0, 'benches')
import spectrum_readout
for name, value in spectrum_readout.model_figures(7).items():
    print(f'  {name:20s} {value:.2f}')
"
exit $status
