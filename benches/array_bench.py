#!/usr/bin/env python3
"""Array bench: the reduced row on transistors with the row control in d_cosim.

The trim code comes from the procedure run on the model characterised from the ramp that the
last column sees. Each row is double sampled: a dark row and a bright row. Outside the
mismatch samples the dark row's last column is bright, so the bright row's last column is
also seen alone among dark ones, in the same run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import characterise, noise_bench, rampfit, row  # noqa: E402
from benches.spicerun import Corner, SpiceError, need, run, run_parallel  # noqa: E402

# graded from the first product code, a zero input's crossing 20 cycles into the ramp, and
# the reset level read where the next row's reset ramp would start, after done, an idle
# cycle, auto-zero and the release hold
ROW_WINDOW = rampfit.Window(
    200e-9, (2 + row.AUTO_ZERO_CYCLES + row.RELEASE_CYCLES) * row.CYCLE - 1e-9)
ROW_RAMP = characterise.RampBench("row_ramp.sp", ROW_WINDOW, row.LEVELS,
                                  codes=characterise.LAW_CODES)
DARK_LSB = 20.5
BRIGHT_LSB = 900.0
LONE = row.REAL_COLUMNS - 1


def first_tap(folder):
    """Ramp figures and model terms of the line at its first tap, from the run's waveform."""
    try:
        waveform = rampfit.read_waveform(folder / "ramp_first.txt")
        figures = rampfit.ramp_figures(*waveform, window=ROW_WINDOW)
        figures["terms"] = rampfit.model_terms(*waveform, window=ROW_WINDOW)
    except rampfit.RampError as error:
        raise SpiceError(f"first tap: {error}") from None
    return figures


def signal_stop(level_lsb):
    """Where a row read from crossing times alone may end: past the signal crossing of an input
    by the pedestal, the comparator's delay and the trimmed slope's error."""
    cycles = row.LEAD_CYCLES + level_lsb * 1.02 + 45
    return row.phase_edges()["ramp_s"] + cycles * row.CYCLE


def main():
    corner = Corner()
    whole = sys.argv[1:] == ["--whole"]
    # A mismatch sample judges only the spread of crossing times. Its code is the one that
    # gives the nominal slope from the dac current and c_int, and its rows end past the last
    # crossing. The procedure's code, the codes, the ramp's own figures, the supplies and the
    # lone column are judged at the nominal draw.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    nominal = not sample and not whole
    columns = row.COLUMNS if whole else row.REAL_COLUMNS
    if sample:
        probe, _ = run(corner, "ramp_probe",
                       noise_bench.ramp_deck(corner, characterise.NOMINAL_CODE))
        code = noise_bench.trim_code(*need(probe, "idac_ua", "c_int_pf"))
    else:
        trimmed = characterise.trim_model(corner, ROW_RAMP)
        code = trimmed.result.code

    levels = {"dark": DARK_LSB, "bright": BRIGHT_LSB}
    inputs = {name: [level] * columns for name, level in levels.items()}
    if nominal:
        inputs["dark"][LONE] = BRIGHT_LSB
    # a sample's rows judge only the spread across columns, which the longer step keeps
    decks = {name: row.row_deck(corner, f"row, {name}, trim code {code}", code, inputs[name],
                                level, signal_stop(level) if sample else None,
                                max_step=row.DIFFERENCE_STEP if sample else row.ROW_STEP)
             for name, level in levels.items()}
    if nominal:
        check_name, check_text = characterise.check_deck(corner, trimmed)
        decks[check_name] = check_text
    results = run_parallel(corner, decks, len(decks))

    # the dark row's own columns, without the bright one among them
    dark_columns = [column for column in range(columns) if not (nominal and column == LONE)]
    print(f"trim_code = {code}")
    spreads = {"dark": row.spread(row.crossings(results["dark"][0], dark_columns)),
               "bright": row.spread(row.crossings(results["bright"][0], range(columns)))}
    print(f"fpn_dark_lsb = {spreads['dark']:.4f}")
    print(f"fpn_bright_lsb = {spreads['bright']:.4f}")
    if sample:
        return 0
    print(f"trim_at_end = {int(trimmed.result.at_end)}")

    # the whole row reads its last eight columns out, and every column from crossing times
    read = range(columns - row.REAL_COLUMNS, columns)
    dark_row = row.row_results(results["dark"][0], read)
    bright = row.row_results(results["bright"][0], read)
    for name, results_row in (("dark", dark_row), ("bright", bright)):
        for column, result in zip(read, results_row):
            kind = "lone" if name == "dark" and column not in dark_columns else name
            print(f"{kind}_code_{column} = {result['code']}")
            print(f"{kind}_crossing_{column} = {result['crossing']:.4f}")
    dark = [result for column, result in zip(read, dark_row) if column in dark_columns]
    print(f"dark_err_codes = {row.worst_error(dark, [DARK_LSB] * len(dark)):.3f}")
    print(f"gap_codes = {max(row.worst_gap(dark_row), row.worst_gap(bright)):.3f}")
    print(f"flagged_columns = {sum(r['under'] + r['over'] for r in dark_row + bright)}")
    if whole:
        return 0

    # the ramp at the chosen code, at both ends of the line; code 30 keeps the core run's ramp
    checked = characterise.at_code(trimmed, *results[check_name])
    last = checked.ramp
    first = first_tap(checked.folder)
    gain = characterise.NOMINAL_SLOPE_VUS / last["slope_vus"]
    print(f"bright_err_codes = {row.worst_error(bright, [BRIGHT_LSB * gain] * len(bright)):.3f}")
    print(f"slope_err_pct = {characterise.error_pct(last['slope_vus']):.4f}")
    print(f"slope_untrimmed_err_pct = {characterise.error_pct(trimmed.nominal['slope_vus']):.4f}")
    print(f"inl_last_lsb = {last['inl_lsb']:.4f}")
    print(f"inl_first_lsb = {first['inl_lsb']:.4f}")
    print(f"lag_lsb = {row.lag_lsb(first['terms'], last['terms']):.4f}")
    print(f"reset_error_lsb = {last['reset_error_lsb']:.5f}")

    supplies = need(results["dark"][0], "vdda_ua", "vdda_line_ua", "vdda_col_ua")
    print(f"head_idd_ua = {supplies[0]:.2f}")
    print(f"driver_idd_ua = {supplies[1]:.2f}")
    print(f"column_idd_ua = {supplies[2] / row.COLUMNS:.3f}")
    print(f"row_idd_ua = {sum(supplies):.1f}")
    alone = dark_row[LONE]["crossing"]
    print(f"flat_vs_one_lsb = {abs(bright[LONE]['crossing'] - alone):.4f}")
    return 0


if __name__ == "__main__":
    characterise.command(main, "array")
