import cmath
import math
import re

import pytest

from benches import characterise
from benches.spicerun import (ROOT, Corner, SpiceError, bench_body, deck_text, need,
                              parse_figures, run)

CASES = ROOT / "tests" / "cases" / "deck_measure"
LSB_MV = 0.78125
FAST_SLOPE_MV_NS = 0.078125
SLOW_SLOPE_MV_NS = 0.015625
DAC_NOMINAL_UA = 1.5625
TOLERANCES = {"deg": {"abs": 0.5}, "mhz": {"rel": 0.01}, "db": {"abs": 0.01},
              "mv": {"abs": 0.02}, "lsb": {"abs": 0.02}, "ns": {"abs": 0.2},
              "ua": {"rel": 0.002}, "converted": {"abs": 0}}


# deck parts

def control(deck):
    body = bench_body(deck)
    if body.count(".control") != 1 or body.count(".endc") != 1:
        raise SpiceError(f"benches/{deck} has no single control section")
    return body[body.index(".control"):body.index(".endc") + len(".endc")]


def measure_blocks(deck, *names):
    """The control section's `* measure: NAME` blocks, each up to the next marker or .endc."""
    blocks, name = {}, None
    for line in control(deck).splitlines()[1:-1]:
        marker = re.match(r"\*\s*measure:\s*(.+?)\s*$", line)
        if marker:
            name = marker.group(1)
            blocks[name] = []
        elif name is not None:
            blocks[name].append(line)
    missing = [name for name in names if name not in blocks]
    if missing:
        raise SpiceError(f"benches/{deck} has no measure block {', '.join(missing)}")
    return "\n".join([".control"] + [line for name in names for line in blocks[name]] + [".endc"])


def deck_lines(deck, *sources):
    """The deck's own lines of the named sources, such as its loop probes."""
    lines = []
    for source in sources:
        found = [line for line in bench_body(deck).splitlines()
                 if line.split()[:1] == [source]]
        if len(found) != 1:
            raise SpiceError(f"benches/{deck} has {len(found)} lines of {source}")
        lines += found
    return "\n".join(lines)


# known circuits

def known_corner(directory=".", netlist=""):
    return Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(directory),
                   "SIGNOFF_HEADER": str(CASES / "supply.sp"), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def simulate(tmp_path, case, body, name="run", edits=(), **params):
    """Run body after the known circuit of case, edited, and with its .param lines set."""
    text = (CASES / case).read_text()
    for old, new in edits:
        assert old in text, f"{case} has no {old!r}"
        text = text.replace(old, new)
    for param, value in params.items():
        text, count = re.subn(rf"(?m)^\.param\s+{param}\s*=.*$", f".param {param} = {value}",
                              text)
        assert count == 1, f"{case} has {count} '.param {param}' lines"
    netlist = tmp_path / f"{name}_{case}"
    netlist.write_text(text)
    corner = known_corner(tmp_path, netlist)
    figures, _ = run(corner, name, deck_text(corner, f"known circuit {case}", body))
    return figures


def crossover(loop_gain):
    """Unity-gain frequency and phase margin of loop_gain(f), whose magnitude falls once."""
    low, high = 1.0, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(loop_gain(low)))


def stage(resistance, capacitance, frequency):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


def assert_hand(figures, hand):
    for name, value in hand.items():
        measured, = need(figures, name)
        assert measured == pytest.approx(value, **TOLERANCES[name.rsplit("_", 1)[-1]]), name


# op-amp loop gain

