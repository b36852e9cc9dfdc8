#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# setup.sh    packages and build of sds
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# ==== packages ================================================================
packages="cmake g++ make libeigen3-dev libtomlplusplus-dev nlohmann-json3-dev libcli11-dev libssl-dev
          libgtest-dev gzip"
missing=""
for name in $packages; do
    dpkg -s "$name" >/dev/null 2>&1 || missing="$missing $name"
done
if [ -n "$missing" ]; then
    echo "[setup] installing$missing"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q $missing
fi

# ==== tools on the machine ====================================================
for tool in ngspice signoff sta yosys; do
    command -v "$tool" >/dev/null || { echo "[setup] $tool is not on PATH" >&2; exit 1; }
done

# ==== build ===================================================================
jobs=$(nproc 2>/dev/null || echo 2)
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build build/cmake -j "$jobs"
