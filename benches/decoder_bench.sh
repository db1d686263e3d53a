#!/usr/bin/env bash
# Decoder bench

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
base=${SIGNOFF_DIR:-$root/build/decoder}
mkdir -p "$base"
work=$(mktemp -d "$base/decoder_bench.XXXXXX")

# Stop with the tool's log when a step fails
run() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    cat "$log" >&2
    echo "decoder bench: '$1' failed, log in $log" >&2
    exit 1
  fi
}

# Pull one figure out of a testbench summary line
figure() {
  local log=$1 tag=$2 name=$3 value
  value=$(sed -n "s/^$tag .* $name \([0-9][0-9]*\).*/\1/p" "$log" | tail -n 1)
  if [ -z "$value" ]; then
    cat "$log" >&2
    echo "decoder bench: $tag printed no $name" >&2
    exit 1
  fi
  echo "$value"
}

for tool in verilator iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "decoder bench: $tool not found" >&2; exit 1; }
done

echo "decoder bench: building the Verilator testbench in $work"
# Every delay in the testbench is non-zero, which Verilator needs to be told.
run "$work/verilator_build.log" verilator --binary --timing --no-sched-zero-delay -j 2 \
  --top-module decoder_tb -Mdir "$work/verilator" \
  "$root/rtl/decoder.sv" "$root/rtl/tb/decoder_tb.sv"

echo "decoder bench: running every code and every pair of codes at 250 MHz"
run "$work/decoder_tb.log" "$work/verilator/Vdecoder_tb"
grep '^decoder_tb \|^at \|^further' "$work/decoder_tb.log" || true
sequence_failures=$(figure "$work/decoder_tb.log" decoder_tb failures)

echo "decoder bench: building the Icarus reset test"
run "$work/iverilog.log" iverilog -g2012 -o "$work/decoder_reset_tb.vvp" \
  "$root/rtl/decoder.sv" "$root/rtl/tb/decoder_reset_tb.sv"

echo "decoder bench: running the reset test"
run "$work/decoder_reset_tb.log" vvp -n "$work/decoder_reset_tb.vvp"
grep '^decoder_reset_tb \|^lines' "$work/decoder_reset_tb.log" || true
reset_failures=$(figure "$work/decoder_reset_tb.log" decoder_reset_tb failures)
unknown_outputs=$(figure "$work/decoder_reset_tb.log" decoder_reset_tb unknown_outputs)

echo "failures = $((sequence_failures + reset_failures))"
echo "unknown_outputs = $unknown_outputs"
