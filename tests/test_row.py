import re

import pytest

from benches import row
from benches.spicerun import Corner, SpiceError, deck_text, parse_figures, run

EDGES = row.phase_edges()
RAMP_R = EDGES["ramp_r"] + 0.3e-9
RAMP_S = EDGES["ramp_s"] + 0.3e-9


def figures_of(crossings, codes, under=0, over=0, valid=1):
    """Printed figures of a row whose column k crosses at crossings[k] = (reset, signal), each in
    cycles after its ramp's start, and reads codes[k]."""
    figures = {"t_ramp_r": RAMP_R, "t_ramp_s": RAMP_S}
    for column, ((reset, signal), code) in enumerate(zip(crossings, codes)):
        figures[f"cross_r_{column}_ns"] = reset * row.CYCLE * 1e9
        figures[f"cross_s_{column}_ns"] = signal * row.CYCLE * 1e9
        figures[f"dout_{column}"] = code % (1 << row.RESULT_BITS)
        figures[f"under_{column}"] = under
        figures[f"over_{column}"] = over
        figures[f"valid_{column}"] = valid
    return figures


CROSSINGS = [(20.0 + 0.1 * k, 40.5 + 0.3 * k) for k in range(row.REAL_COLUMNS)]
CODES = [20 + (k > 3) for k in range(row.REAL_COLUMNS)]
READ = row.control_columns(row.REAL_COLUMNS)


# readout words and results

@pytest.mark.parametrize("word, value", [(0, 0), (1023, 1023), (1024, -1024), (2047, -1),
                                         (1985, -63)])
def test_signed(word, value):
    assert row.signed(word) == value


@pytest.mark.parametrize("word", [2048, -1, 12.5])
def test_signed_garbled(word):
    with pytest.raises(SpiceError):
        row.signed(word)


def test_results_from_crossings():
    results = row.row_results(figures_of(CROSSINGS, CODES))
    assert [r["crossing"] for r in results] == pytest.approx(
        [20.5 + 0.2 * k for k in range(row.REAL_COLUMNS)])
    assert [r["code"] for r in results] == CODES


def test_results_negative():
    crossings = [(20.0, 14.0)] * row.REAL_COLUMNS
    results = row.row_results(figures_of(crossings, [-6] * row.REAL_COLUMNS))
    assert results[0]["crossing"] == pytest.approx(-6.0)
    assert results[0]["code"] == -6


def test_results_missing_crossing():
    figures = figures_of(CROSSINGS, CODES)
    del figures["cross_s_3_ns"]
    with pytest.raises(SpiceError, match="column 3"):
        row.row_results(figures)


def test_results_read_before_valid():
    with pytest.raises(SpiceError, match="valid"):
        row.row_results(figures_of(CROSSINGS, CODES, valid=0))


# spread, gaps and errors

def test_spread_known():
    assert row.spread([20.0, 21.0, 22.0, 23.0]) == pytest.approx(1.2910, abs=1e-4)


