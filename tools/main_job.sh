#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# main_job.sh -- full typical library, sample copy and their reports
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
bash tools/setup.sh
jobs=$(nproc)

# Refined grid, committed in lib/typ
build/main/slipcq characterize --grid refined --out lib/typ --report reports/typ \
    --run-root build/run --workers "$jobs"

# Sample grid, committed in lib/sample for the rebuilt comparison
build/main/slipcq characterize --grid sample --out lib/sample --report reports/sample \
    --run-root build/run --workers "$jobs"

# Session memory after a fixed count of runs
build/main/slipcq memory --runs 40 --run-root build/run > reports/typ/memory.txt

# Sign-off of the full libraries, whole
signoff run signoff/typ.toml | tee reports/typ/signoff.txt
signoff run signoff/typ_pushout.toml | tee reports/typ/signoff_pushout.txt
