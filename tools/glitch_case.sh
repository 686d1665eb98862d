#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# glitch_case.sh -- glitch measurement on the 25 % hump case
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
build=build/glitch_case

. tools/cache.sh
cmake -S . -B "$build" -DCMAKE_BUILD_TYPE=RelWithDebInfo $SLIPCQ_CMAKE_CACHE >/dev/null
cmake --build "$build" --target slipcq_glitch_case -j"$(nproc)" >/dev/null
"$build/slipcq_glitch_case" --gtest_filter=MeasureGlitch.HumpOfQuarterSupplyIsDisturbed