def test_spread_needs_two():
    with pytest.raises(SpiceError):
        row.spread([20.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gap_either_order(order):
    results = [{"code": 20, "crossing": 20.2}, {"code": 21, "crossing": 20.1},
               {"code": 20, "crossing": 20.4}][::order]
    assert row.worst_gap(results) == pytest.approx(0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_either_order(order):
    results = [{"code": 20}, {"code": 22}, {"code": 21}][::order]
    assert row.worst_error(results, [20.5] * 3) == pytest.approx(1.5)


# the deck's own measures, on a row of sources

def known_row(crossings, codes, valid_at):
    """Sources for ramp_rst, done, each column's cmp and the readout pins, at deck times."""
    vdd = "{vddd}"
    lines = [f"Vramp_rst ramp_rst 0 pwl(0 {vdd} {RAMP_R - 0.05e-9:.6g} {vdd} "
             f"{RAMP_R + 0.05e-9:.6g} 0 {EDGES['mid']:.6g} 0 {EDGES['mid'] + 0.1e-9:.6g} {vdd} "
             f"{RAMP_S - 0.05e-9:.6g} {vdd} {RAMP_S + 0.05e-9:.6g} 0)",
             f"Vdone done 0 pwl(0 0 {EDGES['done']:.6g} 0 {EDGES['done'] + 0.1e-9:.6g} {vdd} "
             f"{EDGES['done'] + 10e-9:.6g} {vdd} {EDGES['done'] + 10.1e-9:.6g} 0)",
             f"Vvalid row_valid 0 pwl(0 0 {valid_at:.6g} 0 {valid_at + 0.1e-9:.6g} {vdd})"]
    for column, (reset, signal) in enumerate(crossings):
        rise_r, rise_s = RAMP_R + reset * row.CYCLE, RAMP_S + signal * row.CYCLE
        lines.append(f"Vcmp{column} cmp{column} 0 pwl(0 0 {rise_r:.6g} 0 "
                     f"{rise_r + 0.2e-9:.6g} {{vdd}} {EDGES['mid']:.6g} {{vdd}} "
                     f"{EDGES['mid'] + 0.2e-9:.6g} 0 {rise_s:.6g} 0 {rise_s + 0.2e-9:.6g} {{vdd}})")
    # the readout pins step to each column's word half a cycle before it is read
    pins = {f"d{bit}": [(code >> bit) & 1 for code in codes] for bit in range(row.RESULT_BITS)}
    pins["dout_under"] = [0, 1] + [0] * (row.CONTROL_COLUMNS - 2)
    pins["dout_over"] = [0] * (row.CONTROL_COLUMNS - 1) + [1]
    for pin, levels in pins.items():
        points = ["0 0"]
        for column, level in enumerate(levels):
            at = EDGES["read"] + (column * row.READ_STEP_CYCLES + 1) * row.CYCLE
            points += [f"{at:.6g} {vdd if column and levels[column - 1] else 0}",
                       f"{at + 0.1e-9:.6g} {vdd if level else 0}"]
        lines.append(f"V{pin} {pin} 0 pwl({' '.join(points)})")
    # a supply of 100 uA through a meter, and one that draws none
    lines += ["Vsupply supply 0 {vdd}", "Vm_load supply load 0", "Rload load 0 18k",
              "Vm_idle supply idle 0", "Ridle idle supply 1k"]
    lines += [".csparam vhalf = {0.5*vddd}", ".csparam chalf = {0.5*vdd}"]
    return "\n".join(lines)


def run_known(tmp_path, crossings, codes, valid_at=EDGES["done"] + 1e-9):
    (tmp_path / "supply.sp").write_text(".param vdd = 1.8\n.param vddd = 1.8\n")
    (tmp_path / "empty.sp").write_text("\n")
    corner = Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path),
                     "SIGNOFF_HEADER": str(tmp_path / "supply.sp"),
                     "SIGNOFF_NETLIST": str(tmp_path / "empty.sp"),
                     "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    body = known_row(crossings, codes, valid_at) + "\n" + "\n".join(
        row._control(EDGES, read=READ, meter_names=["vm_load", "vm_idle"]))
    figures, _ = run(corner, "row", deck_text(corner, "known row", body))
    return figures


def test_deck_measures_known_row(tmp_path):
    codes = [20, -6, 1023, 0, 5, 700, -63, 21]
    figures = run_known(tmp_path, CROSSINGS, codes)
    results = row.row_results(figures, READ)
    assert [r["crossing"] for r in results] == pytest.approx(
        [s - r for r, s in CROSSINGS[READ.start:]], abs=0.01)
    assert [r["code"] for r in results] == codes
    assert [r["under"] for r in results] == [0, 1, 0, 0, 0, 0, 0, 0]
    assert [r["over"] for r in results] == [0, 0, 0, 0, 0, 0, 0, 1]
    assert figures["vm_load_ua"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vm_idle_ua"] == pytest.approx(0.0, abs=1e-3)
    # the columns that the control does not read give crossings only
    assert "dout_0" not in figures and "cross_s_0_ns" in figures


def test_deck_measures_late_valid(tmp_path):
    figures = run_known(tmp_path, CROSSINGS, CODES[:row.CONTROL_COLUMNS], valid_at=EDGES["end"])
    with pytest.raises(SpiceError, match="valid"):
        row.row_results(figures, READ)


def test_deck_measures_no_reset_crossing(tmp_path):
    crossings = list(CROSSINGS)
    crossings[2] = (-5.0, 40.0)
    with pytest.raises(SpiceError, match="t_cross"):
        run_known(tmp_path, crossings, CODES[:row.CONTROL_COLUMNS])
    printed = parse_figures((tmp_path / "row" / "run.log").read_text(), required=False)
    assert "cross_s_2_ns" in printed and "cross_r_2_ns" not in printed


# phase lengths, held to the row control's

@pytest.mark.parametrize("name, value", [
    ("AutoZeroCycles", row.AUTO_ZERO_CYCLES),
    ("HoldCycles", row.HOLD_CYCLES), ("ReleaseCycles", row.RELEASE_CYCLES),
    ("LeadCycles", row.LEAD_CYCLES),
    ("ResetCounts", row.RESET_COUNTS), ("MidResetCycles", row.MID_RESET_CYCLES),
    ("SignalCounts", row.SIGNAL_COUNTS)])
def test_phase_lengths_match_the_rtl(name, value):
    rtl = (row.ROOT / "rtl" / "inuslope_row.sv").read_text()
    found = re.findall(rf"localparam int {name} = (\d+);", rtl)
    assert found == [str(value)]


# lag along the line

def test_lag_from_the_fit_lines():
    # the last tap starts 77.1 ns after the first from a level 5.59 mV lower
    first = {"t_start": 387.4e-9, "vref": 1.17174, "slope": 78010.0}
    last = {"t_start": 464.5e-9, "vref": 1.16615, "slope": 78010.0}
    assert row.lag_lsb(first, last) == pytest.approx(0.543, abs=0.005)
    assert row.lag_lsb(last, first) == pytest.approx(-0.543, abs=0.005)


def test_lag_of_a_delayed_copy():
    first = {"t_start": 10e-9, "vref": 1.2, "slope": 78125.0}
    last = {"t_start": 30e-9, "vref": 1.2, "slope": 78125.0}
    assert row.lag_lsb(first, last) == pytest.approx(2.0)


def test_whole_row_instance():
    body = row.deck(29, [20.5 * row.LSB_V] * row.COLUMNS, 0.0, "/project")
    instance = body[body.index("Xarray"):].split("inuslope_array")[0]
    words = instance.replace("\n+", " ").split()
    assert words[:16] == ["Xarray", "vdda0", "vssa0", "vdda8", "vssa8", "iref", "vref", "t5",
                          "t4", "t3", "t2", "t1", "t0", "az", "ramp_rst", "ramp"]
    assert words[16:18] == ["vin0", "vin1"] and words[-1] == "cmp255"
    assert len(words) == 16 + 2 * row.COLUMNS
    # one supply, fed at both ends, metered there
    assert "Vfeed_head vdda vdda0 0" in body and "Vfeed_end vdda vdda8 0" in body
    assert '"/project/build/row"' in body
    control = body[body.index("Actrl"):body.index("row\n")]
    assert "dcmp255" in control and "dcmp248" in control and "dcmp247" not in control
    assert "cross_r_0_ns" in body and "cross_s_255_ns" in body
    assert "dout_248" in body and "dout_0 " not in body


# groups, shading and tail currents

def test_groups_and_copies_make_the_row():
    columns = [c for members in row.group_columns().values() for c in members]
    assert columns == list(range(row.REAL_COLUMNS)) and row.REAL_COLUMNS >= 16
    assert sum(row.section_copies().values()) + row.REAL_COLUMNS == row.COLUMNS
    taps = [row.group_tap(name) for name in row.group_columns()]
    assert taps == [1, row.SECTIONS // 2, row.SECTIONS]


def group_values(first, mid, last):
    values = {}
    for name, level in (("first", first), ("mid", mid), ("last", last)):
        for column in row.group_columns()[name]:
            values[column] = level
    return values


@pytest.mark.parametrize("mid", [20.3, 19.7])
def test_shading_known(mid):
    # group means 20.0, mid and 20.0: the mean of the three is 20.1 or 19.9
    assert row.shading(group_values(20.0, mid, 20.0)) == pytest.approx(0.2)


def test_shading_leaves_out_the_scene():
    values = group_values(20.0, 20.0, 20.0)
    victim = row.group_columns()["last"][-1]
    values[victim] = 900.0
    assert row.shading(values, excluded=[victim]) == pytest.approx(0.0)
    assert row.shading(values) > 100


def test_shading_missing_column():
    values = group_values(20.0, 20.0, 20.0)
    del values[row.group_columns()["mid"][0]]
    with pytest.raises(SpiceError, match="column"):
        row.shading(values)


def tail_figures(first=10.0, mid=10.0, last=10.0, copy=10.0, copy4=None, instant="hold"):
    figures = {}
    for name, level in (("first", first), ("mid", mid), ("last", last)):
        for column in row.group_columns()[name]:
            figures[f"tail_c{column}_{instant}_ua"] = level
    for section in row.section_copies():
        figures[f"tail_s{section}_{instant}_ua"] = copy
    if copy4 is not None:
        figures[f"tail_s4_{instant}_ua"] = copy4
    return figures


def test_tail_spread_known():
    assert row.tail_spread(tail_figures(mid=9.8), "hold") == pytest.approx(2.0)
    assert row.tail_spread(tail_figures(mid=9.8, copy4=9.7), "hold") == pytest.approx(3.0)
    # a higher far end counts as a lower one does
    assert row.tail_spread(tail_figures(last=10.25), "hold") == pytest.approx(2.5)


def test_tail_spread_against_the_first_tap():
    # every site 2% under the first tap's columns
    figures = tail_figures(first=10.0, mid=9.8, last=9.8, copy=9.8)
    assert row.tail_spread(figures, "hold") == pytest.approx(2.0)


def test_tail_spread_missing_or_garbled():
    with pytest.raises(SpiceError, match="done"):
        row.tail_spread(tail_figures(), "done")
    figures = tail_figures()
    figures["tail_s3_hold_ua"] = -1.0
    with pytest.raises(SpiceError, match="not a current"):
        row.tail_spread(figures, "hold")
