#!/usr/bin/env bash
#---------------------------------------------------------------------------
# logic.sh  march self-test bench and reset test in Icarus
#---------------------------------------------------------------------------
set -euo pipefail

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

#--- compile ---------------------------------------------------------------------
iverilog -g2012 -s march_tb -o "$work/march_tb.vvp" \
  tb/fault_kinds.sv tb/column_model.sv rtl/march_bist.sv tb/march_tb.sv
iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" \
  rtl/march_bist.sv tb/reset_tb.sv

#--- run -------------------------------------------------------------------------
vvp -n "$work/march_tb.vvp" > "$work/march_tb.log"
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log"

# A run that stops before its summary line has no figure.
summary() {
  local name="$1" log="$2" line
  line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1) || true
  if [ -z "$line" ]; then
    cat "$log"
    echo "no '$name' line in $log"
    exit 1
  fi
  echo "$line"
}

grep -v -E "^(failures|unknown_outputs) = " "$work/march_tb.log" "$work/reset_tb.log" --no-filename || true
summary failures "$work/march_tb.log"
summary unknown_outputs "$work/reset_tb.log"
