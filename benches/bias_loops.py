#!/usr/bin/env python3
"""Loop gain of the columns' bias and reference lines, with no column, a few and a full row.

Each loop is broken at a gate, which draws no current, so the bench simulates a copy of the
block with that gate on a port of its own: the column bias's follower gates, and the column
reference's feedback input. A voltage source alone across a break is exact only where the
driving node's impedance is far below that of its load. That holds at the column reference's
break, driven from its decoupled output, but not at the column bias's sense node, which the
follower gates load. So the column bias loop is also read by double injection, on the row's
own wiring with the columns on its taps.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import characterise  # noqa: E402
from benches.spicerun import ROOT, Corner, SpiceError, need, run_parallel  # noqa: E402

# number of columns on the line, and whether they are in auto-zero, read by a voltage alone
CASES = {"column_bias": ((0, True), (32, True), (256, True)),
         "column_ref": ((0, False), (1, True), (1, False), (256, True), (256, False))}
COPIES = "benches/column_copies.sp"

# columns on the row's taps (1 to 8) for the double injection, each load a transistor column or
# a scaled copy, in auto-zero
TAPS = range(1, 9)
ROW_LOADS = {
    0: (),
    1: ((8, "comparator"),),
    8: tuple((tap, "comparator") for tap in TAPS),
    32: tuple((tap, "column_x4") for tap in TAPS),
    256: tuple((tap, "column_x32") for tap in TAPS[:-1]) + ((8, "column_x31"), (8, "comparator")),
}
SWEEP = "ac dec 40 100 1g"


def open_cell(block):
    """The block with its loop opened at a gate: the gate on a port of its own."""
    text = (ROOT / "cells" / f"{block}.sp").read_text()
    if block == "column_bias":
        ports_now, opened = "vdda vssa iref nb nbc", "sense gate"
        text, gates = re.subn(r"(?m)^(XMf\d+ vdda) sense nbc ", r"\1 gate nbc ", text)
    else:
        ports_now, opened = "vdda vssa iref nb vref vrefc", "feedback"
        text, gates = re.subn(r"(?m)^(XM1 d1) vrefc ", r"\1 feedback ", text)
    text, ports = re.subn(rf"(?m)^\.subckt {block} {ports_now}\s*$",
                          f".subckt {block}_open {ports_now} {opened}", text)
    if ports != 1 or gates == 0:
        raise SpiceError(f"cells/{block}.sp: no gate to open the loop at")
    return text


def columns(count, line):
    """One comparator and scaled copies for the rest of `count` columns on the bias lines."""
    if count == 0:
        return []
    lines = [f"Xcolumn vdda 0 iref nbc vrefc vin0 ramp az cmp0 comparator",
             "Rin0 vin_src vin0 5k", "Cin0 vin0 0 1p", f"Cw_row {line} 0 360f"]
    if count == 256:
        for k in range(1, 9):
            copies = 32 if k < 8 else 31
            lines += [f"Xcopy{k} vdda 0 iref nbc vrefc vin{k} ramp az cmp{k} column_x{copies}",
                      f"Rin{k} vin_src vin{k} {5e3 / copies:.6g}", f"Cin{k} vin{k} 0 {copies}p"]
    elif count == 32:
        lines += ["Xcopy1 vdda 0 iref nbc vrefc vin1 ramp az cmp1 column_x31",
                  "Rin1 vin_src vin1 161.3", "Cin1 vin1 0 31p"]
    return lines


def sources():
    return ["Vdda vdda 0 {vdd}", "Iref vdda iref 10u", "Rref vdda iref 1g",
            "Xbias 0 iref nb isnk bias", "Visnk isnk 0 0.9",
            "Vref vref_src 0 1.2", "Rref_src vref_src vref 1k"]


def deck(corner, block, count, auto_zero):
    if block == "column_bias":
        blocks = ["Xcolumn_bias vdda 0 iref nb nbc sense gate column_bias_open",
                  "Vbreak sense gate dc 0 ac 1",
                  "Xcolumn_ref vdda 0 iref nb vref vrefc column_ref"]
        probe = "-v(sense)/v(gate)"
        line = "nbc"
    else:
        blocks = ["Xcolumn_bias vdda 0 iref nb nbc column_bias",
                  "Xcolumn_ref vdda 0 iref nb vref vrefc feedback column_ref_open",
                  "Vbreak feedback vrefc dc 0 ac 1"]
        probe = "-v(vrefc)/v(feedback)"
        line = "vrefc"
    state = "in" if auto_zero else "out of"
    return "\n".join([
        f"{block} loop gain, {count} columns {state} auto-zero",
        f".include {corner.header}", f".include {corner.netlist}",
        f".include {ROOT / COPIES}", open_cell(block), *sources(),
        "* the ramp line at its reset level, and the inputs at theirs",
        "Vramp ramp 0 1.2", "Vin vin_src 0 1.2",
        f"Vaz az 0 {'{vdd}' if auto_zero else '0'}",
        *blocks, *columns(count, line),
        *control(probe), ".end", ""])


def row_columns(count):
    """The loads of `count` columns on the taps, each input through its pixel's 5k and 1p."""
    lines, placed = [], 0
    for number, (tap, cell) in enumerate(ROW_LOADS[count]):
        copies = 1 if cell == "comparator" else int(cell.removeprefix("column_x"))
        placed += copies
        lines += [f"Xload{number} vdda{tap} vssa{tap} 0 nbc{tap} vrefc{tap} vin{number} line{tap} az "
                  f"cmp{number} {cell}",
                  f"Rin{number} vin_src vin{number} {5e3 / copies:.6g}",
                  f"Cin{number} vin{number} 0 {copies}p",
                  f"Ccmp{number} cmp{number} 0 {10 * copies}f"]
    if placed != count:
        raise SpiceError(f"{count} columns asked for, {placed} placed on the taps")
    return lines


