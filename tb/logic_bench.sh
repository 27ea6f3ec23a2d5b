#!/bin/sh
# Logic bench: build, then run around the lane model
set -eu
cd "$(dirname "$0")/.."

# Check the tools
for tool in make verilator g++ flock; do
  command -v "$tool" > /dev/null || { echo "logic_bench: $tool is missing" >&2; exit 1; }
done

# Build under a lock, because the blocks bench builds the same programs at every corner
echo "logic_bench: building"
mkdir -p build/logic
flock build/logic/build.lock make -s logic-bench

parameters=${1:-tests/cases/lane_params_typical.txt}
exec build/logic/logic_bench "$parameters"
