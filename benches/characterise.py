"""The model characterised at the corner, shared by the trim, convert and model benches.

Each bench repeats it at its own corner, on the netlist that signoff hands it, since benches
share no results.
"""

import re
import sys
from collections import namedtuple

from benches import rampfit
from benches.spicerun import SpiceError, bench_body, deck_text, need, run, run_parallel
from model import model
from trim.trim import TrimError, search

NOMINAL_SLOPE_VUS = 0.078125
NOMINAL_CODE = 30
CODES = range(64)
COMPARATOR = "comparator.sp"
LEVELS = ("zero", "mid", "full")

# the deck whose ramp the model takes, the window it is graded in, the files it includes
# beside its cells, a longest time step that replaces the deck's own (None keeps it), and the
# codes whose dac currents are simulated
RampBench = namedtuple("RampBench", "deck window levels max_step codes",
                       defaults=(None, tuple(CODES)))
COLUMN_RAMP = RampBench("ramp.sp", rampfit.COLUMN, ())
# the codes that the slope law and the nominal ramp need, for a bench that prints no misfit
LAW_CODES = tuple(sorted({0, NOMINAL_CODE} | {1 << bit for bit in range(6)}))
# A mismatch sample of the trim bench judges the slope alone. A 2 ns step gave the same slope
# error to 0.0001% as the deck's 0.5 ns (tt and two ss_cold samples), at about half the time.
SAMPLE_RAMP = COLUMN_RAMP._replace(max_step="2n")


def _core_netlist(deck, max_step=None):
    """The ramp bench's circuit without its control; every run of a sample uses it unchanged.

    The same netlist, header and seed give the same mismatch draw, so the dac currents, the
    nominal ramp and the check at the chosen code all see one draw of the sample.
    """
    body = bench_body(deck)
    if ".control" not in body or ".endc" not in body:
        raise SpiceError(f"benches/{deck} has no control section")
    start, end = body.index(".control"), body.index(".endc") + len(".endc")
    netlist, control = body[:start], body[start + len(".control"):end - len(".endc")]
    if "wrdata ramp.txt" not in control:
        raise SpiceError(f"benches/{deck} does not write ramp.txt")
    if max_step is not None:
        control, count = re.subn(r"(?m)^tran \S+ (\S+)$", rf"tran {max_step} \1", control)
        if count != 1:
            raise SpiceError(f"benches/{deck} has {count} plain tran lines, not one")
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


def _core_deck(corner, name, codes, ramp_code, bench):
    netlist, ramp_control = _core_netlist(bench.deck, bench.max_step)
    lines = _dac_lines(corner, codes)
    if ramp_code is not None:
        lines += _set_code(corner, ramp_code)
        lines.append(ramp_control.strip())
    body = "\n".join([netlist.strip(), ".control"] + lines + [".endc"])
    return deck_text(corner, f"ramp core, {name}", body, bench.levels)


def _read_core(name, codes, with_ramp, figures, folder, bench):
    currents = dict(zip(codes, need(figures, *(f"idac_c{code}_ua" for code in codes))))
    if not with_ramp:
        return currents, None
    try:
        waveform = rampfit.read_waveform(folder / "ramp.txt")
        ramp = rampfit.ramp_figures(*waveform, window=bench.window)
        ramp["terms"] = rampfit.model_terms(*waveform, points=model.INL_POINTS,
                                            window=bench.window)
    except rampfit.RampError as error:
        raise SpiceError(f"{name}: {error}") from None
    return currents, ramp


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


def comparator_deck(corner):
    return deck_text(corner, "comparator at zero, mid and full scale", bench_body(COMPARATOR))


