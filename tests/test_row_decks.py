import cmath
import math

import pytest

from benches import bias_loops
from benches.spicerun import SpiceError, deck_text, need, parse_figures, run
from benches.spicerun import bench_body
from tests.test_deck_measure import CASES, control, known_corner, simulate


def saved(deck):
    """The deck's .save lines and its control section."""
    lines = [line for line in bench_body(deck).splitlines() if line.startswith(".save")]
    return "\n".join(lines + [control(deck)])


# start-up

def startup_run(tmp_path, **params):
    return simulate(tmp_path, "row_startup.sp", saved("row_startup.sp"), "startup", **params)


def test_startup_known(tmp_path):
    figures = startup_run(tmp_path)
    for name, settle in (("ramp", 2.1), ("line", 4.1), ("nbc", 1.1), ("vrefc", 3.1), ("tail", 5.1)):
        assert need(figures, f"{name}_settle_us")[0] == pytest.approx(settle, abs=0.02), name
    assert need(figures, "settle_us")[0] == pytest.approx(5.1, abs=0.02)
    assert need(figures, "line_level_mv")[0] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("slowest", ["t_ramp", "t_nbc"])
def test_startup_worst_either_way(tmp_path, slowest):
    figures = startup_run(tmp_path, t_tail="2.5u", **{slowest: "9u"})
    assert need(figures, "settle_us")[0] == pytest.approx(8.1, abs=0.02)


def test_startup_line_judged_against_its_operating_point(tmp_path):
    with pytest.raises(SpiceError, match="measure"):
        startup_run(tmp_path, line_dc="1.2025")
    figures = parse_figures((tmp_path / "startup" / "run.log").read_text(), required=False)
    assert need(figures, "line_level_mv")[0] == pytest.approx(2.5, abs=0.01)
    assert "line_settle_us" not in figures
    assert "settle_us" not in figures
    assert need(figures, "nbc_settle_us")[0] == pytest.approx(1.1, abs=0.02)


def test_startup_unsettled_line(tmp_path):
    figures = startup_run(tmp_path, edits=[("{t_line + 2u} 1.2)", "{t_line + 2u} 1.19 40u 1.2)")])
    assert need(figures, "settle_us")[0] == pytest.approx(35.8, abs=0.05)


# kicks

def kick_run(tmp_path, **params):
    return simulate(tmp_path, "row_kick.sp", saved("row_kick.sp"), "kick", **params)


def test_kick_known(tmp_path):
    figures = kick_run(tmp_path)
    assert need(figures, "nb_kick_uv")[0] == pytest.approx(12.0, abs=0.05)
    assert need(figures, "nbc_kick_mv")[0] == pytest.approx(6.0, abs=0.01)
    assert need(figures, "tail_change_pct")[0] == pytest.approx(5.0, rel=0.02)


def test_kick_tail_spread_known(tmp_path):
    assert need(kick_run(tmp_path), "tail_spread_pct")[0] == pytest.approx(2.0, abs=0.01)
    (tmp_path / "rise").mkdir()
    assert need(kick_run(tmp_path / "rise", copy4_drop=-0.03),
                "tail_spread_pct")[0] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_either_sign(tmp_path, sign):
    figures = kick_run(tmp_path, nb_sign=sign, nb_kick="40u")
    assert need(figures, "nb_kick_uv")[0] == pytest.approx(40.0, abs=0.1)


def test_kick_crossing_row(tmp_path):
    figures = kick_run(tmp_path, edits=[("Vcmp cmpx8 0 0", "Vcmp cmpx8 0 pwl(0 0 2u 0 2.1u 1.8)")])
    assert "nb_kick_uv" not in figures


# bias loops

def loop_figures(tmp_path, scale=1):
    circuit = "\n".join([
        "Vbreak a b dc 0 ac 1",
        f"G1 n1 0 b 0 {scale * 1e-3}", "R1 n1 0 100k", "C1 n1 0 160p",
        "G2 n2 0 n1 0 1m", "R2 n2 0 10k", "C2 n2 0 1p",
        "E3 a 0 n2 0 -1", "Rb b 0 1g"])
    corner = known_corner(tmp_path, CASES / "supply.sp")
    body = circuit + "\n" + "\n".join(bias_loops.control("-v(a)/v(b)"))
    figures, _ = run(corner, "loop", deck_text(corner, "known loop", body))
    return figures


