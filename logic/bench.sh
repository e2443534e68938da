#!/usr/bin/env bash
# Command bench "logic": the reset test in Icarus and the logic bench around the model
set -euo pipefail

cd "$(dirname "$0")/.."
out=build/logic
mkdir -p "$out"

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

# Reset test
bash logic/reset_test.sh > "$out/reset_test.out" || fail "the reset test could not run"
reset_line=$(grep -E '^unknown_outputs = [0-9]+$' "$out/reset_test.out") ||
    fail "the reset test printed no unknown_outputs"

# Logic bench around the model. make only rebuilds what is missing or stale.
make --no-print-directory build/bin/habsp_logic_bench >&2 || fail "build of habsp_logic_bench failed"
build/bin/habsp_logic_bench > "$out/logic_bench.log" ||
    fail "habsp_logic_bench could not run"
cat "$out/logic_bench.log" >&2
failures_line=$(grep -E '^failures = [0-9]+$' "$out/logic_bench.log") ||
    fail "habsp_logic_bench printed no failures line"

echo "$reset_line"
echo "$failures_line"

# run cost
sh benches/run_cost.sh $$ || fail "no run cost"
