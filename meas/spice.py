"""Figures of an ngspice log: the `name = number` lines of its echo and print output.

A line `name = value` whose value is not one finite number (nan, a unit, a second field) is kept
as garbled: it is no figure, and `require` names it. A .meas result line (`name = number`
followed by `targ=`, `trig=` or `at=` fields) is neither: benches print the figures they give. A name given two different values fails.
"""

import os
import re

_NAME = r"[A-Za-z_@][\w.@#:\[\]()]*"
_NUM = r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?"
_FIGURE = re.compile(rf"\s*({_NAME})\s*=\s*({_NUM})\s*")
_ASSIGN = re.compile(rf"\s*({_NAME})\s*=(.*)")
# a .meas result line (`name = number targ= number trig= number`, `... at= number`): not a figure
_MEAS = re.compile(rf"\s*{_NAME}\s*=\s*{_NUM}(?:\s+\w+\s*=\s*{_NUM})+\s*")


class Figures(dict):
    """name -> float; `garbled` holds name -> (line number, line) of the unparsed ones."""

    def __init__(self, source):
        super().__init__()
        self.source = source
        self.garbled = {}


def _text(text_or_path):
    if isinstance(text_or_path, os.PathLike) or (
            isinstance(text_or_path, str) and "\n" not in text_or_path
            and "=" not in text_or_path):
        path = os.fspath(text_or_path)
        try:
            with open(path, encoding="utf-8", errors="replace") as f:
                return f.read(), path
        except OSError as e:
            raise ValueError(f"{path}: cannot read log ({e})") from None
    if isinstance(text_or_path, str):
        return text_or_path, "log text"
    raise ValueError(f"read_figures: a path or the log's text expected, got {type(text_or_path)}")


def read_figures(text_or_path):
    """Figures of an ngspice log given as its text or its path."""
    text, source = _text(text_or_path)
    if not text.strip():
        raise ValueError(f"{source}: empty log")
    figs = Figures(source)
    for i, line in enumerate(text.splitlines(), 1):
        m = _FIGURE.fullmatch(line)
        if m:
            name, value = m.group(1), float(m.group(2))
            if name in figs and figs[name] != value:
                raise ValueError(f"{source}:{i}: {name} = {value!r}, "
                                 f"but {figs[name]!r} before")
            figs[name] = value
            continue
        m = _ASSIGN.fullmatch(line)
        if m and not _MEAS.fullmatch(line):
            figs.garbled.setdefault(m.group(1), (i, line.strip()))
    for name in set(figs) & set(figs.garbled):
        i, line = figs.garbled[name]
        raise ValueError(f"{source}:{i}: {name} garbled ({line!r}), but {figs[name]!r} elsewhere")
    return figs


def require(figs, names):
    """{name: value} of `names` in figs; ValueError naming each one missing or garbled."""
    if isinstance(names, str):
        names = [names]
    garbled = getattr(figs, "garbled", {})
    missing = []
    for name in names:
        if name in figs:
            continue
        if name in garbled:
            i, line = garbled[name]
            missing.append(f"{name} (garbled, line {i}: {line!r})")
        else:
            missing.append(name)
    if missing:
        source = getattr(figs, "source", "figures")
        raise ValueError(f"{source}: missing {', '.join(missing)}")
    return {name: figs[name] for name in names}
