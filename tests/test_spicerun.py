import pytest

from benches.spicerun import Corner, SpiceError, parse_figures


def test_figures_parsed():
    log = "Circuit: x\nslope_vus = 7.8125e-02\nreset_error_lsb = 0.05\nnoise line\n"
    assert parse_figures(log) == {"slope_vus": 0.078125, "reset_error_lsb": 0.05}


def test_no_figures_fails():
    with pytest.raises(SpiceError):
        parse_figures("Circuit: x\nonly text\n")


def test_garbled_value_skipped():
    assert parse_figures("a_ua = 1.5\nb_ua = nonsense\n") == {"a_ua": 1.5}


def test_missing_corner_variable():
    with pytest.raises(SpiceError):
        Corner({"SIGNOFF_CORNER": "tt"})
