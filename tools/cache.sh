# ----------------------------------------------------------------------------
# cache.sh -- compiler cache shared by builds in copies
# ----------------------------------------------------------------------------
# Sourced by the build scripts. Paths are hashed relative to the project root,
# so a copy of the project (a planted fault's) reuses the objects of the
# original wherever its sources are the same.
if command -v ccache >/dev/null 2>&1; then
    export CCACHE_BASEDIR="$PWD"
    export CCACHE_NOHASHDIR=1
    SLIPCQ_CMAKE_CACHE="-DCMAKE_CXX_COMPILER_LAUNCHER=ccache"
else
    SLIPCQ_CMAKE_CACHE=""
fi
