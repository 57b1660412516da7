#!/usr/bin/env bash
# ==============================================================================
# run.sh : logic bench and reset test of rdc_sar in Icarus
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
cd "$root"

# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------

iverilog -g2012 -Wall -Wno-timescale -o "$out/rdc_logic_bench.vvp" \
    rtl/rdc_model.sv rtl/rdc_sar.sv \
    benches/logic/rdc_sar_reference.sv benches/logic/rdc_logic_bench.sv

iverilog -g2012 -Wall -Wno-timescale -o "$out/rdc_reset_test.vvp" \
    rtl/rdc_sar.sv benches/logic/rdc_reset_test.sv

# ------------------------------------------------------------------------------
# Simulate
# ------------------------------------------------------------------------------

# Each simulation stops itself with $fatal past its own cycle limit, and vvp
# then exits non-zero.
status=0
vvp -n "$out/rdc_logic_bench.vvp" > "$out/rdc_logic_bench.log" 2>&1 || status=$?
vvp -n "$out/rdc_reset_test.vvp" > "$out/rdc_reset_test.log" 2>&1 || status=$?

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

logs=("$out/rdc_logic_bench.log" "$out/rdc_reset_test.log")

# Long lists of failures are cut here and kept whole in the logs.
grep -h -E '^(fail|unknown) ' "${logs[@]}" > "$out/failures.txt" || true
lines=$(wc -l < "$out/failures.txt")
head -n 100 "$out/failures.txt"
if [ "$lines" -gt 100 ]; then
    echo "run.sh: $lines lines of failures and unknowns, the first 100 shown, all in $out"
fi

missing=0
for pair in "rdc_logic_bench failures" "rdc_reset_test reset_unknowns"; do
    set -- $pair
    count=$(grep -c -E "^$2 = [0-9]+\$" "$out/$1.log" || true)
    if [ "$count" -ne 1 ]; then
        echo "run.sh: $1.log holds $count lines of $2, not one" >&2
        missing=1
    fi
done

grep -h -E '^(failures|reset_unknowns) = |^note ' "${logs[@]}" || true

if [ "$status" -ne 0 ]; then
    echo "run.sh: a simulation ended with status $status" >&2
    grep -h -E 'FATAL|ERROR|error' "${logs[@]}" >&2 || true
    exit "$status"
fi
exit "$missing"
