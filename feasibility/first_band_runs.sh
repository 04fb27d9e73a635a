#!/bin/bash
# Runs of the movable first band's feasibility record
set -euo pipefail
cd "$(dirname "$0")/.."

OUT=${OUT:-/tmp/feasibility_runs}
CORNERS=${CORNERS:-tt,ss_hot,ff_hot_low}
CONFIG=feasibility/first_band.toml
TWO_TAPS="--at tap_b0f0=0.9 --at tap_b1f0=0.1 --at tap_b0f1=0.9 --at tap_b1f1=0.1"

# Write an attempt's views and schematic
attempt() {
    local name=$1
    shift
    echo "first_band_runs: writing build/feasibility/$name"
    python3 feasibility/first_band_view.py --out "build/feasibility/$name" "$@"
}

# Run sp and nf in all four settings on one view, into OUT/LABEL_VIEW
settings() {
    local label=$1 name=$2 view=$3 coils=$4 taps=$5 benches=${6:-sp nf}
    local folder="$OUT/${label}_${view}"
    echo "first_band_runs: signoff sim $CONFIG $benches on $name, $view view, at $CORNERS"
    # shellcheck disable=SC2086
    signoff sim $CONFIG $benches --corner "$CORNERS" --samples 0 -j 2 \
        --at band=0,1 --at band_first=${BAND_FIRST:-0,1} $coils $taps \
        -D attempt="build/feasibility/$name" -D view="$view" --out "$folder"
}

coils() {
    echo "--at coil_l1=$1 --at coil_l2=$2 --at coil_k=$3 --at coil_lg=$4"
}

# Fit the coils on the core's admittance at the five corners, with FIT=1
# The four-tap fit sweeps C2's level with band low, because the band pin reaches C2 only
# through the bench's tap in these views.
fit() {
    local name=$1
    shift
    local all=tt,ss_hot,ss_cold,ff_cold,ff_hot_low
    echo "first_band_runs: fitting the coils on $name"
    signoff sim $CONFIG ports --corner $all --samples 0 -j 2 --at band=0,1 --at band_first=0,1 \
        $TWO_TAPS -D attempt="build/feasibility/$name" --out "$OUT/${name}_ports"
    python3 -m feasibility.first_band_fit fit --runs "$OUT/${name}_ports/spec/ports" "$@"
}

fit_four_taps() {
    local name=$1 levels=0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9
    shift
    local all=tt,ss_hot,ss_cold,ff_cold,ff_hot_low
    echo "first_band_runs: fitting the coils and four C2 taps on $name"
    signoff sim $CONFIG ports --corner $all --samples 0 -j 2 --at band=0 --at band_first=0 \
        --at tap_b0f0=$levels --at tap_b1f0=0.1 --at tap_b0f1=0.9 --at tap_b1f1=0.1 \
        -D attempt="build/feasibility/$name" --out "$OUT/${name}_taps_f0"
    signoff sim $CONFIG ports --corner $all --samples 0 -j 2 --at band=0 --at band_first=1 \
        --at tap_b0f1=$levels --at tap_b1f0=0.1 --at tap_b0f0=0.9 --at tap_b1f1=0.1 \
        -D attempt="build/feasibility/$name" --out "$OUT/${name}_taps_f1"
    python3 -m feasibility.first_band_fit fit --four-taps "$@" \
        --runs "$OUT/${name}_taps_f0/spec/ports,$OUT/${name}_taps_f1/spec/ports"
}

# Attempt 1: a1 with today's C2, coils refitted
attempt a1 --candidate a1
[ "${FIT:-0}" = 1 ] && fit a1
settings a1 a1 c "$(coils 6.292e-9 13.127e-9 0.5312 7.86e-9)" "$TWO_TAPS"

# Attempt 2: C2 of 11 fingers of 16/0.5, coils refitted
attempt a1_c2l05n11 --candidate a1 --c2-fingers 11 --c2-length 0.5
[ "${FIT:-0}" = 1 ] && fit a1_c2l05n11 --coils 6.29e-9,13.1e-9,0.53,7.86e-9
settings a1_c2l05n11 a1_c2l05n11 c "$(coils 6.057e-9 13.82e-9 0.5841 8.348e-9)" "$TWO_TAPS"

# Attempt 3: today's C2 with its tap following both pins
[ "${FIT:-0}" = 1 ] && fit_four_taps a1 --coils 6.29e-9,13.1e-9,0.53,7.86e-9
FOUR_TAPS="--at tap_b0f0=0.5 --at tap_b1f0=0.2 --at tap_b0f1=0.6 --at tap_b1f1=0.1"
settings a1_four_taps a1 c "$(coils 6.374e-9 13.307e-9 0.5128 7.763e-9)" "$FOUR_TAPS"

