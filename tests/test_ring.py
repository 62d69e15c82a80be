import numpy as np
import pytest

from benches import ring

STEP = 0.05e-9
STARTS = (0.96e-6, 2.04e-6)
SLOPE = -78.125e3


def waveform(ring_lsb=(0.0, 0.0), tap_ring=(1.0, 1.0), frequency=165e6, decay=None):
    """Strobe and two taps: a reset level, ramps from both starts with a slow start transient,
    and a sine of ring_lsb[k] after start k, scaled by tap_ring on each tap."""
    time = np.arange(0, 2.3e-6, STEP)
    strobe = np.full_like(time, 1.8)
    taps = [np.full_like(time, 1.2), np.full_like(time, 1.2)]
    for k, start in enumerate(STARTS):
        stop = start + 0.72e-6 if k == 0 else time[-1] + 1
        inside = (time >= start) & (time < stop)
        strobe[inside] = 0.0
        after = time[inside] - start
        smooth = SLOPE * after - 4 * ring.LSB_V * (1 - np.exp(-after / 40e-9))
        envelope = 1.0 if decay is None else np.exp(-after / decay)
        sine = ring_lsb[k] * ring.LSB_V * envelope * np.sin(2 * np.pi * frequency * after)
        for tap, scale in zip(taps, tap_ring):
            tap[inside] = 1.2 + smooth + scale * sine
    return time, strobe, taps[0], taps[1]


def sine_response(frequency):
    """What a least-squares quadratic over 40 ns leaves of a unit sine at its centre, worst
    phase, by np.polyfit rather than the bench's weights."""
    offsets = np.arange(-400, 401) * STEP
    worst = 0.0
    for phase in np.linspace(0, np.pi, 48):
        values = np.sin(2 * np.pi * frequency * offsets + phase)
        fit = np.polyfit(offsets / 1e-9, values, 2)
        worst = max(worst, abs(values[400] - np.polyval(fit, 0.0)))
    return worst


def write(path, time, strobe, first, last):
    with open(path, "w") as handle:
        for row in zip(time, strobe, time, first, time, last):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_smooth_ramp_has_no_ringing():
    figures = ring.ring_figures(*waveform())
    assert figures["ring_lsb"] < 0.005


@pytest.mark.parametrize("frequency", [60e6, 165e6, 250e6])
def test_known_ring_is_read_as_the_quadratic_leaves_it(frequency):
    figures = ring.ring_figures(*waveform(ring_lsb=(0.3, 0.3), frequency=frequency))
    expected = 0.3 * sine_response(frequency)
    assert 0.8 * 0.3 < expected < 1.25 * 0.3
    assert figures["ring_r_last_lsb"] == pytest.approx(expected, rel=0.03)
    assert figures["ring_s_first_lsb"] == pytest.approx(expected, rel=0.03)


def test_decaying_ring_is_graded_from_30_ns():
    figures = ring.ring_figures(*waveform(ring_lsb=(0.4, 0.4), decay=40e-9))
    peak = 0.4 * sine_response(165e6) * np.exp(-30 / 40)
    assert figures["ring_lsb"] == pytest.approx(peak, rel=0.1)


@pytest.mark.parametrize("rings", [(0.1, 0.25), (0.25, 0.1)])
def test_worst_start_either_way(rings):
    figures = ring.ring_figures(*waveform(ring_lsb=rings))
    assert figures["ring_lsb"] == pytest.approx(0.25 * sine_response(165e6), rel=0.03)


@pytest.mark.parametrize("scales", [(0.5, 1.0), (1.0, 0.5)])
def test_worst_tap_either_way(scales):
    figures = ring.ring_figures(*waveform(ring_lsb=(0.2, 0.2), tap_ring=scales))
    response = sine_response(165e6)
    assert figures["ring_lsb"] == pytest.approx(0.2 * response, rel=0.03)
    assert min(figures["ring_r_first_lsb"], figures["ring_r_last_lsb"]) == pytest.approx(
        0.1 * response, rel=0.03)


def test_file_round_trip(tmp_path):
    write(tmp_path / "ring.txt", *waveform(ring_lsb=(0.3, 0.0)))
    figures = ring.ring_figures(*ring.read_waveform(tmp_path / "ring.txt"))
    assert figures["ring_r_first_lsb"] == pytest.approx(0.3 * sine_response(165e6), rel=0.03)
    assert figures["ring_s_first_lsb"] < 0.005


def test_missing_file_fails(tmp_path):
    with pytest.raises(ring.RingError):
        ring.read_waveform(tmp_path / "ring.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ring.txt"
    write(path, *waveform())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ring.RingError):
        ring.read_waveform(path)


def test_uneven_time_fails(tmp_path):
    time, strobe, first, last = waveform()
    time = time.copy()
    time[100:] += STEP / 2
    write(tmp_path / "ring.txt", time, strobe, first, last)
    with pytest.raises(ring.RingError):
        ring.read_waveform(tmp_path / "ring.txt")


def test_one_start_fails():
    time, strobe, first, last = waveform()
    strobe[time >= 1.9e-6] = 1.8
    with pytest.raises(ring.RingError):
        ring.ring_figures(time, strobe, first, last)


def test_short_waveform_fails():
    time, strobe, first, last = waveform()
    keep = time < STARTS[1] + 100e-9
    with pytest.raises(ring.RingError):
        ring.ring_figures(time[keep], strobe[keep], first[keep], last[keep])