def opamp_hand(scale=1):
    """Worst pm_deg, ugf_mhz and gain_db over the three levels of opamp_loop.sp.

    The second stage's transconductance follows the level, so the lowest level has the
    lowest crossover and the highest level the least margin.
    """
    r_out, r_load = 15e3, 30e3
    loops, gains = [], []
    for level in (1.2, 0.8, 0.4):
        gm_product = scale * 1e-3 * 1e-3 * level / 1.2

        def loop_gain(f):
            return (gm_product * stage(100e3, 160e-12, f)
                    * stage(r_out * r_load / (r_out + r_load), 1e-12, f))

        loops.append(crossover(loop_gain))
        # a0 is read from sum to the driven side of the voltage probe, which also feeds the
        # load through the probe
        gains.append(20 * math.log10(gm_product * 100e3 * r_out + r_out / r_load))
    return {"pm_deg": min(pm for _, pm in loops), "ugf_mhz": min(ugf for ugf, _ in loops) / 1e6,
            "gain_db": min(gains)}


def opamp_run(tmp_path, **params):
    body = deck_lines("opamp.sp", "Vinjv", "Vinji", "Iinji") + "\n" + control("opamp.sp")
    return simulate(tmp_path, "opamp_loop.sp", body, "opamp", **params)


def test_opamp_positive_feedback(tmp_path):
    figures = opamp_run(tmp_path, sense=-1)
    with pytest.raises(SpiceError, match="pm_deg"):
        need(figures, "pm_deg")


def test_opamp_missing_node(tmp_path):
    with pytest.raises(SpiceError, match="sumv"):
        opamp_run(tmp_path, edits=[("Xcopyv lvl sumv", "Xcopyv lvl sum_v")])


# auto-zero loops

AZ_LOOPS = {1: {"output": "pout", "c1": 160e-12, "gm2": 1e-3, "c2": 1e-12},
            2: {"output": "cso", "c1": 16e-12, "gm2": 0.5e-3, "c2": 0.1e-12}}


def azloop_hand(scale=1, bridge=math.inf):
    """Figures of the two loops of azloop_loops.sp, and the closed loops' level shifts.

    A bridge (ohm) across loop 1's break carries reverse transmission. The bench's loop gain
    is then (y12 + y21)/(y11 + y22) of the two-port at the break, in which the bridge adds
    -1/bridge to y12 and y21 and 1/bridge to y11 and y22.
    """
    hand = {}
    for loop, values in AZ_LOOPS.items():
        bridge_admittance = 1 / bridge if loop == 1 else 0

        def loop_gain(f):
            forward = scale * 1e-3 * values["gm2"] * stage(10e3, values["c1"], f)
            sides = 1 / 15e3 + 1 / 30e3 + 2j * math.pi * f * values["c2"]
            return (forward - 2 * bridge_admittance) / (sides + 2 * bridge_admittance)

        ugf, pm = crossover(loop_gain)
        # the closed loop shorts the bridge
        dc_gain = scale * 1e-3 * values["gm2"] * 10e3 / (1 / 15e3 + 1 / 30e3)
        hand[f"pm_loop{loop}_deg"] = pm
        hand[f"crossover_loop{loop}_mhz"] = ugf / 1e6
        # the sweep starts at 1 kHz
        hand[f"gain_loop{loop}_db"] = 20 * math.log10(abs(loop_gain(1e3)))
        hand[f"{values['output']}_shift_mv"] = (dc_gain / (1 + dc_gain) - 1) * 1200
    hand["pm_deg"] = min(hand["pm_loop1_deg"], hand["pm_loop2_deg"])
    return hand


def azloop_run(tmp_path, **params):
    body = deck_lines("azloop.sp", "Vp1", "Ip1", "Vp2", "Ip2") + "\n" + control("azloop.sp")
    return simulate(tmp_path, "azloop_loops.sp", body, "azloop", **params)


def test_azloop_bridged_break(tmp_path):
    loop1 = "Xloop1 ref pout pout_fb loop\n"
    figures = azloop_run(tmp_path, edits=[(loop1, loop1 + "Rbridge pout pout_fb 20k\n")])
    assert_hand(figures, azloop_hand(bridge=20e3))
    with pytest.raises(AssertionError):
        assert_hand(figures, azloop_hand())


