import pytest

from benches import characterise
from benches.convert_bench import conversion_error
from benches.spicerun import SpiceError


def test_slope_table_scales_by_current():
    slopes = characterise.slope_table({0: 1.0, 30: 1.5, 63: 2.0}, 30, 0.078)
    assert slopes[30] == pytest.approx(0.078)
    assert slopes[63] == pytest.approx(0.104)
    assert slopes[0] == pytest.approx(0.052)


def test_model_slopes_of_a_linear_law():
    slopes = {code: 0.07 + 0.0003 * code for code in range(64)}
    params, misfit = characterise.model_slopes(slopes)
    assert params["S0"] == pytest.approx(70000.0)
    assert params["S_bit0"] == pytest.approx(300.0)
    assert params["S_bit5"] == pytest.approx(9600.0)
    assert misfit == pytest.approx(0.0, abs=1e-9)


def test_model_slopes_misfit_of_a_bent_law():
    slopes = {code: 0.07 + 0.0003 * code + 1e-6 * code * code for code in range(64)}
    _, misfit = characterise.model_slopes(slopes)
    assert misfit > 0.1


def test_error_sign():
    assert characterise.error_pct(0.078125 * 1.01) == pytest.approx(1.0)
    assert characterise.error_pct(0.078125 * 0.98) == pytest.approx(-2.0)


@pytest.mark.parametrize("raw, worst", [
    ({"zero": 20, "low": 41, "high": 101}, 0.5),
    ({"zero": 20, "low": 43, "high": 101}, 2.5),
    ({"zero": 20, "low": 41, "high": 104}, 3.5),
    ({"zero": 22, "low": 41, "high": 101}, 1.5),
])
def test_conversion_error(raw, worst):
    assert conversion_error(raw) == pytest.approx(worst)


def test_conversion_error_missing_code():
    with pytest.raises(SpiceError):
        conversion_error({"zero": 20, "high": 101})


COMPARATOR = {"pedestal_lsb": 14.0, "offset_zero_mv": 0.2, "offset_mid_mv": 1.4,
              "offset_full_mv": -0.8, "delay_zero_ns": 36.0, "delay_mid_ns": 35.0,
              "delay_full_ns": 30.0}


def test_comparator_params():
    params = characterise.comparator_params(COMPARATOR)
    assert params["pedestal"] == pytest.approx(14.0 * 0.8 / 1024)
    # the model lowers its threshold by the offset, so a higher trip is a negative offset
    assert params["offset_zero"] == pytest.approx(0.0)
    assert params["offset_mid"] == pytest.approx(-1.2e-3)
    assert params["offset_full"] == pytest.approx(1.0e-3)
    assert params["delay_zero"] == pytest.approx(36e-9)
    assert params["delay_full"] == pytest.approx(30e-9)


@pytest.mark.parametrize("name", sorted(COMPARATOR))
def test_comparator_params_missing_figure(name):
    figures = dict(COMPARATOR)
    del figures[name]
    with pytest.raises(SpiceError):
        characterise.comparator_params(figures)


def test_comparator_params_negative_delay():
    with pytest.raises(SpiceError):
        characterise.comparator_params(dict(COMPARATOR, delay_mid_ns=-1.0))


def test_ramp_params():
    terms = {"vref": 1.199, "t_start": 9e-9, "residual": [0.1e-3 * i for i in range(33)],
             "slope": 78e3}
    params = characterise.ramp_params(terms)
    assert params["vref"] == 1.199
    assert params["t_start"] == 9e-9
    assert params["inl_0"] == 0.0
    assert params["inl_32"] == pytest.approx(3.2e-3)


def test_at_code_scales_the_law_through_the_checked_slope(tmp_path):
    # code 30 sets bits 1 to 4; the law gives 78,000 V/s there and the checked ramp 78,390
    from trim.trim import TrimResult
    params = {"S0": 60000.0, "S_bit0": 300.0, "S_bit1": 600.0, "S_bit2": 1200.0,
              "S_bit3": 2400.0, "S_bit4": 13800.0, "S_bit5": 9600.0}
    terms = {"vref": 1.199, "t_start": 9e-9, "residual": [0.0] * 33, "slope": 78390.0}
    nominal = {"slope_vus": 0.07839, "terms": terms}
    trimmed = characterise.Trimmed({30: 1.56}, nominal, {}, params, 0.0, TrimResult(30, {}),
                                   characterise.COLUMN_RAMP, tmp_path / "core")
    checked = characterise.at_code(trimmed, {"idac_c30_ua": 1.5756}, tmp_path)
    assert checked.params["S0"] == pytest.approx(60000.0 * 1.005)
    assert checked.params["S_bit5"] == pytest.approx(9600.0 * 1.005)
    assert checked.params["vref"] == 1.199
    assert checked.draw_change == pytest.approx(1.0)
    # code 30 is the core run's code, so the checked ramp is the core run's, from its folder
    assert checked.folder == tmp_path / "core"


