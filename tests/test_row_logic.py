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
