"""A long transient run as segments, each restarted from the last accepted point of the one before.

ngspice 45 evaluates the kit's PSP devices (OSDI) at the last Newton iterate, so one Newton
attempt that fails at a step ends the run ('timestep too small'); a fresh transient from the
last accepted solution goes on (doc/notes/sar10-power-convergence.md). A deck template is run
from t_start to t_end in planned segments; each segment is one ngspice run whose sources are
shifted by the segment's start (the template's parameter tseg) and whose circuit nodes start
from the previous segment's last point as .ic (not uic: the operating point settles the
devices' internal nodes, which .ic cannot name). When a run stops short of its segment's end
with a convergence failure, the next run starts from the last point that the stopped run's
raw file holds, up to a number of restarts; any other failure raises SegmentError.
"""

import math
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .rawfile import read_raw

# messages of a transient that stopped for want of convergence
STOP = re.compile(r"timestep too small|non-convergence|iteration limit|"
                  r"transient op failed|transient solution failed", re.I)
# what ngspice adds after such a stop; alone, it voids the run
ABORTED = re.compile(r"simulation\(s\) aborted", re.I)
# any other line that voids a run
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|"
                   r"no such command|is not a valid .* line|^\s*undefined parameter|"
                   r"unable to open|unknown subckt|could not find|cannot open|"
                   r"ic on non-existent node|"
                   r"^\s*too (few|many) parameters", re.I)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     re.I)


class SegmentError(RuntimeError):
    pass


# ---- the deck ---------------------------------------------------------------------------------

def spice_value(expr, names):
    """Value of a .param expression: numbers with SPICE suffixes, names, + - * / ( ),
    ceil, floor, abs, sqrt, min, max."""
    e = expr.strip()
    if e.startswith("{") and e.endswith("}"):
        e = e[1:-1]

    def number(m):
        scale = _SUFFIX.get((m.group(2) or "").lower(), 1.0)
        return repr(float(m.group(1)) * scale)

    e = _NUMBER.sub(number, e)
    if re.search(r"[^\w\s.+\-*/(),]", e) or "__" in e:
        raise SegmentError(f"parameter expression not understood: {expr!r}")
    space = {"ceil": math.ceil, "floor": math.floor, "abs": abs, "sqrt": math.sqrt,
             "min": min, "max": max}
    space.update(names)
    try:
        return float(eval(e, {"__builtins__": {}}, space))  # noqa: S307 (checked above)
    except Exception as ex:
        raise SegmentError(f"parameter expression {expr!r}: {ex}") from None


def deck_params(text, given):
    """{name: value} of the deck's .param lines, evaluated in order after `given`."""
    names = dict(given)
    for line in text.splitlines():
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.*?)\s*(\$.*)?$", line, re.I)
        if m:
            names[m.group(1).lower()] = spice_value(m.group(2), names)
    return names


def header_params(header_text):
    """{name: value} of the header's `.param name=value` lines (vdd, vref and the corner's)."""
    names = {}
    for line in header_text.splitlines():
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if m:
            names[m.group(1).lower()] = spice_value(m.group(2), names)
    return names


def _cards(text):
    """Lines with continuations joined, comments dropped."""
    cards = []
    for line in text.splitlines():
        s = line.split(" $ ")[0].rstrip() if " $ " in line else line.rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and cards:
            cards[-1] += " " + s.lstrip()[1:]
        else:
            cards.append(s.strip())
    return cards


def _lib_section(path, section):
    text = Path(path).read_text(errors="replace")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not m:
        raise SegmentError(f"{path}: no section {section}")
    return m.group(1)