def test_at_code_takes_the_ramp_and_its_folder_from_the_check_run(tmp_path):
    # code 29 sets bits 0, 2, 3 and 4; the law gives 77,700 V/s there and the check run's
    # ramp 78,125, against 78,390 for the nominal ramp, which must not be taken
    from tests.test_rampfit import SLOPE, write_ramp
    from trim.trim import TrimResult
    params = {"S0": 60000.0, "S_bit0": 300.0, "S_bit1": 600.0, "S_bit2": 1200.0,
              "S_bit3": 2400.0, "S_bit4": 13800.0, "S_bit5": 9600.0}
    nominal = {"slope_vus": 0.07839, "terms": {"slope": 78390.0}}
    trimmed = characterise.Trimmed({29: 1.5}, nominal, {}, params, 0.0, TrimResult(29, {}),
                                   characterise.COLUMN_RAMP, tmp_path / "core")
    check = tmp_path / "check_c29"
    check.mkdir()
    write_ramp(check / "ramp.txt")
    checked = characterise.at_code(trimmed, {"idac_c29_ua": 1.5}, check)
    assert checked.folder == check
    assert checked.ramp["terms"]["slope"] == pytest.approx(SLOPE, rel=1e-3)
    assert checked.params["S0"] == pytest.approx(60000.0 * SLOPE / 77700.0, rel=1e-3)
    assert checked.draw_change == pytest.approx(0.0)


def test_at_code_without_the_check_current_fails(tmp_path):
    from trim.trim import TrimResult
    trimmed = characterise.Trimmed({30: 1.56}, {"slope_vus": 0.078, "terms": {}}, {}, {}, 0.0,
                                   TrimResult(30, {}), characterise.COLUMN_RAMP, tmp_path / "core")
    with pytest.raises(SpiceError):
        characterise.at_code(trimmed, {}, tmp_path)


def test_sample_ramp_takes_the_longer_step():
    _, control = characterise._core_netlist("ramp.sp", "2n")
    assert "tran 2n 11.62u" in control.splitlines()
    _, control = characterise._core_netlist("ramp.sp")
    assert "tran 0.5n 11.62u" in control.splitlines()


def test_step_without_a_single_tran_line_fails(monkeypatch):
    body = "V1 a 0 1\n.control\ntran 0.5n 1u\ntran 0.5n 2u\nwrdata ramp.txt v(a)\n.endc"
    monkeypatch.setattr(characterise, "bench_body", lambda deck: body)
    with pytest.raises(SpiceError, match="2 plain tran lines"):
        characterise._core_netlist("ramp.sp", "2n")


def test_law_codes_are_each_bit_alone_zero_and_the_nominal_code():
    assert characterise.LAW_CODES == (0, 1, 2, 4, 8, 16, 30, 32)


def test_at_code_outside_the_characterised_codes_has_no_draw_change(tmp_path):
    from tests.test_rampfit import write_ramp
    from trim.trim import TrimResult
    params = {"S0": 60000.0, "S_bit0": 300.0, "S_bit1": 600.0, "S_bit2": 1200.0,
              "S_bit3": 2400.0, "S_bit4": 13800.0, "S_bit5": 9600.0}
    nominal = {"slope_vus": 0.07839, "terms": {"slope": 78390.0}}
    currents = {code: 1.5 for code in characterise.LAW_CODES}
    trimmed = characterise.Trimmed(currents, nominal, {}, params, 0.0, TrimResult(29, {}),
                                   characterise.COLUMN_RAMP, tmp_path / "core")
    check = tmp_path / "check_c29"
    check.mkdir()
    write_ramp(check / "ramp.txt")
    assert characterise.at_code(trimmed, {"idac_c29_ua": 1.5}, check).draw_change is None
