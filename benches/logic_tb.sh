#!/bin/bash
# logic_tb: sar_logic around sar10_model in Icarus, three runs; prints failures and checks.
#   ideal    tests/cases/ideal.par: codes, timing, first conversion, tie, reset in mid-conversion
#   ofs_pos  tests/cases/cmp_offset_pos.par, +447.5 LSB live through the calibration, clip at 1023
#   ofs_neg  tests/cases/cmp_offset_neg.par, -447.5 LSB live through the calibration, clip at 0
set -u -o pipefail

out=${SIGNOFF_DIR:-build/logic_tb}
mkdir -p "$out" || exit 1
rm -f "$out"/logic_tb.vvp "$out"/logic_tb_*.log

iverilog -g2012 -o "$out/logic_tb.vvp" model/sar10_model.sv model/sar10_clock.sv rtl/sar_logic.sv rtl/sar_cg.sv benches/logic_tb.sv \
    > "$out/logic_tb_compile.log" 2>&1 || { cat "$out/logic_tb_compile.log"; echo "logic_tb: compile failed"; exit 1; }

run() {  # name, plusargs
    local name=$1; shift
    vvp -n "$out/logic_tb.vvp" "$@" > "$out/logic_tb_$name.log" 2>&1
    local rc=$?
    grep '^logic_tb: FAIL' "$out/logic_tb_$name.log"
    if [ $rc -ne 0 ] || ! grep -q '^logic_tb: case .* checks failed$' "$out/logic_tb_$name.log"; then
        tail -20 "$out/logic_tb_$name.log"
        echo "logic_tb: run $name did not finish (exit $rc)"
        exit 1
    fi
}

run ideal   +case=ideal  +params=tests/cases/ideal.par
run ofs_pos +case=offset +tag=ofs_pos +vcal=447.5  +vclip=700  +params=tests/cases/cmp_offset_pos.par
run ofs_neg +case=offset +tag=ofs_neg +vcal=-447.5 +vclip=-700 +params=tests/cases/cmp_offset_neg.par

# each check once, by name, over the three runs
cat "$out"/logic_tb_ideal.log "$out"/logic_tb_ofs_pos.log "$out"/logic_tb_ofs_neg.log \
    | sed -n 's/^logic_tb: check \(.*\): \(pass\|FAIL\)$/\2 \1/p' | sort -u -k2 > "$out/logic_tb_checks.txt"
checks=$(wc -l < "$out/logic_tb_checks.txt")
failures=$(grep -c '^FAIL ' "$out/logic_tb_checks.txt")
sed -n 's/^FAIL /logic_tb: failed check /p' "$out/logic_tb_checks.txt"
[ "$checks" -gt 0 ] || { echo "logic_tb: no check ran"; exit 1; }
echo "failures = $failures"
echo "checks = $checks"
