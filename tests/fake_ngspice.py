"""A stand-in for `ngspice -b -r RAW DECK` in the tests of meas.segments: no circuit, known answers.

Reads the deck's tseg, .tran, .ic and .save; writes a binary raw file with time every 1 ns and
v(a) = (tseg + t) * 1e6 (the sources' shift), v(b) = b(0) + t * 1e6 with b(0) from .ic (0 without:
the state carried), an internal node v(x1.m1#gp) and i(vvdd) = -1 uA. FAKE_STOP: whole-run times
at which it stops once each with ngspice's message (recorded in fake_stops in the run folder).
FAKE_MODE: 'always' (stops 2.5 ns into every run), 'stuck' (stops with only t = 0),
'error' (an error line), 'silent' (ends short with no message), 'torn' (a torn raw file),
'rows' (the log's point count one more than written).
"""

import os
import re
import sys

import numpy as np


def main(argv):
    raw = argv[argv.index("-r") + 1]
    deck = open(argv[-1]).read()
    tseg = float(re.search(r"^\.param tseg = (\S+)", deck, re.M).group(1))
    tstop = float(re.search(r"^\.tran \S+ (\S+) 0 \S+", deck, re.M).group(1))
    ic_text = " ".join(ln for ln in deck.splitlines() if ln.startswith(".ic "))
    ic = {n: float(v) for n, v in re.findall(r"v\(([^)]+)\)=(\S+)", ic_text)}
    mode = os.environ.get("FAKE_MODE", "")
    t = np.append(np.arange(0, tstop, 1e-9), tstop)
    t = t[np.concatenate(([True], np.diff(t) > 1e-15))]
    stop_msg = None
    done_path = "fake_stops"
    done = open(done_path).read().split() if os.path.exists(done_path) else []
    for s in os.environ.get("FAKE_STOP", "").split(","):
        if s and s not in done and tseg < float(s) < tseg + tstop:
            t = t[t < float(s) - tseg]
            stop_msg = f"time = {t[-1] + 1e-9:g}"
            with open(done_path, "a") as f:
                f.write(s + "\n")
            break
    if mode == "always":
        t = t[t <= 2.5e-9]
        stop_msg = "always"
    elif mode == "stuck":
        t = t[:1]
        stop_msg = "stuck"
    elif mode == "silent":
        t = t[: len(t) // 2]
    names = ["time", "v(a)", "v(b)", "v(x1.m1#gp)", "i(vvdd)"]
    kinds = ["time", "voltage", "voltage", "voltage", "current"]
    data = np.column_stack([t, (tseg + t) * 1e6, ic.get("b", 0.0) + t * 1e6,
                            0.3 + 0 * t, -1e-6 + 0 * t])
    head = ["Title: fake", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(t)}     ", "Variables:"]
    head += [f"\t{k}\t{n}\t{kd}" for k, (n, kd) in enumerate(zip(names, kinds))]
    blob = ("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    if mode == "torn":
        blob += b"\0" * 9
    open(raw, "wb").write(blob)
    print(f'binary raw file "{raw}"')
    if mode == "error":
        print("Error: unknown subckt: xbad a b nothere")
    if stop_msg:
        print(f"doAnalyses: TRAN:  Timestep too small; {stop_msg}, timestep = 2.5e-20: "
              'trouble with node "a"')
        print("run simulation(s) aborted")
    print(f"No. of Data Rows : {len(t) + (mode == 'rows')}")
    return 1 if stop_msg else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
