#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# characterise.sh    main job: inv_2 models and Liberty at tt
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
./build/cmake/sds characterise "$@"
