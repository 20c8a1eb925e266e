#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  Controller bench and reset test in Icarus
#------------------------------------------------------------------------------
set -euo pipefail

work=${1:-${SIGNOFF_DIR:-build}/logic}
mkdir -p "$work"

# Reset test, scripted comparator
iverilog -g2012 -o "$work/reset_tb.vvp" benches/logic/reset_tb.sv rtl/notch_cal.sv \
  2> "$work/reset_compile.log" || { cat "$work/reset_compile.log"; exit 1; }
vvp -n "$work/reset_tb.vvp" > "$work/reset.log"
grep -v '\$finish' "$work/reset.log" || true
grep -qE '^reset_unknowns = [0-9]+$' "$work/reset.log"

# Self-checking bench around the model
iverilog -g2012 -o "$work/logic_tb.vvp" benches/logic/logic_tb.sv model/notch_model.sv \
  rtl/notch_cal.sv 2> "$work/logic_compile.log" || { cat "$work/logic_compile.log"; exit 1; }
vvp -n "$work/logic_tb.vvp" +params=model/tt.params > "$work/logic.log"
grep -v '\$finish' "$work/logic.log" || true
grep -qE '^failures = [0-9]+$' "$work/logic.log"
