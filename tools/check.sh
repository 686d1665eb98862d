#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check.sh -- every test and sign-off run of the project
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
bash tools/setup.sh || { echo "0 passed, 1 failed"; exit 1; }

jobs=$(nproc)
library=slipcq_sg13g2_typ_1p20V_25C_notes.lib
passed=0
failed=0
failures=""

step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "=== PASS $name ($((SECONDS - start)) s)"
    else
        failed=$((failed + 1))
        failures="$failures $name"
        echo "=== FAIL $name ($((SECONDS - start)) s)"
    fi
}

# Unit tests and script tests
step unit ctest --test-dir build/main -j "$jobs" --output-on-failure

# CI sample of one flip-flop and one latch, characterized afresh
step sample build/main/slipcq characterize --grid sample --cell cells/sg13g2_dfrbp_1.toml \
    --cell cells/sg13g2_dlhq_1.toml --out build/sample --report build/sample/reports \
    --run-root build/run --workers "$jobs"

# Fresh sample against the committed full libraries, value by value
step sample_agrees python3 tests/gates/sample_agrees.py \
    --sample "build/sample/$library" build/sample/slipcq_sg13g2_typ_1p20V_25C_pushout.lib \
    --full "lib/typ/$library" lib/typ/slipcq_sg13g2_typ_1p20V_25C_pushout.lib --pending signoff/pending

# Fixed jobs on one worker against the two-worker sample, byte for byte
step determinism python3 tests/gates/determinism.py --slipcq build/main/slipcq \
    --records build/run/sg13g2_dfrbp_1.sample.records.tsv --work build/determinism

# Holds that need the full hold bracket, on the fresh sample
step hold_bracket python3 tests/gates/hold_bracket.py build/sample/reports/sg13g2_dfrbp_1.points.csv

# Per-arc unseen-point record against the committed full libraries
step arc_record python3 tests/gates/arc_record.py check \
    --liberty "lib/typ/$library" lib/typ/slipcq_sg13g2_typ_1p20V_25C_pushout.lib \
    --record lib/typ/arc_record.tsv --pending signoff/pending --work build/arc_record_check

# Unseen points against the committed full libraries
step unseen python3 tests/gates/unseen.py --slipcq build/main/slipcq \
    --liberty "lib/typ/$library" --pushout-liberty "lib/typ/slipcq_sg13g2_typ_1p20V_25C_pushout.lib" \
    --work build/unseen --jobs "$jobs"

# Timed paths between the flip-flops, through kit buffer fanouts, from
# RESET_B and SET_B through clear and preset arcs, along a scan chain and
# through an open latch, against ngspice of the same path
step timed_paths python3 tests/gates/timed_paths.py --liberty "lib/typ/$library" \
    --work build/timed_paths --jobs "$jobs"

# Yosys mapping on every written library
step mapping python3 tests/gates/mapping.py --pending signoff/pending build/sample/*.lib lib/typ/*.lib

# Second simulation of each figure that sign-off does not simulate
step second_simulation python3 tests/second_sim/second_sim.py --slipcq build/main/slipcq \
    --point 0.0186,2.5074 --edges rise,fall --cases tests/cases/second_sim/new_cells.toml \
    --cases tests/cases/second_sim/scan_cell.toml --cases tests/cases/second_sim/latch.toml \
    --liberty "lib/typ/$library" \
    --pushout-liberty lib/typ/slipcq_sg13g2_typ_1p20V_25C_pushout.lib \
    --work build/second_sim --jobs "$jobs"

# Sign-off: the fresh sample whole, the committed full libraries read and compared
step signoff_sample signoff run signoff/sample.toml
step signoff_sample_pushout signoff run signoff/sample_pushout.toml
step signoff_full signoff run signoff/typ.toml --only liberty,reference
step signoff_full_pushout signoff run signoff/typ_pushout.toml --only liberty,reference

# Open items
step pending python3 tools/check_pending.py signoff/pending

echo "steps failed:${failures:- none}"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
