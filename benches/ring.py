#!/usr/bin/env python3
"""Ringing of the line after each ramp start, from the waveform that benches/line_ring.sp
writes (ring.txt: reset strobe, line at the first tap, line at the last tap).

Ringing is what a local quadratic over 40 ns leaves of the line. The ramp and the start
transient of the driver's 5 to 7 MHz loop fit such a quadratic; a ring above about 40 MHz does
not, and reads at 0.8 to 1.25 of its amplitude.
"""

import math
import os
import sys

import numpy as np

LSB_V = 0.8 / 1024
HALF_WINDOW_S = 20e-9
# graded from where no fit reaches back into the reset switch's kick, the first 10 ns, to
# before a dark column decides in the reset conversion
KICK_S = 10e-9
SPAN_S = 150e-9
TAPS = ("first", "last")


class RingError(Exception):
    pass


def read_waveform(path):
    """Uniform time, strobe and the two taps from a wrdata file of three vectors."""
    if not os.path.isfile(path):
        raise RingError(f"no waveform file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RingError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(values) != 6 or not all(math.isfinite(v) for v in values):
                raise RingError(f"{path}:{number}: expected six numbers")
            rows.append(values)
    if len(rows) < 1000:
        raise RingError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise RingError(f"{path}: time is not uniform; linearize the vectors")
    return time, data[:, 1], data[:, 3], data[:, 5]


def starts(time, strobe):
    """Times at which the reset strobe falls through half its high level."""
    level = strobe.max() / 2
    index = np.nonzero((strobe[:-1] > level) & (strobe[1:] <= level))[0]
    found = [time[i] + (level - strobe[i]) / (strobe[i + 1] - strobe[i]) * (time[i + 1] - time[i])
             for i in index]
    if len(found) != 2:
        raise RingError(f"{len(found)} ramp starts, not two")
    return found


def quadratic_weights(half):
    """Weights that give the value at the centre of a least-squares quadratic over 2 half + 1
    samples."""
    offsets = np.arange(-half, half + 1, dtype=float)
    design = np.vstack([np.ones_like(offsets), offsets, offsets ** 2]).T
    return np.linalg.pinv(design)[0]


def ringing(time, line, start):
    """Largest distance of the line from its local quadratic after one ramp start, in LSB."""
    step = time[1] - time[0]
    half = int(round(HALF_WINDOW_S / step))
    first = np.searchsorted(time, start + KICK_S + HALF_WINDOW_S)
    last = np.searchsorted(time, start + SPAN_S)
    if first - half < 0 or last + half >= len(time) or last <= first:
        raise RingError(f"the waveform does not cover {SPAN_S * 1e9:.0f} ns after "
                        f"{start * 1e9:.1f} ns")
    smooth = np.convolve(line[first - half:last + half + 1], quadratic_weights(half)[::-1],
                         mode="valid")
    return float(np.max(np.abs(line[first:last + 1] - smooth))) / LSB_V


def ring_figures(time, strobe, first_tap, last_tap):
    figures = {}
    for kind, start in zip(("r", "s"), starts(time, strobe)):
        for tap, line in zip(TAPS, (first_tap, last_tap)):
            figures[f"ring_{kind}_{tap}_lsb"] = ringing(time, line, start)
    figures["ring_lsb"] = max(figures.values())
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "ring.txt")
    try:
        figures = ring_figures(*read_waveform(path))
    except RingError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
