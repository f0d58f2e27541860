#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh   Icarus benches of the trim register
# ----------------------------------------------------------------------------
set -euo pipefail

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic.sh: $tool is not on PATH" >&2; exit 1; }
done

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# A bench counts only if it reaches its $finish with its figure as the last
# line, because a crash or an early stop must fail and never read as zero.
run() {
  local bench=$1 figure=$2
  local log="$out/$bench.log"

  iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" \
    rtl/trim_reg.sv "benches/$bench.sv" \
    || { echo "logic.sh: $bench did not compile" >&2; exit 1; }

  local status=0
  vvp -n "$out/$bench.vvp" > "$log" || status=$?
  cat "$log"
  if [ "$status" != 0 ]; then
    echo "logic.sh: $bench stopped with status $status" >&2
    exit 1
  fi

  local last
  last=$(grep -v '\$finish called' "$log" | tail -n 1 || true)
  if ! grep -q '\$finish called' "$log" \
     || [ "$(grep -c "^$figure = " "$log")" != 1 ] \
     || ! [[ $last =~ ^$figure\ =\ [0-9]+$ ]]; then
    echo "logic.sh: $bench ended without its figure $figure" >&2
    exit 1
  fi
}

run trim_reg_tb       failures
run trim_reg_reset_tb unknown_outputs
