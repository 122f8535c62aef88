#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# reset test on tune_ctrl alone
iverilog -g2012 -o "$out/reset.vvp" -s tune_ctrl_reset_tb \
  rtl/tune_ctrl.sv tests/logic/tune_ctrl_reset_tb.sv
status=0
vvp -n "$out/reset.vvp" > "$out/reset.log" || status=$?
cat "$out/reset.log"
[ $status -eq 0 ] || exit $status

# bench around the real-number model
iverilog -g2012 -o "$out/blatune_tb.vvp" -s blatune_tb -I model/params \
  model/*.sv rtl/tune_ctrl.sv tests/logic/blatune_tb.sv
status=0
vvp -n "$out/blatune_tb.vvp" > "$out/blatune_tb.log" || status=$?
cat "$out/blatune_tb.log"
[ $status -eq 0 ] || exit $status

# a failed check is a figure for its row, so exit non-zero only when a count is missing
grep -Eq '^unknowns = [0-9]+$' "$out/reset.log" || { echo "no unknowns count in $out/reset.log" >&2; exit 1; }
grep -Eq '^failures = [0-9]+$' "$out/blatune_tb.log" || { echo "no failures count in $out/blatune_tb.log" >&2; exit 1; }
