#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# characterise.sh    main job: models, Liberty and route loads at tt
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
./build/cmake/sds characterise "$@"

# ==== route loads =============================================================
# The routes follow the libraries, corners and build folder just characterised.
route_options=()
keep=0
for argument in "$@"; do
    case "$argument" in
        --lib|--corner|--build) keep=1; route_options+=("$argument") ;;
        -*) keep=0 ;;
        *) [ "$keep" = 1 ] && route_options+=("$argument") ;;
    esac
done
./build/cmake/sds routes "${route_options[@]}"