def definitions(files, root):
    """(defined subcircuit names, [(file, instance, subcircuit)]) of SPICE files and what they
    include (.include, .lib FILE SECTION), all lower case. `files`: [(name, text, folder)]."""
    defined, used, seen = set(), [], set()
    todo = list(files)
    while todo:
        name, text, folder = todo.pop()
        for card in _cards(text.replace("$ROOT", str(root))):
            words = card.split()
            key = words[0].lower()
            if key == ".subckt" and len(words) > 1:
                defined.add(words[1].lower())
            elif key == ".include" and len(words) > 1:
                path = (Path(folder) / words[1].strip("\"'")).resolve()
                if (path, None) not in seen:
                    seen.add((path, None))
                    if not path.is_file():
                        raise SegmentError(f"{name}: included file {path} does not exist")
                    todo.append((str(path), path.read_text(errors="replace"), path.parent))
            elif key == ".lib" and len(words) > 2:
                path = (Path(folder) / words[1].strip("\"'")).resolve()
                if (path, words[2].lower()) not in seen:
                    seen.add((path, words[2].lower()))
                    if not path.is_file():
                        raise SegmentError(f"{name}: library {path} does not exist")
                    todo.append((f"{path} {words[2]}", _lib_section(path, words[2]),
                                 path.parent))
            elif key.startswith("x") and len(words) > 1:
                plain = [w for w in words[1:] if "=" not in w]
                if plain:
                    used.append((name, words[0], plain[-1].lower()))
    return defined, used


def undefined_subckts(files, root, checked):
    """[(file, instance, subcircuit)] of instances in files whose name is in `checked` (the
    deck and the project's own netlists) that no file defines."""
    defined, used = definitions(files, root)
    return [(f, i, s) for f, i, s in used if s not in defined and f in checked]


def _num(x):
    """A number for the deck, to 15 digits."""
    return f"{float(x):.15g}"


