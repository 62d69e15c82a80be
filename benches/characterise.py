"""Ramp characterisation shared by the trim and convert benches.

Each bench repeats it at its own corner, on the netlist that signoff hands it.
"""

import sys
from collections import namedtuple

from benches import rampfit
from benches.spicerun import SpiceError, bench_body, deck_text, need, run
from model import model
from trim.trim import TrimError, search

NOMINAL_SLOPE_VUS = 0.078125
NOMINAL_CODE = 30
CODES = range(64)


def _core_netlist():
    """The ramp bench's circuit without its control; every run of a sample uses it unchanged.

    The same netlist, header and seed give the same mismatch draw, so the dac currents, the
    nominal ramp and the check at the chosen code all see one draw of the sample.
    """
    body = bench_body("ramp.sp")
    if ".control" not in body or ".endc" not in body:
        raise SpiceError("benches/ramp.sp has no control section")
    start, end = body.index(".control"), body.index(".endc") + len(".endc")
    netlist, control = body[:start], body[start + len(".control"):end - len(".endc")]
    if "wrdata ramp.txt" not in control:
        raise SpiceError("benches/ramp.sp does not write ramp.txt")
    return netlist, control


def _set_code(corner, code):
    return [f"alter vt{bit} dc = {(code >> bit & 1) * corner.vdd}" for bit in reversed(range(6))]


def _dac_lines(corner, codes):
    """Operating points with reset closed; the join carries the dac current into amp_out."""
    lines = []
    for code in codes:
        lines += _set_code(corner, code)
        lines += ["op", "let idac = -i(vjoin)*1e6", f"echo idac_c{code}_ua = $&idac"]
    return lines


def _core_run(corner, name, codes, ramp_code):
    netlist, ramp_control = _core_netlist()
    lines = _dac_lines(corner, codes)
    if ramp_code is not None:
        lines += _set_code(corner, ramp_code)
        lines.append(ramp_control.strip())
    body = "\n".join([netlist.strip(), ".control"] + lines + [".endc"])
    figures, folder = run(corner, name, deck_text(corner, f"ramp core, {name}", body))
    currents = dict(zip(codes, need(figures, *(f"idac_c{code}_ua" for code in codes))))
    if ramp_code is None:
        return currents, None
    try:
        ramp = rampfit.ramp_figures(*rampfit.read_waveform(folder / "ramp.txt"))
    except rampfit.RampError as error:
        raise SpiceError(f"{name}: {error}") from None
    return currents, ramp


def characterise_core(corner):
    """Dac current at every code and the ramp at the nominal code, from one run."""
    return _core_run(corner, "core", list(CODES), NOMINAL_CODE)


def check_core(corner, code, currents):
    """The ramp at the chosen code, on the same netlist and so the same draw.

    Returns its figures and the change of the chosen code's dac current between the two
    runs, in %, which is zero when both runs saw one draw.
    """
    again, ramp = _core_run(corner, f"check_c{code}", [code],
                            None if code == NOMINAL_CODE else code)
    return ramp, 100 * (again[code] / currents[code] - 1)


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
    currents, nominal = characterise_core(corner)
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
