#!/bin/sh
# Icarus runs of the sequencer bench around the model and of the reset test
set -eu

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

model=${VGA_MODEL_SOURCE:-$root/model/vga_model.sv}
params=${VGA_MODEL_PARAMS:-$root/model/vga_model_tt.params}

for file in "$model" "$params"; do
  if [ ! -f "$file" ]; then
    echo "logic: missing $file" >&2
    exit 1
  fi
done

# compile
iverilog -g2012 -o "$out/sequencer_tb.vvp" \
  "$root/bench/logic/sequencer_tb.sv" "$root/rtl/gain_sequencer.sv" "$model"
iverilog -g2012 -o "$out/reset_tb.vvp" \
  "$root/bench/logic/reset_tb.sv" "$root/rtl/gain_sequencer.sv"

# run, keeping each log
status=0
vvp -n "$out/sequencer_tb.vvp" "+vga_model_params=$params" >"$out/sequencer_tb.log" 2>&1 || status=1
vvp -n "$out/reset_tb.vvp" >"$out/reset_tb.log" 2>&1 || status=1

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/sequencer_tb.log")
phases=$(sed -n 's/^short_shot_phases = \([0-9][0-9]*\)$/\1/p' "$out/sequencer_tb.log")
missed=$(sed -n 's/^missed_short_shots = \([0-9][0-9]*\)$/\1/p' "$out/sequencer_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset_tb.log")

grep -E '^(FAIL|UNKNOWN)' "$out/sequencer_tb.log" "$out/reset_tb.log" | head -n 40 >&2 || true

if [ "$status" -ne 0 ] || [ -z "$failures" ] || [ -z "$unknown" ] || [ -z "$phases" ] || [ -z "$missed" ]; then
  tail -n 5 "$out/sequencer_tb.log" "$out/reset_tb.log" >&2
  echo "logic: a simulation failed or printed no figure" >&2
  exit 1
fi

echo "failures = $failures"
echo "short_shot_phases = $phases"
echo "missed_short_shots = $missed"
echo "unknown_outputs = $unknown"
