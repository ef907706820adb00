"""ngspice binary raw files, as `ngspice -b -r FILE` writes them: one transient plot, real.

ngspice writes the file point by point as each time point is accepted, and on a normal end
rewrites the header's point count. A run that stopped may leave that count short of the points
written; the points are read from the file's length, and every one of them must be whole and
finite. Anything else (a second plot, complex data, a torn last point, a name not in the file)
raises ValueError naming the file.
"""

import os
import re

import numpy as np

_VAR = re.compile(r"\t(\d+)\t(\S+)\t(\S+)")


class Raw:
    """names: the variables in file order (lower case); data: points x variables, float64."""

    def __init__(self, path, names, kinds, data, header_points):
        self.path = path
        self.names = names
        self.kinds = kinds
        self.data = data
        self.header_points = header_points
        self._col = {n: i for i, n in enumerate(names)}

    def __len__(self):
        return self.data.shape[0]

    def __contains__(self, name):
        return name.lower() in self._col

    def vector(self, name):
        """One variable over every point; ValueError if the file has no such variable."""
        i = self._col.get(name.lower())
        if i is None:
            raise ValueError(f"{self.path}: no variable {name}")
        return self.data[:, i]

    @property
    def time(self):
        return self.vector("time")

    def last(self):
        """{name: value} at the last point."""
        if not len(self):
            raise ValueError(f"{self.path}: no point")
        row = self.data[-1]
        return {n: float(row[i]) for i, n in enumerate(self.names)}


def read_raw(path):
    """The binary raw file at `path` as a Raw."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise ValueError(f"{path}: cannot read raw file ({e})") from None
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        if b"Values:\n" in blob:
            raise ValueError(f"{path}: an ASCII raw file; a binary one is expected")
        raise ValueError(f"{path}: no 'Binary:' section (empty or not a raw file)")
    try:
        header = blob[:mark].decode("ascii")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: header is not text") from None
    fields = {}
    lines = header.split("\n")
    k = 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        key, _, value = lines[k].partition(":")
        fields[key.strip().lower()] = value.strip()
        k += 1
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise ValueError(f"{path}: header has no '{key}' line")
    if fields["flags"].split()[0].lower() != "real":
        raise ValueError(f"{path}: flags '{fields['flags']}', only real data is read")
    try:
        nvar = int(fields["no. variables"])
        npts = int(fields["no. points"])
    except ValueError:
        raise ValueError(f"{path}: variable or point count is not a number") from None
    names, kinds = [], []
    for line in lines[k + 1:]:
        if not line.strip():
            continue
        m = _VAR.fullmatch(line.rstrip())
        if not m or int(m.group(1)) != len(names):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(m.group(2).lower())
        kinds.append(m.group(3).lower())
    if len(names) != nvar or nvar < 1:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {nvar}")
    if names[0] != "time":
        raise ValueError(f"{path}: first variable is {names[0]!r}, not time (not a transient)")
    body = blob[mark + len(b"Binary:\n"):]
    record = 8 * nvar
    # a second plot would follow as another header: its text breaks the record count or values
    if b"Plotname:" in body:
        raise ValueError(f"{path}: more than one plot")
    if len(body) % record:
        raise ValueError(f"{path}: {len(body)} data bytes is no whole number of "
                         f"{nvar}-variable points (torn last point)")
    points = len(body) // record
    if npts > points:
        raise ValueError(f"{path}: header says {npts} points, the file holds {points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, nvar)
    bad = ~np.isfinite(data)
    if bad.any():
        p, v = np.argwhere(bad)[0]
        raise ValueError(f"{path}: {names[v]} is not finite at point {p}")
    t = data[:, 0]
    if points > 1 and not np.all(np.diff(t) > 0):
        p = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"{path}: time does not increase at point {p + 1}")
    return Raw(path, names, kinds, data, npts)
