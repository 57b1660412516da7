#!/usr/bin/env bash
# ==============================================================================
# crossings.sh : block benches at the corner crossings, into a document
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

config=records/crossings.toml
out=build/crossings
document=doc/crossings.md
layout=build/layout/rdc_cdac.gds
crossings=(tt ss_rc_low_cold ff_rc_high_hot ff_hot_low_supply tt_rc_low tt_rc_high
           fs_rc_high_cold fs_rc_high_hot fs_rc_low_cold fs_rc_low_hot
           sf_rc_high_cold sf_rc_high_hot sf_rc_low_cold sf_rc_low_hot)

# REF settles slowest hot with high passives, so cdac joins the latch's
# benches at those two mixed crossings.
benches_at() {
    case "$1" in
        fs_rc_high_hot | sf_rc_high_hot) echo "comparator decision cdac" ;;
        fs_* | sf_*)                     echo "comparator decision" ;;
        *)                               echo "mirror comparator decision cdac noise" ;;
    esac
}

if [ ! -s "$layout" ]; then
    echo "crossings.sh: $layout is missing, build it with make layout" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

rm -rf "$out" && mkdir -p "$out"
status=0
for crossing in "${crossings[@]}"; do
    read -r -a benches <<< "$(benches_at "$crossing")"
    signoff sim "$config" "${benches[@]}" --samples 0 -j 2 --corner "$crossing" \
        --out "$out/$crossing" > "$out/$crossing.log" 2>&1 || status=1
done

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

missed=()
for crossing in "${crossings[@]}"; do
    table="$out/$crossing/spec/table.md"
    if [ ! -s "$table" ]; then
        missed+=("| $crossing | every row | no table, see $out/$crossing.log |")
        status=1
        continue
    fi
    while IFS= read -r line; do
        missed+=("$line")
        status=1
    done < <(awk -F'|' -v crossing="$crossing" '
        function trim(text) { gsub(/^ +| +$/, "", text); return text }
        NR > 2 && trim($9) !~ /^met / {
            printf "| %s | %s | %s %s against %s, %s |\n", crossing, trim($2), trim($4),
                trim($5), trim($3), trim($9)
        }' "$table")
done

{
    cat <<EOT
# Corner crossings

This document is written by records/crossings.sh (\`make crossings\`) from
the tables that signoff leaves for each run. The block benches are run once
at each crossing of transistor corner, passive corner, supply and
temperature that the specification's ranges allow, outside CI, at the
nominal sample. rdc_cdac is simulated from its extracted layout and every
other block from its schematic. The kit's fs and sf corners are run with
passives high and low at 1.62 V and 0 C and at 1.98 V and 70 C, with the
latch's benches, because the latch clock and the CLK_SAR delay rest on one
NMOS against one PMOS. REF settles slowest hot with high passives, so the
cdac bench is run at those crossings too. Each row keeps the limit of
signoff/rdc.toml. Each crossing was run from the project's root as

    signoff sim $config BENCHES --samples 0 -j 2 --corner CROSSING --out $out/CROSSING

with the benches named in its section.

## 1 Rows missed

EOT
    if [ ${#missed[@]} -eq 0 ]; then
        echo "Every row was met at every crossing."
    else
        echo "The rows below were missed, or their run left no table."
        echo
        echo "| Crossing | Row | Reading |"
        echo "|---|---|---|"
        printf '%s\n' "${missed[@]}"
    fi
    echo
    number=2
    for crossing in "${crossings[@]}"; do
        echo "## $number $crossing"
        echo
        echo "The benches $(benches_at "$crossing" | sed 's/ /, /g') were run at the corner defined in $config as below."
        echo
        echo '```'
        awk -v name="\"$crossing\"" '$1 == "name" && $3 == name {show = 1; print; next}
            show && /^(\[\[|#)/ {show = 0} show && NF' "$config"
        echo '```'
        echo
        if [ -s "$out/$crossing/spec/table.md" ]; then
            echo "The rows read as follows."
            echo
            cat "$out/$crossing/spec/table.md"
        else
            echo "The run left no table; its log is $out/$crossing.log."
        fi
        echo
        number=$((number + 1))
    done
} > "$document"
exit $status
