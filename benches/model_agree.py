"""model_agree: the real-number model against the transistors on adc_dc's eight DC levels.

At this run's corner: benches/adc_dc.sp on transistors (sar10_afe, the logic in d_cosim), then the
model with parameters characterised from the same corner's block runs, noise off, on the same
sequence of inputs (the first conversion after the calibration at +447.5 LSB, then the eight levels).
Prints agree_lsb (largest code difference over the eight levels) and each side's codes.
Exits non-zero when a simulation fails.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.agree import largest_difference  # noqa: E402
from meas.codes import read_codes  # noqa: E402
from meas.spice import read_figures, require  # noqa: E402
from model.characterise import SimulationError, characterise, run_deck, write_params  # noqa: E402
from model.icarus import ModelError, compile_model, run_model  # noqa: E402

LSB = 2.0 / 1024
FIRST = 447.5                                                   # LSB, through the calibration
LEVELS = [-447.5, -319.5, -191.5, -63.5, 63.5, 191.5, 319.5, 447.5]   # LSB, adc_dc's l0..l7


def transistor_codes(run):
    """benches/adc_dc.sp with the run's header and netlist: code0..code7."""
    body = run_deck(ROOT / "benches/adc_dc.sp", run, "adc_dc")
    fig = read_figures("\n".join(ln for ln in body.splitlines()
                                  if re.match(r"\s*code\w* = ", ln)) + "\n")
    names = [f"code{m}" for m in range(8)]
    require(fig, names + ["code_err_lsb"])
    return [int(round(fig[n])) for n in names]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    tran = transistor_codes(run)

    params = run / "sar10_model.par"
    # DC levels only: the sampler's lag (char_samp) needs a moving input, and is left out
    write_params(characterise(run, tone=False), params)
    levels = run / "levels.txt"
    levels.write_text("".join(f"{v * LSB:.9g}\n" for v in [FIRST] + LEVELS))
    codes = run / "codes_levels.txt"
    run_model(compile_model(run), run, params, codes,
              ["+mode=levels", f"+levels={levels}", "+seed=1", "+noise=0"])
    model = list(read_codes(codes, n=len(LEVELS) + 1))[1:]

    print("transistors: benches/adc_dc.sp; model: sar10_model.sv fitted at this corner, noise off")
    for m, (a, b) in enumerate(zip(tran, model)):
        print(f"tran_code{m} = {a}")
        print(f"model_code{m} = {b}")
    print(f"agree_lsb = {largest_difference(model, tran)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ModelError, ValueError, KeyError, OSError) as e:
        print(f"model_agree: {e}", file=sys.stderr)
        sys.exit(1)