def row_deck(corner, count):
    taps = ["vdda vssa0 line0 nbc0 vrefc0"]
    taps += [f"vdda{tap} vssa{tap} line{tap} nbc{tap} vrefc{tap}" for tap in TAPS[:-1]]
    taps += ["vdda8 vssa8 line8 nbc8 vrefc8"]
    return "\n".join([
        f"column_bias loop gain by double injection, {count} columns on the row's wiring",
        f".include {corner.header}", f".include {corner.netlist}",
        f".include {ROOT / 'cells' / 'inuslope_array.sp'}", f".include {ROOT / COPIES}",
        open_cell("column_bias"), *sources(),
        "* rails fed at both ends, the line at its reset level through the driver's 100 ohm",
        "Vgnd_head vssa0 0 0", "Vgnd_end vssa8 0 0", "Vvdd8 vdda8 vdda 0",
        "Vramp ramp 0 1.2", "Rdrive ramp line0 100", "Vin vin_src 0 1.2", "Vaz az 0 {vdd}",
        "Xcolumn_bias vdda vssa0 iref nb nbc0 sense gate column_bias_open",
        "Vinject gate sense dc 0 ac 0", "Iinject 0 sense dc 0 ac 0",
        "Xcolumn_ref vdda vssa0 iref nb vref vrefc0 column_ref",
        f"Xrow {' '.join(taps)} row_line",
        *row_columns(count),
        *injected_control("gate", "vinject", "iinject"), ".end", ""])


def margins():
    """Dc gain, crossover and phase margin of the vector `loop`."""
    return ["let magnitude = db(loop)", "let phase = 180/pi*cph(loop)",
            "let dc_db = magnitude[0]",
            "* a failed measure keeps its old value, so preset each one and check it",
            "let f0 = -1", "let phase_f0 = -1e9",
            "meas ac f0 when magnitude=0 fall=1",
            "if f0 gt 0", "  meas ac phase_f0 find phase at=$&f0", "end",
            "* positive feedback shows as a loop gain below zero at the lowest frequency",
            "let low = real(loop[0])",
            "if (dc_db gt 20) & (low gt 0) & (f0 gt 0) & (phase_f0 gt -1e8)",
            "  let pm_deg = 180 + phase_f0", "  let f0_mhz = f0/1e6",
            "  echo dc_gain_db = $&dc_db", "  echo pm_deg = $&pm_deg", "  echo f0_mhz = $&f0_mhz",
            "end"]


def control(probe):
    """Loop gain `probe` from one ac sweep with a voltage across the break."""
    return [".control", "op", SWEEP, f"let loop = {probe}", *margins(), ".endc"]


def injected_control(load, source, injection):
    """Loop gain by Tian's method: the voltage `source` in series at the break, from `load` to
    the driving side, then the current `injection` into the driving side, one sweep each."""
    return [".control", "op",
            f"alter {source} acmag=1", SWEEP, "set voltage_run = $curplot",
            f"alter {source} acmag=0", f"alter {injection} acmag=1", SWEEP,
            f"let vy1 = {{$voltage_run}}.v({load})", f"let ix1 = -{{$voltage_run}}.i({source})",
            f"let vy2 = v({load})", f"let ix2 = -i({source})",
            "let loop = 1 / (2 * (ix1 * vy2 - vy1 * ix2) + vy1 + ix2) - 1",
            *margins(), ".endc"]


def case_name(block, count, auto_zero):
    return f"{block}_{count}{'_az' if auto_zero and count else ''}"


def row_case_name(count):
    return f"column_bias_row_{count}"


def print_case(results, name):
    gain, margin, crossing = need(results[name][0], "dc_gain_db", "pm_deg", "f0_mhz")
    print(f"pm_{name}_deg = {margin:.2f}")
    print(f"f0_{name}_mhz = {crossing:.3f}")
    print(f"gain_{name}_db = {gain:.1f}")
    return margin


def main():
    corner = Corner()
    decks = {case_name(block, *case): deck(corner, block, *case)
             for block, cases in CASES.items() for case in cases}
    decks.update({row_case_name(count): row_deck(corner, count) for count in ROW_LOADS})
    results = run_parallel(corner, decks, 3)
    for block, cases in CASES.items():
        worst = min(print_case(results, case_name(block, *case)) for case in cases)
        print(f"{block}_pm_deg = {worst:.2f}")
    for count in ROW_LOADS:
        print_case(results, row_case_name(count))
    return 0


if __name__ == "__main__":
    characterise.command(main, "bias_loops")