def comparator_params(figures):
    """The model's comparator from the comparator bench's figures.

    The bench gives each offset against the designed pedestal. The model takes the measured
    pedestal at zero input, and each level's offset from the zero-input trip.
    """
    (pedestal_lsb,) = need(figures, "pedestal_lsb")
    offsets = need(figures, *(f"offset_{level}_mv" for level in LEVELS))
    delays = need(figures, *(f"delay_{level}_ns" for level in LEVELS))
    if min(delays) < 0:
        raise SpiceError(f"comparator delays {delays} ns, one of them negative")
    params = {"pedestal": pedestal_lsb * model.LSB}
    for level, offset, delay in zip(LEVELS, offsets, delays):
        params[f"offset_{level}"] = -(offset - offsets[0]) * 1e-3
        params[f"delay_{level}"] = delay * 1e-9
    return params


def ramp_params(terms):
    params = {"vref": terms["vref"], "t_start": terms["t_start"]}
    params.update({f"inl_{i}": value for i, value in enumerate(terms["residual"])})
    return params


# folder: the run whose waveform gave the nominal ramp (Trimmed) or the checked one (Checked)
Trimmed = namedtuple("Trimmed", "currents nominal comparator params misfit result bench folder")
Checked = namedtuple("Checked", "params ramp draw_change folder")


def trim_model(corner, bench=COLUMN_RAMP):
    """Characterise the core and the comparator, build the model and run the procedure on it."""
    decks = {"core": _core_deck(corner, "core", list(bench.codes), NOMINAL_CODE, bench),
             "comparator": comparator_deck(corner)}
    results = run_parallel(corner, decks, len(decks))
    currents, nominal = _read_core("core", list(bench.codes), True, *results["core"], bench)
    comparator = results["comparator"][0]

    params = model.ideal_params()
    params.update(comparator_params(comparator))
    params.update(ramp_params(nominal["terms"]))
    slopes, misfit = model_slopes(slope_table(currents, NOMINAL_CODE, nominal["slope_vus"]))
    params.update(slopes)
    result = search(lambda code, inputs: model.convert_many(params, [(v, code) for v in inputs]))
    return Trimmed(currents, nominal, comparator, params, misfit, result, bench,
                   results["core"][1])


def check_deck(corner, trimmed):
    """Name and text of the run that checks the ramp at the chosen code, on the same draw."""
    code = trimmed.result.code
    name = f"check_c{code}"
    return name, _core_deck(corner, name, [code], None if code == NOMINAL_CODE else code,
                            trimmed.bench)


def at_code(trimmed, figures, folder):
    """The model at the chosen code, from the check run.

    The slope law is scaled through the slope of the ramp simulated at that code. draw_change
    is the change of that code's dac current between the two runs, in %, which is zero when
    both saw one mismatch draw, and None where the core run did not simulate that code. At the
    nominal code the check run simulates no ramp, so the core run's ramp and folder stand for
    it.
    """
    code = trimmed.result.code
    again, ramp = _read_core(f"check_c{code}", [code], code != NOMINAL_CODE, figures, folder,
                             trimmed.bench)
    if ramp is None:
        ramp, folder = trimmed.nominal, trimmed.folder
    params = dict(trimmed.params)
    params.update(ramp_params(ramp["terms"]))
    names = ["S0"] + [f"S_bit{bit}" for bit in range(6) if code >> bit & 1]
    scale = ramp["terms"]["slope"] / sum(params[name] for name in names)
    for name in ["S0"] + [f"S_bit{bit}" for bit in range(6)]:
        params[name] *= scale
    before = trimmed.currents.get(code)
    draw_change = None if before is None else 100 * (again[code] / before - 1)
    return Checked(params, ramp, draw_change, folder)


def model_at_corner(corner, bench=COLUMN_RAMP):
    trimmed = trim_model(corner, bench)
    name, text = check_deck(corner, trimmed)
    return trimmed, at_code(trimmed, *run(corner, name, text))


def command(main, name, errors=()):
    """Run a command bench's main, turning a failed simulation, model run or trim into exit 1."""
    try:
        sys.exit(main())
    except (SpiceError, TrimError, model.ModelError) + tuple(errors) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
