#!/usr/bin/env python3
"""Crosstalk bench: columns 1, 2 and 3 LSB above a flat scene, against the same columns with
the rest of the row quiet.

In a flat scene every other column decides a cycle or a few before the victims, and their
kicks on the shared line and rails add. In the quiet reference the other columns are dark and
decided some twenty cycles before the victims. The victims sit at the head end, mid-row and the
far end, each at its own step above the scene. Each row is double sampled on the reduced row at
the nominal trim code and read from crossing times, so each run ends a few cycles after the
last victim's signal crossing.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import characterise, row  # noqa: E402
from benches.spicerun import Corner, run_parallel  # noqa: E402

SCENE_LSB = 39.5
QUIET_LSB = 20.5
# {victim column: its step above the scene, LSB}: mid-row, the far end, the head end
VICTIMS = {10: 1, 15: 2, 5: 3}
# the last crossing, about the highest victim, the pedestal and the comparator's delay into
# the ramp
STOP_CYCLES = row.LEAD_CYCLES + SCENE_LSB + max(VICTIMS.values()) + 40


def crosstalk_deck(corner, name, others_lsb):
    inputs = [others_lsb] * row.REAL_COLUMNS
    for column, step in VICTIMS.items():
        inputs[column] = SCENE_LSB + step
    stop = row.phase_edges()["ramp_s"] + STOP_CYCLES * row.CYCLE
    return row.row_deck(corner, f"row, {name}", characterise.NOMINAL_CODE, inputs, others_lsb,
                        stop, sorted(VICTIMS))


def shifts(flat, quiet):
    """Each victim's result in the flat scene less its result in the quiet row, from
    {column: crossing-time result} of each."""
    return {column: flat[column] - quiet[column] for column in VICTIMS}


def main():
    corner = Corner()
    decks = {"quiet": crosstalk_deck(corner, "victims with the rest of the row dark", QUIET_LSB),
             "flat": crosstalk_deck(corner, "victims above a flat scene", SCENE_LSB)}
    results = run_parallel(corner, decks, len(decks))
    victims = sorted(VICTIMS)
    results = {name: dict(zip(victims, row.crossings(results[name][0], victims)))
               for name in decks}
    for column, value in results["quiet"].items():
        print(f"quiet_{column}_lsb = {value:.4f}")
    moved = shifts(results["flat"], results["quiet"])
    for column, shift in moved.items():
        print(f"shift_{VICTIMS[column]}_lsb = {shift:.4f}")
    print(f"crosstalk_lsb = {max(abs(shift) for shift in moved.values()):.4f}")
    return 0


if __name__ == "__main__":
    characterise.command(main, "crosstalk")