def fill_segment(template, header, netlist, root, tseg, tend, ic=None, saves=None,
                 options="", tstep=5e-9, tmax=20e-9):
    """The deck of one segment: the template with the run's header and netlist after its title,
    tseg set, `options`, the saved vectors, .ic for each node of `ic` and the transient from 0
    to tend - tseg (times on the whole run's axis)."""
    lines = template.replace("$ROOT", str(root)).splitlines()
    for bad in (".tran", ".control", ".ic", ".save", ".options", ".option"):
        if any(ln.strip().lower().startswith(bad + " ") or ln.strip().lower() == bad
               for ln in lines):
            raise SegmentError(f"deck template holds its own {bad}: the segments set it")
    hits = [k for k, ln in enumerate(lines) if re.match(r"\s*\.param\s+tseg\s*=", ln, re.I)]
    if len(hits) != 1:
        raise SegmentError(f"deck template: {len(hits)} '.param tseg' lines, one expected")
    lines[hits[0]] = f".param tseg = {_num(tseg)}   $ this segment's start"
    ends = [k for k, ln in enumerate(lines) if ln.strip().lower() == ".end"]
    if len(ends) != 1:
        raise SegmentError("deck template: no single .end line")
    if not tend > tseg:
        raise SegmentError(f"segment from {tseg} to {tend} s is empty")
    add = []
    if options:
        add.append(f".options {options}")
    if saves:
        add += [".save " + " ".join(saves[k:k + 8]) for k in range(0, len(saves), 8)]
    if ic:
        items = [f"v({n})={_num(v)}" for n, v in ic.items()]
        add += [".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6)]
    add.append(f".tran {_num(tstep)} {_num(tend - tseg)} 0 {_num(tmax)}")
    body = lines[:1] + [f".include {header}", f".include {netlist}"] + lines[1:ends[0]]
    return "\n".join(body + add + [".end"]) + "\n"


def classify(log):
    """(stop lines, error lines) of an ngspice log. 'simulation(s) aborted' follows a stop;
    without a convergence message it is an error."""
    stops, errors, aborted = [], [], []
    for line in log.splitlines():
        if STOP.search(line):
            stops.append(line.strip()[:200])
        elif ABORTED.search(line):
            aborted.append(line.strip()[:200])
        elif ERROR.search(line):
            errors.append(line.strip()[:200])
    if aborted and not stops:
        errors += aborted
    return stops, errors


def data_rows(log):
    """The points that ngspice says it wrote ('No. of Data Rows : N'); None if it says none."""
    rows = re.findall(r"^\s*No\. of Data Rows\s*:\s*(\d+)\s*$", log, re.M)
    if len(rows) > 1:
        raise SegmentError("more than one 'No. of Data Rows' line: more than one analysis")
    return int(rows[0]) if rows else None


def restart_nodes(raw):
    """Names of the circuit nodes whose voltages a raw file holds: voltages less the devices'
    internal nodes (names with '#'), as v(node) -> node."""
    nodes = []
    for name, kind in zip(raw.names, raw.kinds):
        if kind == "voltage" and "#" not in name:
            m = re.fullmatch(r"v\((.+)\)", name)
            nodes.append(m.group(1) if m else name)
    if not nodes:
        raise SegmentError(f"{raw.path}: no node voltages")
    return nodes


# ---- the runs ---------------------------------------------------------------------------------

@dataclass
class Restart:
    time: float             # on the whole run's axis, s
    segment: str            # the run that stopped
    message: str            # its stop message

    @property
    def node(self):
        """The node that ngspice's stop message names, or '?'."""
        m = re.search(r'trouble with node "?([^"\s]+)', self.message)
        return m.group(1) if m else "?"


@dataclass
class SegmentRun:
    time: np.ndarray = None                     # the whole run's axis, s
    data: dict = field(default_factory=dict)    # measured name -> values
    restarts: list = field(default_factory=list)
    runs: list = field(default_factory=list)    # (name, tseg, t reached, CPU s)
    final: dict = None                          # node -> voltage at the end

    @property
    def cpu(self):
        return sum(r[3] for r in self.runs)


def _cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_segments(make_deck, run_dir, t_start, t_end, cuts, measure, ic=None, nodes=None,
                 max_restarts=10, simulator=("ngspice", "-b"), report=print, prefix="seg"):
    """Run make_deck(tseg, tend, ic, saves) -> deck text from t_start to t_end, cut at `cuts`.

    measure: the raw file's names kept for the whole run (lower case, e.g. 'v(xadc.trk)').
    ic: {node: V} at t_start (None: the deck's own operating point). nodes: the circuit nodes
    to carry from segment to segment (None: saved all in the first run and taken from it).
    Each run's raw file is read and deleted; the decks and logs stay in run_dir.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    span = t_end - t_start
    if not span > 0:
        raise SegmentError(f"run from {t_start} to {t_end} s is empty")
    eps = 1e-9 * span
    bounds = sorted(c for c in cuts if t_start + eps < c < t_end - eps) + [t_end]
    measure = [m.lower() for m in measure]
    out = SegmentRun()
    times, pieces = [], {m: [] for m in measure}
    t, state, k = t_start, ic, 0
    while t < t_end - eps:
        tend = next(b for b in bounds if b > t + eps)
        name = f"{prefix}{k:03d}"
        k += 1
        saves = None
        if nodes is not None:
            saves = measure + [f"v({n})" for n in nodes if f"v({n})" not in measure]
        deck, raw_path, log_path = (run_dir / f"{name}.{x}" for x in ("sp", "raw", "log"))
        deck.write_text(make_deck(t, tend, state, saves))
        raw_path.unlink(missing_ok=True)
        cpu0 = _cpu()
        with open(log_path, "w") as logf:
            rc = subprocess.run([*simulator, "-r", raw_path.name, deck.name], cwd=run_dir,
                                stdout=logf, stderr=subprocess.STDOUT).returncode
        cpu = _cpu() - cpu0
        log = log_path.read_text(errors="replace")
        stops, errors = classify(log)
        if errors:
            raise SegmentError(f"{log_path}: ngspice error: " + "; ".join(errors[:3]))
        if not raw_path.is_file():
            raise SegmentError(f"{log_path}: ngspice exit {rc}, no raw file {raw_path.name}")
        try:
            raw = read_raw(raw_path)
        except ValueError as e:
            raise SegmentError(str(e)) from None
        if len(raw) < 1:
            raise SegmentError(f"{raw_path}: no time point")
        rows = data_rows(log)
        if rows != len(raw):
            raise SegmentError(f"{raw_path}: {len(raw)} points, the log says {rows} "
                               f"accepted ({log_path})")
        missing = [m for m in measure if m not in raw]
        if missing:
            raise SegmentError(f"{raw_path}: no {', '.join(missing[:5])}")
        if nodes is None:
            nodes = restart_nodes(raw)
        rel = raw.time
        if abs(rel[0]) > eps:
            raise SegmentError(f"{raw_path}: starts at {rel[0]} s, not 0")
        reached = t + rel[-1]
        ended = rel[-1] >= (tend - t) - eps
        out.runs.append((name, t, reached, cpu))
        if ended:
            if rc != 0 or stops:
                raise SegmentError(f"{log_path}: reached its end, but ngspice exit {rc}"
                                   + ("; " + stops[0] if stops else ""))
        else:
            if not stops:
                raise SegmentError(f"{log_path}: stopped at {reached:.6g} s short of "
                                   f"{tend:.6g} s with no convergence message (exit {rc})")
            if not rel[-1] > eps:
                raise SegmentError(f"{log_path}: stopped at its start, {t:.6g} s, with no "
                                   f"point accepted; a restart there would repeat it: "
                                   + stops[0])
            out.restarts.append(Restart(reached, name, stops[0]))
            # ngspice's own words stay in the log: a checker that reads this output takes
            # them for a failed run
            report(f"{name}: stopped at {reached * 1e6:.6f} us short of its end (node "
                   f"{out.restarts[-1].node}); restart {len(out.restarts)} of at most "
                   f"{max_restarts} from there")
            if len(out.restarts) > max_restarts:
                raise SegmentError(f"more than {max_restarts} restarts; the last at "
                                   f"{reached:.6g} s ({log_path})")
        keep = slice(0, None) if not times else slice(1, None)   # a restart's t = 0 is its .op
        times.append(t + rel[keep])
        for m in measure:
            pieces[m].append(raw.vector(m)[keep])
        last = raw.last()
        missing = [n for n in nodes if f"v({n})" not in last]
        if missing:
            raise SegmentError(f"{raw_path}: no node {', '.join(missing[:5])} for the restart")
        state = {n: last[f"v({n})"] for n in nodes}
        del raw
        raw_path.unlink()
        t = reached if not ended else tend
    out.time = np.concatenate(times)
    out.data = {m: np.concatenate(pieces[m]) for m in measure}
    out.final = state
    if not np.all(np.diff(out.time) > 0):
        raise SegmentError("the segments' times do not increase where they join")
    return out


def write_ic(path, ic, t):
    """A node-voltage file: a comment with the time, then `node value` a line."""
    Path(path).write_text(f"* node voltages at {_num(t)} s\n"
                          + "".join(f"{n} {_num(v)}\n" for n, v in ic.items()))


def read_ic(path):
    """(time, {node: V}) of a file that write_ic wrote."""
    lines = Path(path).read_text().splitlines()
    m = re.fullmatch(r"\* node voltages at (\S+) s", lines[0]) if lines else None
    if not m:
        raise SegmentError(f"{path}: no node-voltage header")
    ic = {}
    for i, line in enumerate(lines[1:], 2):
        w = line.split()
        try:
            if len(w) != 2:
                raise ValueError
            ic[w[0]] = float(w[1])
        except ValueError:
            raise SegmentError(f"{path}:{i}: not 'node value': {line!r}") from None
        if not math.isfinite(ic[w[0]]):
            raise SegmentError(f"{path}:{i}: not finite")
    if not ic:
        raise SegmentError(f"{path}: no node")
    return float(m.group(1)), ic


