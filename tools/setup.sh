#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh -- Debian packages and the build
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# Packages
packages="cmake g++ pkg-config ccache libcli11-dev libtomlplusplus-dev libgtest-dev python3 python3-matplotlib patch"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing >/dev/null
fi

# Tools of the machine
for tool in ngspice sta yosys signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
pkg-config --exists ngspice || { echo "setup: libngspice (pkg-config ngspice) is missing" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "setup: PDK_ROOT must name the folder holding ihp-sg13g2" >&2; exit 1; }
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 in $PDK_ROOT" >&2; exit 1; }

# Build
. tools/cache.sh
cmake -S . -B build/main -DCMAKE_BUILD_TYPE=RelWithDebInfo $SLIPCQ_CMAKE_CACHE >/dev/null
cmake --build build/main -j"$(nproc)"
