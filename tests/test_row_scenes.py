import pytest

from benches import array_bench, crosstalk_bench, row, row_full_bench
from benches.spicerun import SpiceError

CASES = row.ROOT / "tests" / "cases"


# scenes inside the flat rows

def test_scene_inputs_put_victims_in_the_nominal_rows_only():
    inputs = array_bench.scene_inputs(True, row.REAL_COLUMNS)
    for column in array_bench.BRIGHT_VICTIMS:
        assert inputs["dark"][column] == array_bench.BRIGHT_LSB
        assert inputs["bright"][column] == array_bench.BRIGHT_LSB
    for column in array_bench.DARK_VICTIMS:
        assert inputs["bright"][column] == array_bench.DARK_LSB
    flat = array_bench.scene_inputs(False, row.REAL_COLUMNS)
    assert set(flat["dark"]) == {array_bench.DARK_LSB}
    assert set(flat["bright"]) == {array_bench.BRIGHT_LSB}
    # every victim is read out by the control
    read = set(row.control_columns(row.REAL_COLUMNS))
    assert set(array_bench.DARK_VICTIMS + array_bench.BRIGHT_VICTIMS) <= read


@pytest.mark.parametrize("order", [1, -1])
def test_scene_difference_takes_the_worst_victim(order):
    victims = (9, 14)[::order]
    dark = {9: 20.4, 14: 20.5}
    bright = {9: 20.6, 14: 20.1}
    assert array_bench.scene_difference(dark, bright, victims) == pytest.approx(0.4)


def test_bright_error_against_each_taps_gain():
    gains = {"first": 1.0, "mid": 1.001, "last": 0.998}
    values = {}
    for name, columns in row.group_columns().items():
        for column in columns:
            values[column] = array_bench.BRIGHT_LSB * gains[name]
    assert array_bench.bright_error(values, gains) == pytest.approx(0.0, abs=1e-9)
    # one far column 1.5 codes high
    far = row.group_columns()["last"][0]
    values[far] += 1.5
    assert array_bench.bright_error(values, gains) == pytest.approx(1.5)
    assert array_bench.bright_error(values, gains, excluded=[far]) == pytest.approx(0.0, abs=1e-9)
    # against the nominal slope everywhere the far tap's other columns read 1.8 codes low
    flat = {name: 1.0 for name in gains}
    assert array_bench.bright_error(values, flat) == pytest.approx(0.002 * 900, abs=1e-6)


# crosstalk against the quiet row

def test_crosstalk_shifts_known():
    quiet = {column: 40.0 + step for column, step in crosstalk_bench.VICTIMS.items()}
    flat = {column: value - 0.1 * crosstalk_bench.VICTIMS[column]
            for column, value in quiet.items()}
    shifts = crosstalk_bench.shifts(flat, quiet)
    assert sorted(shifts.values()) == pytest.approx([-0.3, -0.2, -0.1])
    assert set(shifts) == set(crosstalk_bench.VICTIMS)


def test_crosstalk_victims_are_transistor_columns_in_every_group():
    groups = {name for name, columns in row.group_columns().items()
              for column in crosstalk_bench.VICTIMS if column in columns}
    assert groups == {"first", "mid", "last"}


# the whole row's operating point from the reduced row's first point

def test_first_point_reads_node_voltages_of_the_first_point():
    points = row_full_bench.first_point(CASES / "first_point.raw")
    assert points == {"xhead.nb": 0.668, "line3": 1.2, "xcopies2.gv": 1.15, "az": 1.8,
                      "xcopies2.pout": 1.04}


def test_first_point_missing_or_garbled(tmp_path):
    with pytest.raises(row_full_bench.RawError, match="no raw file"):
        row_full_bench.first_point(tmp_path / "none.raw")
    with pytest.raises(row_full_bench.RawError, match="not a number"):
        row_full_bench.first_point(CASES / "first_point_garbled.raw")
    (tmp_path / "text.raw").write_text("a log, not a raw file\n")
    with pytest.raises(row_full_bench.RawError, match="not an ascii raw"):
        row_full_bench.first_point(tmp_path / "text.raw")


def test_whole_nodeset_maps_head_wiring_and_copies():
    points = row_full_bench.first_point(CASES / "first_point.raw")
    mapped = row_full_bench.whole_nodeset(points)
    assert mapped["xarray.xhead.nb"] == 0.668
    assert mapped["xarray.line3"] == 1.2
    # the copy of section 2 stands for columns 32 to 63
    assert mapped["xarray.xcol32.xcore.gv"] == 1.15
    assert mapped["xarray.xcol63.xcore.gv"] == 1.15
    assert "xarray.xcol31.xcore.gv" not in mapped and "xarray.xcol64.xcore.gv" not in mapped
    # the comparator joins its core's auto-zero ports, so pout is the comparator's node
    assert mapped["xarray.xcol40.pout"] == 1.04
    assert "xarray.xcol40.xcore.pout" not in mapped
    # a pin that the control's bridges drive is never set
    assert not any(name.endswith(".az") or name == "az" for name in mapped)


def test_whole_groups_stand_where_the_reduced_groups_do():
    whole = array_bench.whole_groups()
    assert whole["first"] == list(range(6))
    assert whole["mid"] == list(range(96, 101))
    assert whole["last"] == list(range(251, 256))
    means = row_full_bench.group_means({c: float(c) for c in range(row.COLUMNS)}, whole)
    assert means["last"] == pytest.approx(253.0)


def test_nodeset_lines_are_short():
    lines = row_full_bench.nodeset_lines({f"xarray.n{k}": 1.0 for k in range(13)})
    assert len(lines) == 3 and all(line.startswith(".nodeset v(") for line in lines)