def test_azloop_positive_feedback(tmp_path):
    figures = azloop_run(tmp_path, loop2_sense=-1)
    hand = azloop_hand()
    assert_hand(figures, {name: hand[name] for name in ("pm_loop1_deg", "crossover_loop1_mhz")})
    assert not {"pm_loop2_deg", "crossover_loop2_mhz", "pm_deg"} & figures.keys()


def test_azloop_missing_node(tmp_path):
    with pytest.raises(SpiceError, match="xclosed"):
        azloop_run(tmp_path, edits=[("xclosed closed\n", "")])


# comparator trip and delay

SLOTS = {"zero": (-12.0 * LSB_MV, 25), "mid": (-15.4 * LSB_MV, 30), "full": (-10.9 * LSB_MV, 20)}


def designed_pedestal_lsb():
    """The deck's designed pedestal at 1.8 V, against which it reports each offset."""
    found = re.findall(r"(?m)^let p_nom = (\S+) \* lsb$", bench_body("comparator.sp"))
    assert len(found) == 1, "the comparator deck has no single designed pedestal at 1.8 V"
    return float(found[0])


def comparator_hand(delay_scale=1):
    """Figures of comparator_delay.sp, whose slots trip at ramp - vin = trip after delay.

    The static trip is read on the slow ramp at the output edge, so it lies below the true
    trip by the slow slope times the delay. The delay on the fast ramp is counted from that
    lower level and comes out short by the ratio of the slopes.
    """
    hand = {}
    for slot, (trip_mv, delay_ns) in SLOTS.items():
        delay_ns *= delay_scale
        seen_mv = trip_mv - SLOW_SLOPE_MV_NS * delay_ns
        hand[f"offset_{slot}_mv"] = seen_mv + designed_pedestal_lsb() * LSB_MV
        hand[f"delay_{slot}_ns"] = delay_ns * (1 - SLOW_SLOPE_MV_NS / FAST_SLOPE_MV_NS)
        if slot == "zero":
            hand["pedestal_lsb"] = -seen_mv / LSB_MV
    hand["offset_mv"] = hand["offset_zero_mv"]
    hand["delay_ns"] = hand["delay_mid_ns"]
    hand["converted"] = 1
    # the mid slot's supply after the step at the end of conversion 1
    hand["idd_ua"] = 14.0
    return hand


def comparator_body():
    return measure_blocks("comparator.sp", "trip and delay", "supply current")


def comparator_run(tmp_path, **params):
    return simulate(tmp_path, "comparator_delay.sp", comparator_body(), "comparator", **params)


def test_comparator_falls_back(tmp_path):
    figures = comparator_run(tmp_path, mid_glitch=1)
    converted, = need(figures, "converted")
    assert converted == 0


def test_comparator_falling_edge(tmp_path):
    with pytest.raises(SpiceError, match="measure"):
        comparator_run(tmp_path, edge=-1)
    printed = parse_figures((tmp_path / "comparator" / "run.log").read_text(), required=False)
    assert printed.get("converted") == 0
    assert not {"offset_mv", "pedestal_lsb", "delay_ns"} & printed.keys()


def test_comparator_missing_node(tmp_path):
    with pytest.raises(SpiceError, match="ramp"):
        comparator_run(tmp_path, edits=[("Vramp ramp 0", "Vramp rmp 0"), ("v(ramp)", "v(rmp)")])


def test_comparator_blocks_named():
    with pytest.raises(SpiceError, match="settling"):
        measure_blocks("comparator.sp", "trip and delay", "settling")


# known answers, and a doubled loop gain or delay

KNOWN = {"opamp": (opamp_run, opamp_hand, "scale"), "azloop": (azloop_run, azloop_hand, "scale"),
         "comparator": (comparator_run, comparator_hand, "delay_scale")}


@pytest.mark.parametrize("bench", KNOWN)
def test_known_answer(tmp_path, bench):
    bench_run, hand, _ = KNOWN[bench]
    assert_hand(bench_run(tmp_path), hand())


