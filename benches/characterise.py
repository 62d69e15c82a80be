"""Ramp characterisation shared by the trim and convert benches.

Each bench repeats it at its own corner, on the netlist that signoff hands it.
"""

import re
import sys
from collections import namedtuple

from benches import rampfit
from benches.spicerun import ROOT, SpiceError, deck_text, need, run
from model import model
from trim.trim import TrimError, search

NOMINAL_SLOPE_VUS = 0.078125
NOMINAL_CODE = 30
CODES = range(64)
LEVELS = ("cells/ramp_core.sp",)


def _bench_body(name):
    text = (ROOT / "benches" / name).read_text()
    lines = text.splitlines()[1:]
    return "\n".join(line for line in lines
                     if not line.startswith(".include") and line.strip() != ".end")


def dac_currents(corner):
    """Trim DAC current at every code, in uA, from operating points on one netlist."""
    body = re.sub(r"foreach code [0-9 ]+", "foreach code " + " ".join(map(str, CODES)),
                  _bench_body("dac.sp"))
    figures, _ = run(corner, "dac", deck_text(corner, "trim dac currents", body, LEVELS))
    return dict(zip(CODES, need(figures, *(f"idac_c{code}_ua" for code in CODES))))


def ramp_deck(corner, code):
    body = re.sub(r"(?m)^\.param code = \d+$", f".param code = {code}", _bench_body("ramp.sp"))
    if f".param code = {code}" not in body:
        raise SpiceError("benches/ramp.sp has no '.param code' line")
    return deck_text(corner, f"ramp at trim code {code}", body, LEVELS)


def ramp_figures(corner, code):
    _, folder = run(corner, f"ramp_c{code}", ramp_deck(corner, code), printed=False)
    try:
        return rampfit.ramp_figures(*rampfit.read_waveform(folder / "ramp.txt"))
    except rampfit.RampError as error:
        raise SpiceError(f"ramp at trim code {code}: {error}") from None


def slope_table(currents, code, slope_vus):
    """Slope at every trim code, scaled from one simulated ramp by the DAC currents."""
    return {other: slope_vus * currents[other] / currents[code] for other in currents}


def model_slopes(slopes):
    """The model's slope law, S0 plus one term per set bit, in V/s, and its worst misfit in %."""
    params = {"S0": slopes[0] * 1e6}
    for bit in range(6):
        params[f"S_bit{bit}"] = (slopes[1 << bit] - slopes[0]) * 1e6
    misfit = 0.0
    for code, slope in slopes.items():
        law = params["S0"] + sum(params[f"S_bit{bit}"] for bit in range(6) if code >> bit & 1)
        misfit = max(misfit, abs(law / (slope * 1e6) - 1) * 100)
    return params, misfit


def error_pct(slope_vus):
    return (slope_vus / NOMINAL_SLOPE_VUS - 1) * 100


Trimmed = namedtuple("Trimmed", "currents nominal params misfit result")


def trim_on_model(corner):
    """Characterise the ramp, give the model its slope law, and run the procedure on it."""
    currents = dac_currents(corner)
    nominal = ramp_figures(corner, NOMINAL_CODE)
    params = model.ideal_params()
    slope_params, misfit = model_slopes(slope_table(currents, NOMINAL_CODE, nominal["slope_vus"]))
    params.update(slope_params)
    result = search(lambda code, inputs: model.convert_many(params, [(v, code) for v in inputs]))
    return Trimmed(currents, nominal, params, misfit, result)


def command(main, name):
    """Run a command bench's main, turning a failed simulation, model run or trim into exit 1."""
    try:
        sys.exit(main())
    except (SpiceError, TrimError, model.ModelError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
