#!/bin/bash
# logic_reset: sar_logic alone in Icarus from unknown state and inputs; prints unknown_outputs, trk_high.
set -u -o pipefail

out=${SIGNOFF_DIR:-build/logic_reset}
mkdir -p "$out" || exit 1
rm -f "$out"/logic_reset.vvp "$out"/logic_reset.log

iverilog -g2012 -o "$out/logic_reset.vvp" benches/logic_reset.sv model/sar10_clock.sv rtl/sar_logic.sv rtl/sar_cg.sv \
    > "$out/logic_reset_compile.log" 2>&1 || { cat "$out/logic_reset_compile.log"; echo "logic_reset: compile failed"; exit 1; }

vvp -n "$out/logic_reset.vvp" > "$out/logic_reset.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || ! grep -q '^unknown_outputs = [0-9]*$' "$out/logic_reset.log" \
                  || ! grep -q '^trk_high = [0-9]*$' "$out/logic_reset.log"; then
    tail -20 "$out/logic_reset.log"
    echo "logic_reset: the run did not finish (exit $rc)"
    exit 1
fi
grep '^logic_reset: ' "$out/logic_reset.log" | head -40
grep -E '^(unknown_outputs|trk_high) = ' "$out/logic_reset.log"
