#!/bin/sh
# Lock time from reset: lock_run.sh PARAMETERS r540|r270|r162
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 2 ] || { echo "usage: $0 PARAMETERS r540|r270|r162" >&2; exit 2; }
parameters=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")

# Check the tools
for tool in make verilator g++ flock; do
  command -v "$tool" > /dev/null || { echo "lock_run: $tool is missing" >&2; exit 1; }
done

# Build under a lock, then run
mkdir -p "$root/build/logic"
(cd "$root" && flock build/logic/build.lock make -s logic-bench)
exec "$root/build/logic/lock_run" "$parameters" "$2"
