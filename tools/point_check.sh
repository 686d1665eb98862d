#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# point_check.sh -- one-point second simulation on a fresh build
# ----------------------------------------------------------------------------
# A build folder of its own, because a CMake cache holds absolute paths and a
# copied cache would compile the original sources.
set -euo pipefail
cd "$(dirname "$0")/.."
edges=${1:-rise,fall}
jobs=${SLIPCQ_JOBS:-$(nproc)}
build=build/point_check

. tools/cache.sh
cmake -S . -B "$build" -DCMAKE_BUILD_TYPE=RelWithDebInfo $SLIPCQ_CMAKE_CACHE >/dev/null
cmake --build "$build" --target slipcq -j"$jobs" >/dev/null
python3 tests/second_sim/second_sim.py --slipcq "$build/slipcq" --point 0.0186,2.5074 \
    --edges "$edges" --work "$build/second_sim" --jobs "$jobs"
