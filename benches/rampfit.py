#!/usr/bin/env python3
"""Ramp figures from the waveform that benches/ramp.sp writes (ramp.txt)."""

import math
import os
import sys
from collections import namedtuple

LSB_V = 0.8 / 1024
CYCLE_S = 10e-9
INL_HIGH_V, INL_LOW_V = 1.2, 0.4
RELEASE_DELAY_S = 2 * CYCLE_S
RESET_SETTLE_S = 650e-9

# grading from `start` after release, and the reset level read `settle` after close
Window = namedtuple("Window", "start settle")
COLUMN = Window(RELEASE_DELAY_S, RESET_SETTLE_S)


class RampError(Exception):
    pass


def read_waveform(path):
    """Time, ramp and reset columns of a wrdata file (time v1 time v2)."""
    if not os.path.isfile(path):
        raise RampError(f"no waveform file {path}")
    time, ramp, rst = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RampError(f"{path}:{number}: not a number in {line.strip()!r}")
            if len(values) != 4 or not all(math.isfinite(v) for v in values):
                raise RampError(f"{path}:{number}: expected four numbers")
            time.append(values[0])
            ramp.append(values[1])
            rst.append(values[3])
    if len(time) < 100:
        raise RampError(f"{path}: only {len(time)} points")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise RampError(f"{path}: time does not increase")
    return time, ramp, rst


def crossing(time, values, level, rising, start=0):
    """First time at or after index start where values cross level."""
    for i in range(max(start, 1), len(time)):
        before, after = values[i - 1], values[i]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return time[i - 1] + share * (time[i] - time[i - 1]), i
    raise RampError(f"reset never {'rises' if rising else 'falls'} through {level:.3g} V")


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise RampError(f"no sample at {at:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def fit_line(points):
    """Least-squares intercept and slope of (t, v) points."""
    count = len(points)
    if count < 10:
        raise RampError(f"only {count} points in the fit window")
    mean_t = sum(t for t, _ in points) / count
    mean_v = sum(v for _, v in points) / count
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    slope = sum((t - mean_t) * (v - mean_v) for t, v in points) / spread
    return mean_v - slope * mean_t, slope


def _fit(time, ramp, rst, window):
    threshold = 0.5 * max(rst)
    release, index = crossing(time, rst, threshold, rising=False)
    close, _ = crossing(time, rst, threshold, rising=True, start=index)

    # reset level just before release, held since the operating point
    reset_level = sample(time, ramp, release - 1e-9)

    # the reset driver switches while rst is still on its edge, so the last cycle before
    # close carries the switch's kick and is not graded
    graded = [(t, v) for t, v in zip(time, ramp)
              if release + window.start <= t <= close - CYCLE_S
              and INL_LOW_V <= v <= INL_HIGH_V]
    intercept, slope = fit_line(graded)
    if slope >= 0:
        raise RampError("the ramp does not fall")
    return release, close, reset_level, graded, intercept, slope


def model_terms(time, ramp, rst, points=33, window=COLUMN):
    """The model's ramp: reset level, start delay and residual against the best-fit line.

    The line reaches the reset level t_start after release. The residual is the ramp less
    the line, taken where the line passes each of `points` levels from 1.2 V to 0.4 V.
    """
    release, close, reset_level, _, intercept, slope = _fit(time, ramp, rst, window)
    at_level = lambda level: (level - intercept) / slope
    start, end = at_level(reset_level), close - CYCLE_S
    step = (INL_HIGH_V - INL_LOW_V) / (points - 1)
    residual = []
    for i in range(points):
        # held at its value at the ramp's start above the reset level, and at its end below
        # the last graded cycle
        at = min(max(at_level(INL_HIGH_V - i * step), start), end)
        residual.append(sample(time, ramp, at) - (intercept + slope * at))
    return {
        "slope": -slope,
        "vref": reset_level,
        "t_start": start - release,
        "residual": residual,
    }


def ramp_figures(time, ramp, rst, window=COLUMN, reset=True, edges=None):
    """Slope, INL and the release error of the first ramp in the waveform, and with `reset`
    its reset error, read `window.settle` after it closes.

    The INL is the largest distance from the best-fit line over every graded point, or with
    `edges` (the count's clock edges, in s) over the ramp at those edges inside the graded
    span: the level that each code of the count sees."""
    release, close, reset_level, graded, intercept, slope = _fit(time, ramp, rst, window)
    line = lambda t: intercept + slope * t

    if edges is None:
        inl = max(abs(v - line(t)) for t, v in graded) / LSB_V
    else:
        first, last = graded[0][0], graded[-1][0]
        at = [t for t in edges if first <= t <= last]
        if len(at) < 10:
            raise RampError(f"only {len(at)} clock edges in the graded span")
        inl = max(abs(sample(time, ramp, t) - line(t)) for t in at) / LSB_V

    at = release + window.start
    release_error = abs(sample(time, ramp, at) - line(at)) / LSB_V

    if not reset:
        return {"slope_vus": -slope * 1e-6, "inl_lsb": inl, "release_lsb": release_error}
    settled = sample(time, ramp, close + window.settle)
    reset_error = abs(settled - reset_level) / LSB_V

    return {
        "slope_vus": -slope * 1e-6,
        "inl_lsb": inl,
        "release_lsb": release_error,
        "reset_error_lsb": reset_error,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "ramp.txt")
    try:
        figures = ramp_figures(*read_waveform(path))
    except RampError as error:
        print(f"rampfit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
