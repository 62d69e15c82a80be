#!/usr/bin/env python3
"""Array bench: the reduced row on transistors with the row control in d_cosim.

The trim code comes from the procedure run on the model characterised from the ramp that the
last column sees. Each row is double sampled: a dark row and a bright row. Outside the
mismatch samples each flat row carries scenes as victims: two dark columns in the bright row
and two bright ones in the dark row, mid-row and at the far end, each held against the same
column in the other row.
"""

import math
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
# scene victims, mid-row and at the far end, all read out by the control
DARK_VICTIMS = (9, 14)
BRIGHT_VICTIMS = (10, 15)
GROUP_WAVES = tuple(name for name, _, _ in row.GROUPS)


def clock_edges(start, stop):
    """The clock's rising edges between start and stop, s."""
    first = math.ceil((start - row.FIRST_EDGE) / row.CYCLE)
    last = math.floor((stop - row.FIRST_EDGE) / row.CYCLE)
    return [row.FIRST_EDGE + index * row.CYCLE for index in range(first, last + 1)]


def line_ramp(folder, name, signal_start):
    """Ramp figures and model terms of the signal ramp at a group's tap, from a row's waveform
    cut where the reset conversion has ended. The INL is read over every graded point, as the
    ramp's own rows read it, and beside it at the count's clock edges alone (code_inl_lsb)."""
    try:
        time, ramp, rst = rampfit.read_waveform(folder / f"line_{name}.txt")
        kept = [i for i, t in enumerate(time) if t >= signal_start]
        waveform = ([time[i] for i in kept], [ramp[i] for i in kept], [rst[i] for i in kept])
        figures = rampfit.ramp_figures(*waveform, window=ROW_WINDOW, reset=False)
        figures["code_inl_lsb"] = rampfit.ramp_figures(
            *waveform, window=ROW_WINDOW, reset=False,
            edges=clock_edges(waveform[0][0], waveform[0][-1]))["inl_lsb"]
        figures["terms"] = rampfit.model_terms(*waveform, window=ROW_WINDOW)
    except rampfit.RampError as error:
        raise SpiceError(f"{folder.name}, {name} tap: {error}") from None
    return figures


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


def scene_inputs(nominal, columns):
    """The two rows' inputs in LSB: flat, with the scenes' victims outside the samples."""
    inputs = {"dark": [DARK_LSB] * columns, "bright": [BRIGHT_LSB] * columns}
    if nominal:
        for column in BRIGHT_VICTIMS:
            inputs["dark"][column] = BRIGHT_LSB
        for column in DARK_VICTIMS:
            inputs["bright"][column] = DARK_LSB
    return inputs


def scene_difference(dark, bright, victims):
    """Largest difference of a victim's crossing-time result between the bright and the dark
    row, from {column: crossing} of each."""
    return max(abs(bright[column] - dark[column]) for column in victims)


def bright_error(values, gains, excluded=()):
    """Largest distance of a bright column's result from its input times the gain of its own
    tap (the nominal slope over the slope measured there), from {column: result}."""
    errors = []
    for name, columns in row.group_columns().items():
        expected = BRIGHT_LSB * gains[name]
        errors += [abs(values[column] - expected) for column in columns if column not in excluded]
    return max(errors)


