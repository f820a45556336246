#!/usr/bin/env bash
# Control logic testbench and reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/logic/bench}"
mkdir -p "$out"

# check the simulator
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run_logic: missing tool: $tool" >&2; exit 1; }
done

# compile and run one testbench, keeping its log
simulate() {
  local name="$1"
  shift
  echo "compile $name" >&2
  iverilog -g2012 -Wall -o "$out/$name.vvp" rtl/lna_ctrl.sv "$@" > "$out/$name.compile.log" 2>&1 || {
    cat "$out/$name.compile.log" >&2
    echo "run_logic: $name does not compile" >&2
    exit 1
  }
  echo "run $name" >&2
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || {
    cat "$out/$name.log" >&2
    echo "run_logic: $name stopped with an error" >&2
    exit 1
  }
  grep -v ' = ' "$out/$name.log" | sed 's/^/  /' >&2 || true
}

# take exactly one whole-number figure from a log
figure() {
  local name="$1" log="$2" lines
  lines="$(grep -cE "^$name = [0-9]+$" "$log" || true)"
  [ "$lines" = 1 ] || { echo "run_logic: $log has $lines lines '$name = N', expected 1" >&2; exit 1; }
  grep -E "^$name = [0-9]+$" "$log"
}

simulate frames tb/steering_array.sv tb/lna_ctrl_tb.sv
simulate reset tb/lna_ctrl_reset_tb.sv

# print the figures once both runs are read
results="$(figure checks "$out/frames.log")"$'\n'
results+="$(figure failures "$out/frames.log")"$'\n'
results+="$(figure reset_unknowns "$out/reset.log")"
printf '%s\n' "$results"
