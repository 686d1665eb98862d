#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# main_job.sh -- full typical library, sample copy and their reports
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
bash tools/setup.sh
jobs=$(nproc)
cells=(--cell cells/sg13g2_dfrbp_1.toml --cell cells/sg13g2_dfrbp_2.toml --cell cells/sg13g2_dfrbpq_1.toml
       --cell cells/sg13g2_sdfbbp_1.toml --cell cells/sg13g2_dlhq_1.toml)
sample=(--cell cells/sg13g2_dfrbp_1.toml --cell cells/sg13g2_dlhq_1.toml)

# Refined grid, committed in lib/typ
build/main/slipcq characterize --grid refined "${cells[@]}" --out lib/typ --report reports/typ \
    --run-root build/run --workers "$jobs"

# Every written arc at its unseen points, then the libraries again from the
# same records with any arc that missed left out. The record exits 1 when an
# arc misses, which is what the second pass is for; any other failure stops.
record_status=0
python3 tests/gates/arc_record.py record --slipcq build/main/slipcq \
    --liberty lib/typ/slipcq_sg13g2_typ_1p20V_25C_notes.lib lib/typ/slipcq_sg13g2_typ_1p20V_25C_pushout.lib \
    --work build/arc_record --jobs "$jobs" --out lib/typ/arc_record.tsv || record_status=$?
[ "$record_status" -le 1 ] || exit "$record_status"
build/main/slipcq characterize --grid refined "${cells[@]}" --out lib/typ --report reports/typ \
    --run-root build/run --reuse --leave-out-misses lib/typ/arc_record.tsv

# Sample grid, committed in lib/sample for the rebuilt comparison
build/main/slipcq characterize --grid sample "${sample[@]}" --out lib/sample --report reports/sample \
    --run-root build/run --workers "$jobs"

# Session memory after a fixed count of runs
build/main/slipcq memory --runs 40 --run-root build/run > reports/typ/memory.txt

# Sign-off of the full libraries, whole
signoff run signoff/typ.toml | tee reports/typ/signoff.txt
signoff run signoff/typ_pushout.toml | tee reports/typ/signoff_pushout.txt