def crossing_margin(gain):
    low, high = 1.0, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low))), low / 1e6


def loop_hand(scale=1):
    def gain(f):
        return scale * 1e-3 * 100e3 / (1 + 2j * math.pi * f * 100e3 * 160e-12) * 1e-3 * 10e3 / (
            1 + 2j * math.pi * f * 10e3 * 1e-12)
    return crossing_margin(gain)


def assert_margin(figures, hand, scale):
    """The margin and crossover of hand(scale), and not the margin of the other scale."""
    margin, crossover = hand(scale)
    assert need(figures, "pm_deg")[0] == pytest.approx(margin, abs=0.5)
    assert need(figures, "f0_mhz")[0] == pytest.approx(crossover, rel=0.01)
    other_margin, _ = hand(3 - scale)
    assert need(figures, "pm_deg")[0] != pytest.approx(other_margin, abs=0.5)


@pytest.mark.parametrize("scale", [1, 2])
def test_loop_known(tmp_path, scale):
    assert_margin(loop_figures(tmp_path, scale), loop_hand, scale)


def test_loop_positive_feedback(tmp_path):
    figures = loop_figures(tmp_path, -1)
    with pytest.raises(SpiceError):
        need(figures, "pm_deg")


# a break whose driving node has a finite impedance: 10 Meg and 2 pF at s, 1.5 pF of load at g

def loaded_circuit(scale, break_lines):
    return "\n".join([
        *break_lines,
        "Cg g 0 1.5p",
        f"G1 n1 0 g 0 {scale * 1e-3}", "R1 n1 0 10k", "C1 n1 0 10p",
        "G2 0 s n1 0 10u", "Rs s 0 10meg", "Cs s 0 2p"])


def loaded_hand(scale=1, voltage_only=False):
    def gain(f):
        w = 2j * math.pi * f
        forward = scale * 1e-3 * 10e3 / (1 + w * 10e3 * 10e-12) * 10e-6
        if voltage_only:
            return (forward + w * 1.5e-12) / (1 / 10e6 + w * 2e-12)
        return forward / (1 / 10e6 + w * 3.5e-12)
    return crossing_margin(gain)


def loaded_figures(tmp_path, scale=1, voltage_only=False, control=None):
    if voltage_only:
        circuit = loaded_circuit(scale, ["Vbreak s g dc 0 ac 1"])
        lines = bias_loops.control("-v(s)/v(g)")
    else:
        circuit = loaded_circuit(scale, ["Vinject g s dc 0 ac 0", "Iinject 0 s dc 0 ac 0"])
        lines = control or bias_loops.injected_control("g", "vinject", "iinject")
    corner = known_corner(tmp_path, CASES / "supply.sp")
    body = circuit + "\n" + "\n".join(lines)
    figures, _ = run(corner, "loaded", deck_text(corner, "known loaded loop", body))
    return figures


@pytest.mark.parametrize("scale", [1, 2])
def test_injected_loop_known(tmp_path, scale):
    assert_margin(loaded_figures(tmp_path, scale), loaded_hand, scale)


def test_voltage_break_misreads_a_loaded_break(tmp_path):
    margin, _ = loaded_hand()
    voltage_margin, _ = loaded_hand(voltage_only=True)
    assert voltage_margin - margin > 15
    figures = loaded_figures(tmp_path, voltage_only=True)
    assert need(figures, "pm_deg")[0] == pytest.approx(voltage_margin, abs=0.5)


def test_injected_loop_positive_feedback(tmp_path):
    figures = loaded_figures(tmp_path, -1)
    with pytest.raises(SpiceError):
        need(figures, "pm_deg")


def test_injected_loop_missing_source(tmp_path):
    with pytest.raises(SpiceError):
        loaded_figures(tmp_path, control=bias_loops.injected_control("g", "vbreak", "iinject"))


def test_row_loads_place_every_column():
    for count in bias_loops.ROW_LOADS:
        lines = bias_loops.row_columns(count)
        inputs = [line for line in lines if line.startswith("Rin")]
        assert sum(5e3 / float(line.split()[-1]) for line in inputs) == pytest.approx(count)
    assert any("nbc8 " in line for line in bias_loops.row_columns(1))
