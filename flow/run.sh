#!/usr/bin/env bash
# sar_logic through the stock OpenROAD-flow-scripts ($FLOW_HOME, ihp-sg13g2): synthesis to finish,
# then OpenSTA on the routed design at the kit's slow library alone and at its fast library alone,
# with the SDC's 5 % derate. Prints route_violations, setup_slow_ns, hold_slow_ns, setup_fast_ns,
# hold_fast_ns, and d_eoc_setup_slow_ns, d_eoc_setup_fast_ns (how long D0..D9 are settled before
# EOC rises, flow/sta.tcl); exits non-zero, with no figure, when a step fails or a report can't be read.
# Work in $SIGNOFF_DIR when set, else build/flow/. Runs from the project's root or anywhere.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
work=$out/orfs
results=$work/results/ihp-sg13g2/sar_logic/base
reports=$work/reports/ihp-sg13g2/sar_logic/base
logs=$work/logs/ihp-sg13g2/sar_logic/base

fail() { echo "logic_flow: $*" >&2; exit 1; }

# a whole run every time: nothing is taken from an earlier one
rm -rf "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES=2 finish > "$out/flow.log" 2>&1 \
    || { tail -n 30 "$out/flow.log" >&2; fail "the flow stopped (log: $out/flow.log)"; }

# violations left by the detailed router: its last count in the route log, which its report must match
drt_log=$logs/5_2_route.log
[ -f "$drt_log" ] || fail "no $drt_log"
viol=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$drt_log" | tail -n 1)
[ -n "$viol" ] || fail "no violation count in $drt_log"
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "no $drc"
[ "$(grep -c 'violation type' "$drc")" = "$viol" ] || fail "$drc and $drt_log disagree"

for f in 6_final.odb 6_final.spef; do [ -s "$results/$f" ] || fail "no $results/$f"; done

# one OpenSTA run for each library
sta_at() {  # corner liberty
    SAR_STA_RESULTS=$results SAR_STA_LIB=$2 SAR_LOGIC_SDC=$root/flow/sar_logic.sdc \
        openroad -exit -no_init -no_splash -threads 2 "$root/flow/sta.tcl" > "$out/sta_$1.log" 2>&1 \
        || { tail -n 20 "$out/sta_$1.log" >&2; fail "OpenSTA stopped at the $1 library"; }
    local s h d
    s=$(sed -n 's/^setup_ns = \([-0-9.eE+]*\)$/\1/p' "$out/sta_$1.log")
    h=$(sed -n 's/^hold_ns = \([-0-9.eE+]*\)$/\1/p' "$out/sta_$1.log")
    d=$(sed -n 's/^d_eoc_setup_ns = \([-0-9.eE+]*\)$/\1/p' "$out/sta_$1.log")
    [ -n "$s" ] && [ -n "$h" ] && [ -n "$d" ] || fail "no slack in $out/sta_$1.log"
    eval "setup_$1=\$s; hold_$1=\$h; d_eoc_$1=\$d"
}
sta_at slow "$lib/sg13g2_stdcell_slow_1p08V_125C.lib"
sta_at fast "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

echo "route_violations = $viol"
echo "setup_slow_ns = $setup_slow"
echo "hold_slow_ns = $hold_slow"
echo "setup_fast_ns = $setup_fast"
echo "hold_fast_ns = $hold_fast"
echo "d_eoc_setup_slow_ns = $d_eoc_slow"
echo "d_eoc_setup_fast_ns = $d_eoc_fast"
