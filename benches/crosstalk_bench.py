#!/usr/bin/env python3
"""Crosstalk bench: the last column 1, 2 and 3 LSB above a flat scene, and alone.

In a flat scene every other column decides a cycle or a few before the last one, and their
kicks on the shared line add. Alone, the others sit far below and decide long after it. Each
row is double sampled on the reduced row at the nominal trim code and read from crossing times,
so each run ends a few cycles after the last column's signal crossing.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import characterise, row  # noqa: E402
from benches.spicerun import Corner, run_parallel  # noqa: E402

VICTIM = row.REAL_COLUMNS - 1
VICTIM_LSB = 42.5
STEPS_LSB = (1, 2, 3)
ALONE_OTHERS_LSB = 300.0
# the last crossing, about the input, the pedestal and the comparator's delay into the ramp
STOP_CYCLES = row.LEAD_CYCLES + VICTIM_LSB + 40


def crosstalk_deck(corner, name, others_lsb):
    inputs = [others_lsb] * (row.REAL_COLUMNS - 1) + [VICTIM_LSB]
    stop = row.phase_edges()["ramp_s"] + STOP_CYCLES * row.CYCLE
    return row.row_deck(corner, f"row, {name}", characterise.NOMINAL_CODE, inputs, others_lsb,
                        stop, [VICTIM])


def main():
    corner = Corner()
    decks = {"alone": crosstalk_deck(corner, "last column alone", ALONE_OTHERS_LSB)}
    for step in STEPS_LSB:
        decks[f"flat_{step}"] = crosstalk_deck(corner, f"last column {step} LSB above a flat scene",
                                               VICTIM_LSB - step)
    results = run_parallel(corner, decks, len(decks))

    alone = row.crossings(results["alone"][0], [VICTIM])[0]
    print(f"alone_lsb = {alone:.4f}")
    shifts = []
    for step in STEPS_LSB:
        shift = row.crossings(results[f"flat_{step}"][0], [VICTIM])[0] - alone
        shifts.append(abs(shift))
        print(f"shift_{step}_lsb = {shift:.4f}")
    print(f"crosstalk_lsb = {max(shifts):.4f}")
    return 0


if __name__ == "__main__":
    characterise.command(main, "crosstalk")