def main():
    corner = Corner()
    # A mismatch sample judges only the spread of crossing times. Its code is the one that
    # gives the nominal slope from the dac current and c_int, and its rows end past the last
    # crossing. The procedure's code, the codes, the ramp's own figures, the supplies, the
    # scenes and the shading are judged at the nominal draw.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    nominal = not sample
    columns = row.REAL_COLUMNS
    if sample:
        probe, _ = run(corner, "ramp_probe",
                       noise_bench.ramp_deck(corner, characterise.NOMINAL_CODE))
        code = noise_bench.trim_code(*need(probe, "idac_ua", "c_int_pf"))
    else:
        trimmed = characterise.trim_model(corner, ROW_RAMP)
        code = trimmed.result.code

    levels = {"dark": DARK_LSB, "bright": BRIGHT_LSB}
    inputs = scene_inputs(nominal, columns)
    # a sample's rows judge only the spread across columns, which the longer step keeps
    decks = {name: row.row_deck(corner, f"row, {name}, trim code {code}", code, inputs[name],
                                level, signal_stop(level) if sample else None,
                                max_step=row.DIFFERENCE_STEP if sample else row.ROW_STEP,
                                waves=nominal, tails=nominal)
             for name, level in levels.items()}
    if nominal:
        check_name, check_text = characterise.check_deck(corner, trimmed)
        decks[check_name] = check_text
    results = run_parallel(corner, decks, len(decks))

    all_columns = range(columns)
    crossing = {name: dict(zip(all_columns, row.crossings(results[name][0], all_columns)))
                for name in levels}
    victims = {"dark": BRIGHT_VICTIMS, "bright": DARK_VICTIMS} if nominal else {
        "dark": (), "bright": ()}
    plain = {name: [column for column in all_columns if column not in victims[name]]
             for name in levels}
    print(f"trim_code = {code}")
    spreads = {name: row.spread(crossing[name][column] for column in plain[name])
               for name in levels}
    print(f"fpn_dark_lsb = {spreads['dark']:.4f}")
    print(f"fpn_bright_lsb = {spreads['bright']:.4f}")
    if sample:
        return 0
    print(f"trim_at_end = {int(trimmed.result.at_end)}")

    # codes where the control reads a column, crossing-time results elsewhere
    read = row.control_columns(columns)
    rows_read = {name: row.row_results(results[name][0], read) for name in levels}
    values = {}
    for name in levels:
        values[name] = dict(crossing[name])
        for column, result in zip(read, rows_read[name]):
            values[name][column] = result["code"]
            print(f"{name}_code_{column} = {result['code']}")
        for column in all_columns:
            print(f"{name}_crossing_{column} = {crossing[name][column]:.4f}")
    dark_plain = [values["dark"][column] for column in plain["dark"]]
    print(f"dark_err_codes = {max(abs(value - DARK_LSB) for value in dark_plain):.3f}")
    print(f"gap_codes = {max(row.worst_gap(rows_read['dark']), row.worst_gap(rows_read['bright'])):.3f}")
    print(f"flagged_columns = "
          f"{sum(r['under'] + r['over'] for name in levels for r in rows_read[name])}")
    # the ramp at the chosen code, at both ends of the line; code 30 keeps the core run's ramp
    checked = characterise.at_code(trimmed, *results[check_name])
    last = checked.ramp
    first = first_tap(checked.folder)
    # the ramp in the two rows, in which the columns decide, at each group's tap
    signal_start = row.phase_edges()["mid"]
    deciding = {(name, group): line_ramp(results[name][1], group, signal_start)
                for name in levels for group in GROUP_WAVES}
    gains = {group: characterise.NOMINAL_SLOPE_VUS / deciding["bright", group]["slope_vus"]
             for group in GROUP_WAVES}
    for group in GROUP_WAVES:
        print(f"slope_{group}_err_pct = "
              f"{characterise.error_pct(deciding['bright', group]['slope_vus']):.4f}")
    print(f"bright_err_codes = {bright_error(values['bright'], gains, DARK_VICTIMS):.3f}")
    print(f"slope_err_pct = {characterise.error_pct(last['slope_vus']):.4f}")
    print(f"slope_untrimmed_err_pct = {characterise.error_pct(trimmed.nominal['slope_vus']):.4f}")
    # the locked INL rows read the ramp at the chosen code, where no column decides; the
    # rows of a flat scene, where every column decides within a few nanoseconds, are read
    # beside them
    print(f"inl_last_lsb = {last['inl_lsb']:.4f}")
    print(f"inl_first_lsb = {first['inl_lsb']:.4f}")
    for group in ("first", "last"):
        for name in levels:
            print(f"inl_{group}_{name}_code_lsb = {deciding[name, group]['code_inl_lsb']:.4f}")
        worst = max(deciding[name, group]["inl_lsb"] for name in levels)
        print(f"inl_{group}_deciding_lsb = {worst:.4f}")
    lags = [row.lag_lsb(first["terms"], last["terms"])] + [
        row.lag_lsb(deciding[name, "first"]["terms"], deciding[name, "last"]["terms"])
        for name in levels]
    print(f"lag_lsb = {max(lags):.4f}")
    print(f"reset_error_lsb = {last['reset_error_lsb']:.5f}")

    dark_figures = results["dark"][0]
    currents = {name: dark_figures[f"{name}_ua"] for name, _ in row.meters()
                if f"{name}_ua" in dark_figures}
    missing = [name for name, _ in row.meters() if name not in currents]
    if missing:
        raise SpiceError(f"no current through {', '.join(missing)}")
    columns_ua = sum(value for name, value in currents.items()
                     if name.startswith("vm_copies") or name in
                     {f"vm_{group}" for group, _, _ in row.GROUPS})
    print(f"head_idd_ua = {currents['vm_head']:.2f}")
    print(f"driver_idd_ua = {currents['vm_driver']:.2f}")
    print(f"column_idd_ua = {columns_ua / row.COLUMNS:.3f}")
    print(f"row_idd_ua = {currents['vfeed_head'] + currents['vfeed_end']:.1f}")
    print(f"far_end_share_pct = "
          f"{100 * currents['vfeed_end'] / (currents['vfeed_head'] + currents['vfeed_end']):.1f}")

    print(f"tail_spread_pct = "
          f"{max(row.tail_spread(results[name][0], instant) for name in levels for instant in ('hold', 'done')):.3f}")
    print(f"shading_dark_lsb = {row.shading(crossing['dark'], BRIGHT_VICTIMS):.4f}")
    print(f"shading_bright_lsb = {row.shading(crossing['bright'], DARK_VICTIMS):.4f}")
    print(f"flat_vs_one_lsb = "
          f"{scene_difference(crossing['dark'], crossing['bright'], BRIGHT_VICTIMS):.4f}")
    print(f"dark_in_bright_lsb = "
          f"{scene_difference(crossing['dark'], crossing['bright'], DARK_VICTIMS):.4f}")
    return 0


def whole_groups():
    """The whole row's columns that stand where the reduced row's groups do: the first of the
    section on each group's tap, and the last columns of the row on the last tap."""
    groups = {}
    for name, tap, count in row.GROUPS:
        if tap == row.SECTIONS:
            groups[name] = list(range(row.COLUMNS - count, row.COLUMNS))
        else:
            groups[name] = list(range((tap - 1) * row.PER_SECTION,
                                      (tap - 1) * row.PER_SECTION + count))
    return groups


if __name__ == "__main__":
    characterise.command(main, "array")
