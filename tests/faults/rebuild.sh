#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# rebuild.sh    fresh build of sds in a fault copy
# ------------------------------------------------------------------------------
# The copied CMake cache names the original source folder, so the copy is
# configured again from scratch before the patched sources are built. nproc
# follows OMP_NUM_THREADS, which a sign-off run sets to 1, so the core count is
# taken from getconf.
set -euo pipefail
rm -rf build/cmake
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build build/cmake --target sds -j "$(getconf _NPROCESSORS_ONLN)"
