"""icarus: compile and run the real-number model (model/tb_model.sv) in Icarus Verilog."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sar_logic.sv", "rtl/sar_cg.sv", "model/sar10_model.sv", "model/sar10_clock.sv", "model/tb_model.sv"]


class ModelError(RuntimeError):
    pass


def compile_model(run_dir):
    """iverilog -g2012 of the harness, the model and the logic; returns the vvp file."""
    out = Path(run_dir) / "tb_model.vvp"
    cmd = ["iverilog", "-g2012", "-s", "tb_model", "-o", str(out)] + [str(ROOT / s) for s in SOURCES]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not out.exists():
        raise ModelError("iverilog failed: " + (r.stderr or r.stdout).strip()[:2000])
    return out


def run_model(vvp, run_dir, params, codes, plusargs):
    """vvp with the parameter file and plusargs; the codes go to CODES. Fails on any error."""
    cmd = ["vvp", "-n", str(vvp), f"+params={params}", f"+out={codes}"] + list(plusargs)
    log = Path(codes).with_suffix(".log")
    r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
    log.write_text(r.stdout + r.stderr)
    text = r.stdout + r.stderr
    if r.returncode != 0 or "FATAL" in text.upper():
        raise ModelError(f"vvp failed ({log}): " + text.strip()[-2000:])
    if not Path(codes).exists():
        raise ModelError(f"vvp wrote no {codes}")
    return text
