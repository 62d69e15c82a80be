import re
from pathlib import Path

import pytest

from benches.row_logic import BenchError, read_figure

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_log_gives_its_figure():
    assert read_figure(case("row_tb_fault.log"), "failures") == 40056


def test_reset_figure():
    log = "row_reset_unknowns = 3\nrow_reset_tb.sv:89: $finish called at 12520000 (1ps)\n"
    assert read_figure(log, "row_reset_unknowns") == 3


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        read_figure(case("row_tb_cut.log"), "failures")


def test_duplicated_figure_fails():
    with pytest.raises(BenchError):
        read_figure(case("row_tb_fault.log") * 2, "failures")


def test_figure_of_another_name_is_not_taken():
    with pytest.raises(BenchError):
        read_figure("row_failures = 0\nfailures = 0x\n", "failures")


@pytest.mark.parametrize("name, value", [
    ("AutoZeroCycles", 64), ("HoldCycles", 4), ("ReleaseCycles", 32), ("LeadCycles", 8),
    ("ResetCounts", 64),
    ("MidResetCycles", 32), ("SignalCounts", 1024),
])
def test_phase_lengths_are_readable(name, value):
    rtl = (Path(__file__).parent.parent / "rtl" / "inuslope_row.sv").read_text()
    assert re.findall(rf"localparam int {name} = (\d+);", rtl) == [str(value)]


# the control through d_cosim, as the row decks run it

def test_cosim_deck(tmp_path):
    from benches.spicerun import ROOT, run
    from tests.test_deck_measure import known_corner
    if not (ROOT / "build" / "row.so").is_file():
        pytest.fail("build/row.so is missing: run make row-cosim")
    (tmp_path / "supply.sp").write_text(".param vddd = 1.8\n")
    corner = known_corner(tmp_path, tmp_path / "supply.sp")
    lines = (ROOT / "benches" / "row_cosim.sp").read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip() != ".end")
    text = "\n".join([lines[0], ".param vddd = 1.8", body.replace("$ROOT", str(ROOT)), ".end"])
    figures, _ = run(corner, "cosim", text)
    assert [figures[f"result_{column}"] for column in range(8)] == [
        100, 500, -20, 1004, -19, 231, 1014, 960]
    assert [figures[f"under_{column}"] for column in range(8)] == [0, 0, 0, 1, 1, 0, 0, 0]
    assert [figures[f"over_{column}"] for column in range(8)] == [0, 0, 0, 0, 0, 1, 1, 0]
    assert [figures[name] for name in ("az_cycles", "hold_r_cycles", "ramp_r_cycles",
                                       "hold_cycles", "ramp_s_cycles", "done_cycles")] == [
        64, 32, 72, 36, 1032, 1]
