"""sar_logic's outputs in a transient against the conversion timing and the run's own decisions.

Clock: rising edge n at (n + 1/2) T, falling edge at (n + 1) T. After reset, conversions of 13
cycles c0..c12 start at edge nc0: CAL_A (m = 0), CAL_B (m = 1), then RUN conversions.

- TRK high from c0's rising edge to c1's falling edge, except in CAL_B.
- CMP_CLK high in the high half of c2..c11.
- Bit k of the plates (k = 8 down to 0) is set at the falling edge of c(10 - k): DP[k] if that
  decision is 1, else DN[k]. DP and DN are low while TRK is high and clear at c0 (in CAL_B,
  whose c0 has no TRK, at c0's falling edge). The decision of c11 is the code's LSB.
- In CAL_A, if the code's bits 9..5 are all 1 or all 0, bit 4's plates swap at c11's falling
  edge: the plates then stand for the code with bit 5 flipped, 32 LSB toward mid-scale, and
  that code is the one CAL_B is compared with.
- D changes at c11's falling edge to the code just converted less the offset, clipped to
  0..1023: CAL_A's (flipped) code as it is, CAL_B's less the offset loaded at that edge, RUN
  codes less the offset. offset = CAL_B's code - (CAL_A's flipped code with its LSB set),
  held to -16..15. D is 0 before CAL_A's c11.
- EQ high in c12 of CAL_A only, EOC high in c12 of RUN conversions only.

Decision j (0..9, MSB first) of conversion m is read from the SR latch outputs CMPP and CMPN
0.9 T after the rising edge of c(j+2), in that cycle's low half, where the latch holds it;
equal outputs read as 1, as in the logic (both high: both comparator outputs fell, a tie; an
undecided comparator leaves the previous decision in the latch, which is read as it is).
Every output is checked 0.4 T and 0.9 T after each rising edge from edge nfirst to edge nlast;
every rising crossing of each control (TRK, CMP_CLK, EOC, EQ, DP, DN) between edge nfirst and
0.95 T after edge nlast is counted on the simulator's own points against the count that the
expected sequence makes.
"""

from dataclasses import dataclass, field

import numpy as np

from .wave import check_wave, count_rises, first_crossing, level_at

CONTROLS = (["trk", "cmp_clk", "eoc", "eq"] + [f"dp{k}" for k in range(9)]
            + [f"dn{k}" for k in range(9)])
OUTPUTS = CONTROLS + [f"d{k}" for k in range(10)]
LATCH = ["cmpp", "cmpn"]
CYCLES = 13
CHECK_AT = (0.4, 0.9)        # check times after each rising edge, in periods
READ_AT = 0.9                # decision read after the rising edge of its cycle, in periods


@dataclass
class Timing:
    tper: float              # clock period, s
    nc0: int                 # edge of CAL_A's c0
    nfirst: int              # first checked edge
    nlast: int               # last checked edge
    vth: float               # logic threshold, V

    def edge(self, n):
        """Time of rising edge n."""
        return (n + 0.5) * self.tper

    def __post_init__(self):
        if not self.tper > 0 or not self.vth > 0:
            raise ValueError("timing: period and threshold must be positive")
        if not self.nfirst <= self.nc0 <= self.nlast:
            raise ValueError(f"timing: edges {self.nfirst}, {self.nc0}, {self.nlast} "
                             "are not first <= c0 <= last")


@dataclass
class LogicResult:
    codes: list              # the decisions of each conversion, as codes
    flipped: bool            # CAL_A's bits 9..5 all equal: bit 5 flipped
    offset: int
    dout: list               # expected D after each conversion's c11
    checks: int = 0
    mismatches: list = field(default_factory=list)
    edges: dict = field(default_factory=dict)     # control -> (counted, intended)

    @property
    def edge_errors(self):
        return sum(abs(a - b) for a, b in self.edges.values())

    @property
    def errors(self):
        return len(self.mismatches) + self.edge_errors


def _clip(x, lo, hi):
    return max(lo, min(hi, x))


def conversions(timing):
    """Number of conversions whose cycles the checked span reaches."""
    return (timing.nlast - timing.nc0) // CYCLES + 1


def read_decisions(t, cmpp, cmpn, timing, nconv):
    """Codes of conversions 0..nconv-1 from the latch outputs."""
    t, p = check_wave(t, cmpp, "cmpp")
    _, n = check_wave(t, cmpn, "cmpn")
    codes = []
    for m in range(nconv):
        edges = [timing.nc0 + CYCLES * m + j + 2 for j in range(10)]
        times = [timing.edge(e) + READ_AT * timing.tper for e in edges]
        vp = level_at(t, p, times, "cmpp")
        vn = level_at(t, n, times, "cmpn")
        code = 0
        for a, b in zip(vp, vn):
            code = 2 * code + int(a > timing.vth or b < timing.vth)
        codes.append(code)
    return codes


def calibration(codes):
    """(flipped, offset, dout list) from the conversions' codes (CAL_A, CAL_B, RUN...)."""
    if len(codes) < 2:
        raise ValueError("calibration: CAL_A and CAL_B codes needed")
    for c in codes:
        if not 0 <= c <= 1023:
            raise ValueError(f"calibration: code {c} outside 0..1023")
    a = codes[0]
    flipped = (a >> 5) in (0, 31)
    af = a ^ 32 if flipped else a
    offset = _clip(codes[1] - (af | 1), -16, 15)
    dout = [af] + [_clip(c - offset, 0, 1023) for c in codes[1:]]
    return flipped, offset, dout