@pytest.mark.parametrize("bench", KNOWN)
def test_known_answer_doubled(tmp_path, bench):
    bench_run, hand, factor = KNOWN[bench]
    figures = bench_run(tmp_path, **{factor: 2})
    assert_hand(figures, hand(**{factor: 2}))
    with pytest.raises(AssertionError):
        assert_hand(figures, hand())


# dac current meter

def dac_bench_body(deck_join):
    return deck_join + "\n" + control("dac.sp")


def dac_characterise_body(deck_join):
    lines = characterise._dac_lines(known_corner(), list(characterise.CODES))
    return "\n".join([deck_join, ".control"] + lines + [".endc"])


METERS = {"dac.sp": (dac_bench_body, "dac.sp"), "characterise": (dac_characterise_body, "ramp.sp")}


def dac_currents(tmp_path, meter, join="Vjoin", **params):
    body, deck = METERS[meter]
    deck_join = deck_lines(deck, "Vjoin").replace("Vjoin", join, 1)
    figures = simulate(tmp_path, "dac_law.sp", body(deck_join), "dac", **params)
    currents = {int(match.group(1)): value for name, value in figures.items()
                if (match := re.fullmatch(r"idac_c(\d+)_ua", name))}
    assert {0, 1, 2, 4, 8, 16, 32, 63} <= currents.keys()
    return currents


def dac_law(code, factor=1):
    return factor * DAC_NOMINAL_UA * (0.867 + 0.00482 * code)


@pytest.mark.parametrize("meter", METERS)
def test_dac_current_per_code(tmp_path, meter):
    for code, current in dac_currents(tmp_path, meter).items():
        assert current == pytest.approx(dac_law(code), rel=1e-4), code


@pytest.mark.parametrize("meter", METERS)
@pytest.mark.parametrize("params, factor", [({"direction": -1}, -1), ({"i_nom": "3.125u"}, 2)])
def test_dac_current_turned_or_doubled(tmp_path, meter, params, factor):
    for code, current in dac_currents(tmp_path, meter, **params).items():
        assert current == pytest.approx(dac_law(code, factor), rel=1e-4), code
        assert current != pytest.approx(dac_law(code), rel=0.1)


@pytest.mark.parametrize("meter", METERS)
def test_dac_meter_missing(tmp_path, meter):
    with pytest.raises(SpiceError, match="vjoin"):
        dac_currents(tmp_path, meter, join="Vmeter")


# latched result and flags

READOUTS = {"convert.sp": ("raw_code", "under_flag", "over_flag"),
            "logic_cosim.sp": ("code", "under", "over")}


def readout_run(tmp_path, deck, **params):
    body = measure_blocks(deck, "readout").replace(".control", ".control\ntran 1n 200n", 1)
    return simulate(tmp_path, "readout.sp", body, "readout", **params)


@pytest.mark.parametrize("deck", READOUTS)
@pytest.mark.parametrize("code, under, over", [(613, 1.8, 0), (0, 0, 1.8), (1023, 1.3, 1.3),
                                               (1, 0.5, 1.1)])
def test_readout_flags(tmp_path, deck, code, under, over):
    figures = readout_run(tmp_path, deck, code=code, under_level=under, over_level=over)
    names = READOUTS[deck]
    assert need(figures, *names) == [code, int(under > 0.9), int(over > 0.9)]


@pytest.mark.parametrize("deck", READOUTS)
def test_readout_leaves_no_file(tmp_path, deck):
    readout_run(tmp_path, deck, under_level=1.3)
    assert sorted(path.name for path in (tmp_path / "readout").iterdir()) == [
        ".spiceinit", "run.log", "run.sp"]


@pytest.mark.parametrize("deck", READOUTS)
def test_readout_missing_pin(tmp_path, deck):
    with pytest.raises(SpiceError, match="non-existent|under"):
        readout_run(tmp_path, deck, edits=[("Vunder under 0", "Vunder undr 0")])


# line driver loop gain

