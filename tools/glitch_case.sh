#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# glitch_case.sh -- glitch measurement on the 25 % hump case
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
build=build/glitch_case

cmake -S . -B "$build" -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
cmake --build "$build" --target slipcq_tests -j"$(nproc)" >/dev/null
"$build/slipcq_tests" --gtest_filter=MeasureGlitch.HumpOfQuarterSupplyIsDisturbed
