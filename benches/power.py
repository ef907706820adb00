"""power: the whole macro's supply power over one steady conversion, and its logic checked.

Runs benches/power.sp (sar10 with the logic as kit cells in transistors, from a supply ramp
through reset, CAL_A, CAL_B and one measured conversion) through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR, as segments of a few clock periods (meas/segments.py): each
segment starts from the last one's node voltages, and a run that stops for want of convergence
is restarted from its last accepted point, at most MAX_RESTARTS times.

Prints total_uw, vdd_uw, logic_uw (VDDD), vref_uw over one conversion from a quarter period
before the measured conversion's c0; logic_errors, logic_checks, logic_edge_errors
(meas/logic_check.py); trk_wait_cycles, trk_fall_ns, cmp_first_ns; restarts, and where each
was. Exits non-zero, with no figure, when a simulation fails or the restarts run out.

Outside the bench, a part of the run (doc/notes/sar10-power-restart.md):
    power.py --stop T [--write-ic FILE]                 from 0 to T, the node voltages at T
    power.py --start-ic FILE --stop T [--cut T ...]     from the file's time to T, cut at T ...
             [--options "reltol=1e-3"] [--window T1 T2]  with more options; charges and logic
                                                         levels over [T1, T2]
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.logic_check import (CHECK_AT, CONTROLS, OUTPUTS, Timing, check_logic,  # noqa: E402
                              sampling_timing)
from meas.segments import (SegmentError, deck_params, fill_segment, header_params,  # noqa: E402
                           read_ic, run_segments, undefined_subckts, write_ic)
from meas.wave import count_rises, level_at, window_average  # noqa: E402

TEMPLATE = ROOT / "benches/power.sp"
INCLUDED = [ROOT / "spice/sar10.spice", ROOT / "spice/sar10_afe.spice",
            ROOT / "build/logic/sar_logic.spice"]
FIRST_PERIODS = 4       # clock periods of the first segment, whose raw file holds every node
SEGMENT_PERIODS = 48    # clock periods of each later segment (its raw file holds the circuit's
                        # nodes, about 5 MB a period); each segment's start costs some 25 s of
                        # netlist and .op, so the run plans one after the first segment and
                        # otherwise starts again only where ngspice stops
MAX_RESTARTS = 20       # restarts after a stop, over the whole run
TSTEP, TMAX = 5e-9, 100e-9   # the largest step: 100 ns kept the window's charges and every
                               # check against 20 ns (doc/notes/sar10-power-restart.md)
OPTIONS = "reltol=1e-5 trtol=70"  # added to the header's [spice] options for this bench alone:
                        # Newton 10 times tighter than 1e-4, which accepted plate flops in their
                        # other state in c11 (doc/notes/sar10-power-c11-flip.md); the truncation
                        # error's tolerance, trtol x reltol, as at 1e-4 (7e-4)

# the logic's outputs and the latch as the sar10 level names them
PROBES = {"trk": "xadc.trk", "cmp_clk": "xadc.cmpclk", "eoc": "xadc.eocq", "eq": "xadc.eq",
          "cmpp": "xadc.cmpp", "cmpn": "xadc.cmpn", "clk": "xadc.clk_i",
          "rst_sync": "xadc.xlogic.rst_sync"}
PROBES.update({f"dp{k}": f"xadc.dp{k}" for k in range(9)})
PROBES.update({f"dn{k}": f"xadc.dn{k}" for k in range(9)})
PROBES.update({f"d{k}": f"xadc.dq{k}" for k in range(10)})
SUPPLIES = {"vdd": "i(vvdd)", "logic": "i(vvddd)", "vref": "i(vref)"}


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SegmentError(f"{name} is not set: run under signoff (command bench)")
    return value


def check_cells(template, header, netlist):
    """Fail, naming it, on any subcircuit that the deck or its netlists use and nothing defines."""
    files = [("benches/power.sp", template, ROOT / "benches"),
             ("$SIGNOFF_HEADER", Path(header).read_text(), Path(header).parent),
             ("$SIGNOFF_NETLIST", Path(netlist).read_text(), Path(netlist).parent)]
    checked = {"benches/power.sp", "$SIGNOFF_NETLIST"} | {str(p.resolve()) for p in INCLUDED}
    missing = undefined_subckts(files, ROOT, checked)
    if missing:
        f, inst, sub = missing[0]
        names = sorted({s for _, _, s in missing})
        raise SegmentError(f"subcircuit {sub} (instance {inst} in {f}) is defined neither in "
                           f"$SIGNOFF_NETLIST nor in the files included: list it in the power "
                           f"bench's cell (all undefined: {', '.join(names)})")


def measured_names():
    return [f"v({v})" for v in PROBES.values()] + list(SUPPLIES.values())


def waves_of(run):
    w = {"time": run.time}
    for key, node in PROBES.items():
        w[key] = run.data[f"v({node})"]
    return w


def charges(run, t1, t2):
    """{supply: charge drawn over [t1, t2], C} (positive when the supply delivers)."""
    return {k: -window_average(run.time, run.data[i], t1, t2, i) * (t2 - t1)
            for k, i in SUPPLIES.items()}


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--start-ic", help="start from this node-voltage file (power.py --write-ic)")
    ap.add_argument("--stop", type=float, help="end of the run, s (default: the deck's tstop)")
    ap.add_argument("--write-ic", help="write the node voltages at the end to this file")
    ap.add_argument("--cut", type=float, action="append", default=[],
                    help="an added segment boundary, s")
    ap.add_argument("--segment-periods", type=int, default=SEGMENT_PERIODS)
    ap.add_argument("--options", default=OPTIONS, help="more .options for these runs")
    ap.add_argument("--window", type=float, nargs=2, help="print charges and levels over it")
    ap.add_argument("--prefix", default="seg", help="names of the runs' decks and logs")
    ap.add_argument("--probe", action="append", default=[],
                    help="a node whose voltage is kept too (saved in power_waves.npz)")
    args = ap.parse_args(argv[1:])

    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    template = TEMPLATE.read_text()
    check_cells(template, header, netlist)
    hp = header_params(Path(header).read_text())
    for name in ("vdd", "vref"):
        if name not in hp:
            raise SegmentError(f"$SIGNOFF_HEADER sets no {name}")
    p = deck_params(template, hp)
    tclk, tstop = p["tclk"], p["tstop"]
    whole = args.start_ic is None and args.stop is None
    t_start, ic = 0.0, None
    if args.start_ic:
        t_start, ic = read_ic(args.start_ic)
    t_end = tstop if args.stop is None else args.stop
    # planned cuts a quarter period after a falling edge, where the plates have settled
    first, step = FIRST_PERIODS, args.segment_periods
    cuts = [(n + 0.25) * tclk for n in range(first, int(math.ceil(t_end / tclk)) + 1, step)]
    cuts += args.cut

    def make_deck(tseg, tend, state, saves):
        return fill_segment(template, header, netlist, ROOT, tseg, tend, state, saves,
                            args.options, TSTEP, TMAX)

    probes = [f"v({n})" for n in args.probe]
    run = run_segments(make_deck, run_dir, t_start, t_end, cuts, measured_names() + probes, ic=ic,
                       nodes=list(ic) if ic else None, max_restarts=MAX_RESTARTS,
                       prefix=args.prefix)
    if args.write_ic:
        write_ic(args.write_ic, run.final, t_end)
    periods = (t_end - t_start) / tclk
    print(f"power: ran {t_start * 1e6:.4f} to {t_end * 1e6:.4f} us in {len(run.runs)} ngspice "
          f"runs, {run.cpu:.0f} s of CPU, {run.cpu / periods:.1f} s a clock period"
          + (f", options {args.options}" if args.options else ""))
    for k, r in enumerate(run.restarts, 1):
        print(f"power: restart {k} at {r.time * 1e6:.6f} us ({r.time / tclk:.4f} periods), "
              f"where {r.segment} stopped, its log naming node {r.node}")

    w = waves_of(run)
    np.savez_compressed(run_dir / "power_waves.npz", **w,
                        **{f"i_{k}": run.data[i] for k, i in SUPPLIES.items()},
                        **{p: run.data[p] for p in probes})
    if not whole:
        if args.window:
            # a window end given at the run's end (to 15 digits) is taken as that end
            t1, t2 = (min(max(x, run.time[0]), run.time[-1]) if
                      min(abs(x - run.time[0]), abs(x - run.time[-1])) < 1e-12 else x
                      for x in args.window)
            q = charges(run, t1, t2)
            for k, v in q.items():
                print(f"window {t1 * 1e6:.6f} to {t2 * 1e6:.6f} us: charge {k} {v:.9e} C")
            vth = hp["vdd"] / 2
            n1 = int(math.ceil(t1 / tclk - 0.5))
            times = [(n + 0.5 + a) * tclk for n in range(n1, int(t2 / tclk))
                     for a in CHECK_AT if (n + 0.5 + a) * tclk <= t2]
            bits = "".join("".join(str(int(b)) for b in level_at(w["time"], w[o], times, o)
                                   > vth) + " " for o in OUTPUTS)
            print(f"window levels at {len(times)} check times, {', '.join(OUTPUTS)}: {bits}")
            rises = [count_rises(w["time"], w[c], vth, t1, t2, c) for c in CONTROLS]
            print(f"window rising edges, {', '.join(CONTROLS)}: "
                  + " ".join(map(str, rises)))
        return 0

    # ---- the figures ----
    t1, t2 = p["tw1"], p["tw2"]
    q = charges(run, t1, t2)
    uw = {"vdd": q["vdd"] / (t2 - t1) * hp["vdd"] * 1e6,
          "logic": q["logic"] / (t2 - t1) * hp["vdd"] * 1e6,
          "vref": q["vref"] / (t2 - t1) * hp["vref"] * 1e6}
    timing = Timing(tper=tclk, nc0=int(round(p["n0"])), nfirst=int(round(p["nfirst"])),
                    nlast=int(round(p["nlast"])), vth=hp["vdd"] / 2)
    logic = check_logic(w, timing)
    st = sampling_timing(w, timing)
    for line in logic.mismatches:
        print(f"mismatch: {line}")
    for name, (got, want) in logic.edges.items():
        if got != want:
            print(f"edges: {name} rose {got} times, {want} intended")
    print(f"codes: CAL_A {logic.codes[0]}{' (bit 5 flipped)' if logic.flipped else ''}, "
          f"CAL_B {logic.codes[1]}, offset {logic.offset}, RUN {', '.join(map(str, logic.codes[2:]))}")
    print(f"vdd_uw = {uw['vdd']:.6f}")
    print(f"logic_uw = {uw['logic']:.6f}")
    print(f"vref_uw = {uw['vref']:.6f}")
    print(f"total_uw = {uw['vdd'] + uw['logic'] + uw['vref']:.6f}")
    print(f"logic_checks = {logic.checks}")
    print(f"logic_edge_errors = {logic.edge_errors}")
    print(f"logic_errors = {logic.errors}")
    for name in ("trk_wait_cycles", "trk_fall_ns", "cmp_first_ns"):
        print(f"{name} = {st[name]:.6f}")
    print(f"restarts = {len(run.restarts)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SegmentError, ValueError, OSError, KeyError) as e:
        print(f"power: {e}", file=sys.stderr)
        sys.exit(1)