def line_loop_gain(scale, c_line):
    def loop_gain(f):
        return (scale * 1e-3 * stage(100e3, 160e-12, f) * 1e-3 * stage(1e3, 1e-12, f)
                * 1e-3 * stage(10e3, 0.5e-12 + c_line, f))
    return loop_gain


def phase_crossing_margin(loop_gain):
    """Gain margin in dB where the phase of loop_gain(f), which falls from -90 to -270
    degrees, passes -180."""
    low, high = 1e5, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        behind = math.degrees(cmath.phase(-loop_gain(middle))) > 0
        low, high = (middle, high) if behind else (low, middle)
    return -20 * math.log10(abs(loop_gain(low)))


def line_hand(scale=1):
    """Worst phase and gain margins of line_loop.sp's two loops, the same in every state."""
    loops = [line_loop_gain(scale, c_line) for c_line in (1e-12, 3e-12)]
    return {"pm_deg": min(crossover(loop)[1] for loop in loops),
            "gain_margin_db": min(phase_crossing_margin(loop) for loop in loops)}


def line_run(tmp_path, **params):
    body = deck_lines("line_loop.sp", "Vp1", "Ip1", "Vp256", "Ip256") + "\n" + control(
        "line_loop.sp")
    return simulate(tmp_path, "line_loop.sp", body, "line", **params)


def test_line_loop_known(tmp_path):
    figures = line_run(tmp_path)
    hand = line_hand()
    assert 10 < hand["gain_margin_db"] < 30
    assert need(figures, "pm_deg")[0] == pytest.approx(hand["pm_deg"], abs=0.5)
    assert need(figures, "gain_margin_db")[0] == pytest.approx(hand["gain_margin_db"], abs=0.1)


def test_line_loop_worst_copy_either_way(tmp_path):
    swapped = [("Xh1 lvl drive1 ramp1 sum1 copy c_line=1p", "Xh1 lvl drive1 ramp1 sum1 copy c_line=3p"),
               ("Xh256 lvl drive256 ramp256 sum256 copy c_line=3p",
                "Xh256 lvl drive256 ramp256 sum256 copy c_line=1p")]
    figures = line_run(tmp_path, edits=swapped)
    hand = line_hand()
    assert need(figures, "pm_deg")[0] == pytest.approx(hand["pm_deg"], abs=0.5)
    assert need(figures, "gain_margin_db")[0] == pytest.approx(hand["gain_margin_db"], abs=0.1)
    assert need(figures, "gain_margin_reset_1col_db")[0] == pytest.approx(
        hand["gain_margin_db"], abs=0.1)


def test_line_loop_unstable_reads_a_negative_gain_margin(tmp_path):
    figures = line_run(tmp_path, scale=40)
    hand = line_hand(scale=40)["gain_margin_db"]
    assert hand < -5
    assert "pm_deg" not in figures
    assert need(figures, "gain_margin_db")[0] == pytest.approx(hand, abs=0.1)


def test_line_loop_doubled(tmp_path):
    figures = line_run(tmp_path, scale=2)
    hand, before = line_hand(scale=2), line_hand()
    assert need(figures, "pm_deg")[0] == pytest.approx(hand["pm_deg"], abs=0.5)
    assert need(figures, "gain_margin_db")[0] == pytest.approx(hand["gain_margin_db"], abs=0.1)
    assert abs(hand["gain_margin_db"] - before["gain_margin_db"]) > 5
    assert abs(hand["pm_deg"] - before["pm_deg"]) > 2


def test_line_loop_positive_feedback(tmp_path):
    with pytest.raises(SpiceError, match="measure"):
        line_run(tmp_path, scale=-1)
    printed = parse_figures((tmp_path / "line" / "run.log").read_text(), required=False)
    assert "pm_deg" not in printed


def test_line_loop_missing_node(tmp_path):
    with pytest.raises(SpiceError):
        line_run(tmp_path, edits=[("Xh256 lvl drive256 ramp256", "Xh256 lvl drive256 ramp_256")])
