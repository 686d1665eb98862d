#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# search_case.sh -- searches on probes with known roots
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
build=build/search_case

. tools/cache.sh
cmake -S . -B "$build" -DCMAKE_BUILD_TYPE=RelWithDebInfo $SLIPCQ_CMAKE_CACHE >/dev/null
cmake --build "$build" --target slipcq_search_case -j"$(nproc)" >/dev/null
"$build/slipcq_search_case" --gtest_filter='SearchBisect.FindsKnownRoot:PushoutSearch.FindsKnownRoot*:PushoutSearch.HoldSideRootBelowZero'