# Attempt 4: a1 widened to 18 fingers with a smaller MIM beside, today's C2 and taps
attempt a1_f18 --candidate a1 --first-fingers 18 --beside 24
[ "${FIT:-0}" = 1 ] && fit a1_f18 --coils 6.29e-9,13.1e-9,0.53,7.86e-9
settings a1_f18 a1_f18 c "$(coils 6.119e-9 13.84e-9 0.5582 7.621e-9)" "$TWO_TAPS"
settings a1_f18 a1_f18 rc "$(coils 6.119e-9 13.84e-9 0.5582 7.621e-9)" "$TWO_TAPS"

# NF budget lines on the rc view, band_first low, one element idealised at a time
attempt a1_f18_lossless --candidate a1 --first-fingers 18 --beside 24 --first-rfmode 0
attempt a1_f18_no_well --candidate a1 --first-fingers 18 --beside 24 --no-junction
attempt a1_f18_no_bias --candidate a1 --first-fingers 18 --beside 24 --return-ohm 0 --bias-ohm 1e6
for name in a1_f18_lossless a1_f18_no_well a1_f18_no_bias; do
    BAND_FIRST=0 settings "$name" "$name" rc "$(coils 6.119e-9 13.84e-9 0.5582 7.621e-9)" "$TWO_TAPS" nf
done

# Today's core with C1 fixed, rc view
echo "first_band_runs: signoff sim signoff/lna_core.toml nf at $CORNERS"
signoff sim signoff/lna_core.toml nf --corner "$CORNERS" --samples 0 -j 2 --at band=0,1 \
    --out "$OUT/today_rc"

# Today's core with C1 fixed, capacitance view
echo "first_band_runs: signoff sim signoff/homing_band.toml sp nf at $CORNERS"
signoff sim signoff/homing_band.toml sp nf --corner "$CORNERS" --samples 0 -j 2 --at band=0,1 \
    --out "$OUT/today_c"

# Solve each tank of the search on the capacitance view of attempt 4, then judge it at the five corners
# The base is one nf run a corner, whose decks first_band_search.py rewrites with the searched tank.
echo "first_band_runs: signoff sim $CONFIG nf for the search's base decks"
signoff sim $CONFIG nf --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --samples 0 -j 2 --at band=0 --at band_first=1 \
    $(coils 6.119e-9 13.84e-9 0.5582 7.621e-9) $TWO_TAPS -D attempt=build/feasibility/a1_f18 -D view=c \
    --out "$OUT/search_base"
search() {
    local name=$1
    shift
    echo "first_band_runs: first_band_search $name"
    python3 -m feasibility.first_band_search --base "$OUT/search_base/spec/nf" --out "$OUT/search_$name" "$@"
}

# Attempt 5: Lg kept at 10 nH, C1's varactor as 36 fingers of 16/0.5, today's C2
search a5
search a5_rails --start '{"first_high": 1.0}' --free l1,l2,k,beside,first_low

# Attempt 6: C2 as 9 fingers of 16/0.5 and a bank of 2 that is low only with both pins high
search a6 --second-fingers 9 --second-length 0.5 --bank-fingers 2 --bank-length 0.5

# Attempt 7: the first band split with 0.4 pF in the gate loop, present with band_first high
search a7 --first-fingers 24 --gate-loop-pf 0.4

# Attempt 8: C1's tap following both pins
search a8 --first-four --free l1,l2,k,beside,first_b0f0,first_b1f0,first_b0f1,first_b1f1

# Attempt 9: a bank on sec that is low with band_first high
search a9 --second-fingers 14 --bank-fingers 6 --bank-mode first_high --start '{"first_high": 1.0}' \
    --free l1,l2,k,beside,first_low

# Attempt 10: the varactor and its block as a shunt from p2 to vss, outside the plan
search a10 --first-place shunt_p2 --start '{"first_high": 1.0}' --free l1,l2,k,beside,first_low

# Attempt 5's tank at the rails, judged on the rc view
echo "first_band_runs: signoff sim $CONFIG nf for the rc view's base decks"
signoff sim $CONFIG nf --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low --samples 0 -j 2 --at band=0 --at band_first=1 \
    $(coils 6.119e-9 13.84e-9 0.5582 7.621e-9) $TWO_TAPS -D attempt=build/feasibility/a1_f18 -D view=rc \
    --out "$OUT/search_base_rc"
python3 -m feasibility.first_band_search --base "$OUT/search_base_rc/spec/nf" --out "$OUT/search_a5_rails_rc" --free "" \
    --start '{"l1": 6.42141, "l2": 10.49204, "k": 0.51761, "beside": 14.0707, "first_low": 0.00227, "first_high": 1.0}'

