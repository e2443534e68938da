#!/usr/bin/env bash
# Command bench "loop": the loop runs, with the model bench beside them for the model comparison
set -uo pipefail

# The loop figures do not depend on the model. When the block measurements fail, the
# loop still runs, and model_error_pct is missing from the output, so its row fails.
exec build/bin/habsp_loop --model-bench build/bin/habsp_model_bench "$@"
