import pytest

from benches import column_copy

COMPARATOR = """* comparator of two devices
.subckt comparator_core vdda vssa iref nb vref vin ramp az cmp pout pout_fb cso cso_fb
M1 d1 gv tail vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCin_v gv vin sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Msw_r gr azb pout_fb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_gv gv vssa 15f
.ends
"""


def test_every_device_and_wire_scaled():
    text = column_copy.scaled("column_x32", 32, COMPARATOR)
    lines = text.splitlines()
    assert lines[0] == ".subckt column_x32 vdda vssa iref nb vref vin ramp az cmp"
    assert lines[1].startswith("XM1 d1 gv tail vssa") and lines[1].endswith(" m=32")
    assert lines[2].endswith("w=22 l=22 m=32")
    assert "pout_fb" not in text and lines[3].startswith("XMsw_r gr azb pout vdda")
    assert lines[4] == "Cw_gv gv vssa 480f"
    assert lines[-1] == ".ends" and text.endswith(".ends\n")


def test_the_real_comparator_scales():
    text = column_copy.scaled("column_x2", 2)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) > 30 and all(line.endswith(" m=2") for line in devices)


@pytest.mark.parametrize("copies", [0, 2.5])
def test_copies_must_be_whole(copies):
    with pytest.raises(column_copy.CopyError):
        column_copy.scaled("column_x", copies, COMPARATOR)


def test_unknown_line_fails():
    text = COMPARATOR.replace("Cw_gv gv vssa 15f", "Rw_gv gv vssa 15")
    with pytest.raises(column_copy.CopyError, match="Rw_gv"):
        column_copy.scaled("column_x32", 32, text)


def test_missing_core_fails():
    with pytest.raises(column_copy.CopyError, match="comparator_core"):
        column_copy.scaled("column_x32", 32, COMPARATOR.replace("comparator_core", "comp_core"))


def test_changed_ports_fail():
    with pytest.raises(column_copy.CopyError, match="ports"):
        column_copy.scaled("column_x32", 32, COMPARATOR.replace("vin ramp az", "vin az ramp"))
