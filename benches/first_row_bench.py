#!/usr/bin/env python3
"""First row after power-up against the row after it.

The reduced row powers up with the control in reset and the columns in auto-zero. START comes
20 us after the supply reaches 90%, when the start-up row lets the first row begin, and is held,
so two dark rows run back to back. Both are read from their crossing times. The row's far
ground pin sits 3 mV above the head's, and the later row's shading is taken with it.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import characterise, row  # noqa: E402
from benches.spicerun import ROOT, Corner, SpiceError, deck_text, run  # noqa: E402

DARK_LSB = 20.5
# START is sampled at the rising edge of 20.905 us and reaches the phase flops two edges later
START_SAMPLE_INDEX = 2090
ROWS = ("first", "later")
# A chip's grid may leave a few millivolts between the row's two ground pins: the far end's
# sits this far above the head's in this bench, and the later row's shading is printed with it.
GROUND_OFFSET_V = 3e-3


def row_edges():
    """Phase edges of the two rows: the second starts two edges after the first's DONE, as
    with START held."""
    first = row.phase_edges(START_SAMPLE_INDEX + 2)
    later_index = round((first["done"] - row.FIRST_EDGE) / row.CYCLE) + 2
    return {"first": first, "later": row.phase_edges(later_index)}


def input_waveform(edges):
    """An input that rises with the supply to the reset level, falls by its level in each
    row's hold and returns to the reset level, in 1 ns, as the second row's auto-zero begins.
    With every input back in 100 ps the solver stopped on a step too small at 2 ns."""
    first_move = edges["first"]["mid"] + 5 * row.CYCLE
    later_move = edges["later"]["mid"] + 5 * row.CYCLE
    back = edges["later"]["az"] + row.CYCLE / 2

    def waveform(level):
        low = row.RESET_LEVEL - level
        points = [(0, 0), (1e-6, row.RESET_LEVEL), (first_move, row.RESET_LEVEL),
                  (first_move + 100e-12, low), (back, low), (back + 1e-9, row.RESET_LEVEL),
                  (later_move, row.RESET_LEVEL), (later_move + 100e-12, low)]
        return "pwl(" + " ".join(f"{t:.7g} {v:.6f}" for t, v in points) + ")"
    return waveform


def stop_time(edges):
    """Past the second row's dark crossings: the lead, the input, the pedestal and the
    comparator's delay."""
    return edges["later"]["ramp_s"] + (row.LEAD_CYCLES + DARK_LSB * 1.02 + 45) * row.CYCLE


def deck(corner, code=characterise.NOMINAL_CODE):
    edges = row_edges()
    inputs = [DARK_LSB * row.LSB_V] * row.REAL_COLUMNS
    lines = row.rails("pwl(0 0 1u {vdd})", GROUND_OFFSET_V)
    lines += ["Iref vdda iref pwl(0 0 1u 10u)", "Rref_shunt vdda iref 1g",
              "Vref vref_src 0 pwl(0 0 1u 1.2)", "Rref vref_src vref 1k"]
    for bit in reversed(range(6)):
        lines.append(f"Rt{bit} {'vdda' if code >> bit & 1 else '0'} t{bit} 1k")
    lines += row.head()
    lines += row.fixture(inputs, DARK_LSB * row.LSB_V, input_waveform(edges))

    sample = row.FIRST_EDGE + START_SAMPLE_INDEX * row.CYCLE
    start_low = edges["later"]["hold_r"] + 1e-9
    lines += row.logic(ROOT, row.control_columns(row.REAL_COLUMNS), "pwl(0 0 2u 0 2.0001u {vddd})",
                       f"pwl(0 0 {sample - 4e-9:.7g} 0 {sample - 3.9e-9:.7g} {{vddd}} "
                       f"{start_low:.7g} {{vddd}} {start_low + 100e-12:.7g} 0)",
                       ["0"] * (row.CONTROL_COLUMNS - 1).bit_length())
    lines += [".csparam vhalf = {0.5*vddd}", ".csparam chalf = {0.5*vdd}",
              ".options method=gear reltol=1e-4 klu",
              row._wrapped(".save ", [f"cmp{column}" for column in range(row.REAL_COLUMNS)]
                           + ["ramp_rst"])]
    lines += control(edges)
    return deck_text(corner, f"first row after power-up, trim code {code}", "\n".join(lines),
                     row.LEVELS)


def control(edges):
    stop = stop_time(edges)
    lines = [".control", "* the xspice default of trtol = 1 triples the run time", "set xtrtol=7",
             "* only the difference of the two rows is judged, so they take the longer step",
             f"tran {row.DIFFERENCE_STEP} {stop:.7g} 0 {row.DIFFERENCE_STEP} uic", "",
             "* a failed measure keeps its old value, so preset each one and check it"]
    for name in ROWS:
        phases = edges[name]
        lines += [f"* measure: {name} row",
                  f"let t_ramp_r = -1", "let t_ramp_s = -1",
                  f"meas tran t_ramp_r when v(ramp_rst)=vhalf fall=1 td={phases['az']:.7g}",
                  f"meas tran t_ramp_s when v(ramp_rst)=vhalf fall=2 td={phases['az']:.7g}",
                  "if (t_ramp_r > 0) & (t_ramp_s > t_ramp_r)",
                  f"  let r_end = {phases['mid'] + 2 * row.CYCLE:.7g}",
                  f"  let s_end = {min(phases['done'], stop - 1e-12):.7g}"]
        for column in range(row.REAL_COLUMNS):
            for kind, start, end in (("r", "t_ramp_r", "r_end"), ("s", "t_ramp_s", "s_end")):
                lines += ["  let t_cross = -1",
                          f"  meas tran t_cross when v(cmp{column})=chalf rise=1 from=$&{start} "
                          f"to=$&{end}",
                          "  if t_cross > 0",
                          f"    let delay = (t_cross - {start}) / 1n",
                          f"    echo \"{name}_cross_{kind}_{column}_ns = $&delay\"",
                          "  end"]
        lines.append("end")
    return lines + [".endc"]


def row_results(figures):
    """Each row's crossing-time results, in LSB, column by column."""
    results = {}
    for name in ROWS:
        prefix = f"{name}_"
        own = {key[len(prefix):]: value for key, value in figures.items()
               if key.startswith(prefix)}
        results[name] = row.crossings(own)
    return results


def worst_difference(results):
    """Largest difference of a column's result between the two rows."""
    return max(abs(a - b) for a, b in zip(results["first"], results["later"]))


def main():
    corner = Corner()
    figures, _ = run(corner, "first_row", deck(corner))
    results = row_results(figures)
    for name in ROWS:
        for column, value in enumerate(results[name]):
            print(f"{name}_result_{column}_lsb = {value:.4f}")
    print(f"first_row_diff_lsb = {worst_difference(results):.4f}")
    later = dict(enumerate(results["later"]))
    print(f"shading_offset_lsb = {row.shading(later):.4f}")
    return 0


if __name__ == "__main__":
    characterise.command(main, "first_row")
