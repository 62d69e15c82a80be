#!/usr/bin/env python3
"""Loop gain of the columns' bias and reference lines, with no column, one and a full row.

Each loop is broken at a gate, which draws no current, so the bench simulates a copy of the
block with that gate on a port of its own: the column bias's follower gates, and the column
reference's feedback input.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import characterise  # noqa: E402
from benches.spicerun import ROOT, Corner, SpiceError, need, run_parallel  # noqa: E402

# number of columns on the line, and whether they are in auto-zero
CASES = {"column_bias": ((0, True), (32, True), (256, True)),
         "column_ref": ((0, False), (1, True), (1, False), (256, True), (256, False))}
COPIES = "benches/column_copies.sp"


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
        f".include {ROOT / COPIES}", open_cell(block),
        "Vdda vdda 0 {vdd}", "Iref vdda iref 10u", "Rref vdda iref 1g",
        "Xbias 0 iref nb isnk bias", "Visnk isnk 0 0.9",
        "Vref vref_src 0 1.2", "Rref_src vref_src vref 1k",
        "* the ramp line at its reset level, and the inputs at theirs",
        "Vramp ramp 0 1.2", "Vin vin_src 0 1.2",
        f"Vaz az 0 {'{vdd}' if auto_zero else '0'}",
        *blocks, *columns(count, line),
        *control(probe), ".end", ""])


def control(probe):
    """Loop gain `probe` from an ac sweep, its dc gain, crossover and phase margin."""
    return [".control", "op", "ac dec 40 100 1g",
            f"let loop = {probe}",
            "let magnitude = db(loop)", "let phase = 180/pi*cph(loop)", "let dc_db = magnitude[0]",
            "* a failed measure keeps its old value, so preset each one and check it",
            "let f0 = -1", "let phase_f0 = -1e9",
            "meas ac f0 when magnitude=0 fall=1",
            "if f0 gt 0", "  meas ac phase_f0 find phase at=$&f0", "end",
            "* positive feedback shows as a loop gain below zero at the lowest frequency",
            "let low = real(loop[0])",
            "if (dc_db gt 20) & (low gt 0) & (f0 gt 0) & (phase_f0 gt -1e8)",
            "  let pm_deg = 180 + phase_f0", "  let f0_mhz = f0/1e6",
            "  echo dc_gain_db = $&dc_db", "  echo pm_deg = $&pm_deg", "  echo f0_mhz = $&f0_mhz",
            "end", ".endc"]


def case_name(block, count, auto_zero):
    return f"{block}_{count}{'_az' if auto_zero and count else ''}"


def main():
    corner = Corner()
    decks = {case_name(block, *case): deck(corner, block, *case)
             for block, cases in CASES.items() for case in cases}
    results = run_parallel(corner, decks, 3)
    for block, cases in CASES.items():
        worst = None
        for case in cases:
            name = case_name(block, *case)
            gain, margin, crossing = need(results[name][0], "dc_gain_db", "pm_deg", "f0_mhz")
            print(f"pm_{name}_deg = {margin:.2f}")
            print(f"f0_{name}_mhz = {crossing:.3f}")
            print(f"gain_{name}_db = {gain:.1f}")
            worst = margin if worst is None else min(worst, margin)
        print(f"{block}_pm_deg = {worst:.2f}")
    return 0


if __name__ == "__main__":
    characterise.command(main, "bias_loops")
