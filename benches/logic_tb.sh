#!/bin/bash
# logic_tb: sar_logic around sar10_model in Icarus, eleven runs; prints failures and checks.
#   ideal    tests/cases/ideal.par: codes, timing, first conversion, tie, reset in mid-conversion
#   ofs_pos  tests/cases/cmp_offset_pos.par, +447.5 LSB live through the calibration, clip at 1023
#   ofs_neg  tests/cases/cmp_offset_neg.par, -447.5 LSB live through the calibration, clip at 0
#   fs_*     R6-1: +512, -512 LSB (full scale) and +800, -800 LSB (over range) live through the
#            calibration only, with the largest offsets the correction covers, +15.5 LSB
#            (tests/cases/cmp_offset_max_pos.par, clip at 1023) and -15.5 LSB (..._max_neg.par, clip at 0)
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
runs="ideal ofs_pos ofs_neg"
for v in 512 -512 800 -800; do
    name=${v/-/m}
    run fs_${name}_pos +case=offset +tag=fs_${name}_pos +cal_only=1 +vcal=$v +vclip=700 +params=tests/cases/cmp_offset_max_pos.par
    run fs_${name}_neg +case=offset +tag=fs_${name}_neg +cal_only=1 +vcal=$v +vclip=-700 +params=tests/cases/cmp_offset_max_neg.par
    runs="$runs fs_${name}_pos fs_${name}_neg"
done

# each check once, by name, over the runs
for r in $runs; do cat "$out/logic_tb_$r.log"; done \
    | sed -n 's/^logic_tb: check \(.*\): \(pass\|FAIL\)$/\2 \1/p' | sort -u -k2 > "$out/logic_tb_checks.txt"
checks=$(wc -l < "$out/logic_tb_checks.txt")
failures=$(grep -c '^FAIL ' "$out/logic_tb_checks.txt")
sed -n 's/^FAIL /logic_tb: failed check /p' "$out/logic_tb_checks.txt"
[ "$checks" -gt 0 ] || { echo "logic_tb: no check ran"; exit 1; }
echo "failures = $failures"
echo "checks = $checks"
