#!/usr/bin/env bash
# ==============================================================================
# crossings.sh : block benches at the corner crossings, into a document
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

config=records/crossings.toml
out=build/crossings
document=doc/crossings.md
crossings=(tt ss_rc_low_cold ff_rc_high_hot ff_hot_low_supply tt_rc_low tt_rc_high)
benches=(mirror comparator cdac noise)

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

rm -rf "$out" && mkdir -p "$out"
status=0
for crossing in "${crossings[@]}"; do
    signoff sim "$config" "${benches[@]}" --samples 0 -j 2 --corner "$crossing" \
        --out "$out/$crossing" > "$out/$crossing.log" 2>&1 || status=1
done

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

{
    cat <<EOT
# Corner crossings

This document is written by records/crossings.sh (\`make crossings\`) from
the tables that signoff leaves for each run. The block benches are run once
at each crossing of transistor corner, passive corner, supply and
temperature that the specification's ranges allow, outside CI, on the
schematic at the nominal sample. Each row keeps the limit of
signoff/rdc.toml. Each crossing was run from the project's root as

    signoff sim $config ${benches[*]} --samples 0 -j 2 --corner CROSSING --out $out/CROSSING

EOT
    number=1
    for crossing in "${crossings[@]}"; do
        echo "## $number $crossing"
        echo
        echo "The corner is defined in $config as below."
        echo
        echo '```'
        awk -v name="\"$crossing\"" '$1 == "name" && $3 == name {show = 1; print; next}
            show && /^\[\[/ {show = 0} show && NF && !/^#/' "$config"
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
