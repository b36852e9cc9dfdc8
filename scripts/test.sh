#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# test.sh    unit tests of sds
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
jobs=$(nproc 2>/dev/null || echo 2)
cd build/cmake
ctest --output-on-failure -j "$jobs"