def expected(codes, timing):
    """[(edge, half, {output: bit})] at every check time, from the conversions' codes."""
    flipped, _, dout = calibration(codes)
    # CAL_A's plates after its c11: bit 4 swapped when the code's bit 5 is flipped
    a_final = codes[0] ^ 32 if flipped else codes[0]
    rows = []
    for n in range(timing.nfirst, timing.nlast + 1):
        for h in range(len(CHECK_AT)):
            out = {name: 0 for name in OUTPUTS}
            if n >= timing.nc0:
                m, j = divmod(n - timing.nc0, CYCLES)
                if m >= len(codes):
                    raise ValueError(f"expected: edge {n} is in conversion {m}, "
                                     f"only {len(codes)} codes")
                low = h == 1                # the check after this cycle's falling edge
                trk = m != 1 and (j == 0 or (j == 1 and not low))
                out["trk"] = int(trk)
                out["cmp_clk"] = int(2 <= j <= 11 and not low)
                out["eq"] = int(m == 0 and (j == 12 or (j == 11 and low)))
                out["eoc"] = int(m >= 2 and j == 12)
                after_c11 = j == 12 or (j == 11 and low)
                d = dout[m] if after_c11 else (dout[m - 1] if m > 0 else 0)
                for k in range(10):
                    out[f"d{k}"] = (d >> k) & 1
                if not trk:
                    if m == 1 and j == 0 and not low:
                        pattern, set_bits = a_final, range(9)      # CAL_A's, not yet cleared
                    else:
                        pattern = codes[m]
                        if m == 0 and flipped and after_c11:
                            pattern = a_final
                        set_bits = [k for k in range(9)
                                    if j > 10 - k or (j == 10 - k and low)]
                    for k in set_bits:
                        b = (pattern >> (k + 1)) & 1
                        out[f"dp{k}"] = b
                        out[f"dn{k}"] = 1 - b
            rows.append((n, h, out))
    return rows


def intended_rises(rows):
    """{control: rising edges that the expected sequence makes, from all low}."""
    last = {c: 0 for c in CONTROLS}
    count = {c: 0 for c in CONTROLS}
    for _, _, out in rows:
        for c in CONTROLS:
            count[c] += int(out[c] > last[c])
            last[c] = out[c]
    return count


def check_logic(waves, timing):
    """LogicResult of `waves` ({'time': t, output and latch names: v}) against the timing."""
    missing = [n for n in ["time"] + OUTPUTS + LATCH if n not in waves]
    if missing:
        raise ValueError("logic check: missing " + ", ".join(missing))
    t = np.asarray(waves["time"], dtype=float)
    t0 = timing.edge(timing.nfirst)
    t1 = timing.edge(timing.nlast) + 0.95 * timing.tper
    if t[0] > t0 or t[-1] < t1:
        raise ValueError(f"logic check: waveforms run {t[0]:.6g} to {t[-1]:.6g} s, the "
                         f"checks {t0:.6g} to {t1:.6g} s")
    codes = read_decisions(t, waves["cmpp"], waves["cmpn"], timing, conversions(timing))
    flipped, offset, dout = calibration(codes)
    result = LogicResult(codes, flipped, offset, dout)
    rows = expected(codes, timing)
    times = [timing.edge(n) + CHECK_AT[h] * timing.tper for n, h, _ in rows]
    for name in OUTPUTS:
        got = level_at(t, waves[name], times, name) > timing.vth
        for (n, h, out), g in zip(rows, got):
            result.checks += 1
            if int(g) != out[name]:
                result.mismatches.append(f"{name} after edge {n}, "
                                         f"{CHECK_AT[h]:g} T: {int(g)}, expected {out[name]}")
    want = intended_rises(rows)
    for name in CONTROLS:
        result.edges[name] = (count_rises(t, waves[name], timing.vth, t0, t1, name), want[name])
    planned = len(OUTPUTS) * len(rows)
    if result.checks != planned:
        raise ValueError(f"logic check: {result.checks} checks ran, {planned} planned")
    return result


def sampling_timing(waves, timing):
    """Reset and sampling timing (DR7, DR11) from `waves` with time, rst_sync, clk, trk, cmp_clk.

    trk_wait_cycles: periods from the synchronised reset's release to the first TRK rise;
    trk_fall_ns: first TRK fall after the falling clock edge that ends c1 (the first falling
    CLK crossing from a quarter period before that TRK fall); cmp_first_ns: first CMP_CLK rise
    after that TRK fall.
    """
    missing = [n for n in ("time", "rst_sync", "clk", "trk", "cmp_clk") if n not in waves]
    if missing:
        raise ValueError("sampling timing: missing " + ", ".join(missing))
    t, vth, tper = waves["time"], timing.vth, timing.tper
    t_sync = first_crossing(t, waves["rst_sync"], vth, True, name="rst_sync")
    t_rise = first_crossing(t, waves["trk"], vth, True, name="trk")
    t_fall = first_crossing(t, waves["trk"], vth, False, after=t_rise, name="trk")
    t_clk = first_crossing(t, waves["clk"], vth, False, after=t_fall - 0.25 * tper, name="clk")
    t_cmp = first_crossing(t, waves["cmp_clk"], vth, True, after=t_fall, name="cmp_clk")
    return {"trk_wait_cycles": (t_rise - t_sync) / tper,
            "trk_fall_ns": (t_fall - t_clk) * 1e9,
            "cmp_first_ns": (t_cmp - t_fall) * 1e9}
