"""doc/plots.py runs on tests/cases inputs and writes 600 x 400 PNGs; garbled inputs fail."""

import importlib.util
import struct
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

PLOTS = ROOT / "doc" / "plots.py"
RUN = ["--run", "tests/cases (synthetic)"]


_spec = importlib.util.spec_from_file_location("plots", PLOTS)
_plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_plots)


def plots(*args):
    """doc/plots.py's main in this process (one matplotlib start for the suite): exit status."""
    try:
        return _plots.main([str(a) for a in args])
    except SystemExit as e:                     # argparse on a bad command line
        return e.code


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n" and head[12:16] == b"IHDR"
    return struct.unpack(">II", head[16:24])


@pytest.mark.parametrize("args", [
    ["spectrum", CASES / "sine_4096.txt", 2039, "OUT", "--source", "model", "--fs", "100e3"],
    ["linearity", CASES / "ramp_48.txt", "OUT", "--source", "model"],
    ["comparator", CASES / "cmp_vcm.csv", "OUT", "--source", "schematic"],
])
def test_writes_png(tmp_path, args):
    out = tmp_path / "plot.png"
    assert plots(*[out if a == "OUT" else a for a in args], *RUN) == 0
    assert png_size(out) == (600, 400)
    assert out.stat().st_size < 100_000


@pytest.mark.parametrize("args", [
    ["spectrum", CASES / "codes_1024.txt", 1, "OUT", "--source", "model"],
    ["spectrum", CASES / "sine_4096.txt", 2037, "OUT", "--source", "model"],
    ["linearity", CASES / "codes_empty.txt", "OUT", "--source", "model"],
    ["comparator", CASES / "figures_ok.log", "OUT", "--source", "schematic"],
])
def test_garbled_input_fails(tmp_path, args):
    out = tmp_path / "plot.png"
    assert plots(*[out if a == "OUT" else a for a in args], *RUN) != 0
    assert not out.exists()


def test_run_and_source_required(tmp_path):
    assert plots("comparator", CASES / "cmp_vcm.csv", tmp_path / "p.png") != 0


def test_command_line(tmp_path):
    out = tmp_path / "c.png"
    r = subprocess.run([sys.executable, str(PLOTS), "comparator", str(CASES / "cmp_vcm.csv"),
                        str(out), "--source", "schematic", *RUN], capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0, r.stderr
    assert png_size(out) == (600, 400)
