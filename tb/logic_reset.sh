#!/bin/sh
# Reset test in Icarus: build, then run
set -eu
cd "$(dirname "$0")/.."

# Check the tools
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "logic_reset: $tool is missing" >&2; exit 1; }
done

# Build in the run's own folder
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
echo "logic_reset: building"
iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_reset.vvp" -s logic_reset tb/logic_reset.sv rtl/*.sv
exec vvp -n "$out/logic_reset.vvp"
