import shutil
from pathlib import Path

import pytest

from doc import crossings

CASE = Path(__file__).parent / "cases" / "crossings"


@pytest.fixture
def folder(tmp_path):
    target = tmp_path / "crossings"
    shutil.copytree(CASE, target)
    return target


def test_rows_and_figures_land_under_their_crossing(folder):
    text = crossings.report(folder)
    assert "on commit abc123def456" in text
    rows = text.split("Rows\n----")[1].split("Figures\n-------")[0]
    pedestal = rows.split("   * - pedestal (LSB)\n")[1].split("\n\n")[0].splitlines()
    assert pedestal == ["     - at least 12, at most 16", "     - 13.5", "     - 13.5",
                        "     - 13.5", "     - 16.76 (missed)"]
    figures = text.split("Figures\n-------")[1]
    gain = figures.split("   * - opamp.gain_db\n")[1].split("   * - ")[0].splitlines()
    assert gain == ["     - 75.0"] * 4
    assert "   * - ramp.slope_vus\n     - failed" in figures


def test_row_logs_join_their_crossing(folder):
    text = crossings.report(folder)
    rows = text.split("Rows\n----")[1].split("Figures\n-------")[0]
    ring = rows.split("   * - line_ring (LSB)\n")[1].splitlines()[:5]
    assert ring == ["     - at most 0.1", "     - 0.004", "     - 0.12 (missed)", "     - 0.004",
                    "     - 0.004"]
    figures = text.split("Figures\n-------")[1]
    margin = figures.split("   * - line.gain_margin_db\n")[1].split("   * - ")[0].splitlines()
    assert margin == ["     - 16.2"] * 4
    assert "   * - row_kick.nb_kick_uv\n     - failed" in figures
    assert "ramp_driver, column_bias, column_ref" in text


def test_missing_row_log_fails(folder):
    (folder / "ss_cold_low_passives.row.txt").unlink()
    with pytest.raises(crossings.CrossingsError, match="no log"):
        crossings.report(folder)


def test_missing_log_fails(folder):
    (folder / "ff_hot_low_supply.txt").unlink()
    with pytest.raises(crossings.CrossingsError, match="no log"):
        crossings.report(folder)


def test_garbled_row_fails(folder):
    log = folder / "ss_cold_low_passives.txt"
    log.write_text(log.read_text().replace("71.5 deg (at least 60)", "71.5 deg at least 60"))
    with pytest.raises(crossings.CrossingsError, match="unread row line"):
        crossings.report(folder)


def test_row_of_another_crossing_fails(folder):
    log = folder / "ss_cold_low_passives.txt"
    log.write_text(log.read_text().replace("at ss_cold_low_passives", "at tt"))
    with pytest.raises(crossings.CrossingsError):
        crossings.report(folder)


def test_log_cut_before_signoff_closed_fails(folder):
    log = folder / "ss_cold_high_supply.txt"
    log.write_text("\n".join(log.read_text().splitlines()[:-1]))
    with pytest.raises(crossings.CrossingsError, match="closing line"):
        crossings.report(folder)
