import pytest

from layout import merge_fingers

HEAD = ".subckt core vdda vssa pb out\n"
TAIL = "Cw0 out vssa 1.5e-15\n.ends core\n"
FINGER = "X{n} {d} pb {s} vdda sky130_fd_pr__pfet_01v8 ad={ad} pd={pd} as={as_} ps={ps} w=1 l=8\n"


def finger(n, d, s, ad=0.29, as_=0.145, pd=2.58, ps=1.29):
    return FINGER.format(n=n, d=d, s=s, ad=ad, as_=as_, pd=pd, ps=ps)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_in_both_orientations_become_one_device():
    text = HEAD + finger(1, "x", "vdda") + finger(2, "vdda", "x") + finger(3, "x", "vdda") + TAIL
    (device,) = devices(merge_fingers.merge(text))
    params = dict(field.split("=") for field in device[6:])
    assert device[1:5] in (["x", "pb", "vdda", "vdda"], ["vdda", "pb", "x", "vdda"])
    assert (params["w"], params["l"], params["nf"]) == ("3", "8", "3")
    # the swapped finger brings its drain area to the drain side
    drain_area = 0.29 + 0.145 + 0.29 if device[1] == "x" else 0.145 + 0.29 + 0.145
    assert float(params["ad"]) == pytest.approx(drain_area)
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(3 * 0.435)
    assert float(params["pd"]) + float(params["ps"]) == pytest.approx(3 * 3.87)


def test_different_nodes_or_lengths_stay_apart():
    other_length = finger(3, "x", "vdda").replace("l=8", "l=2")
    text = HEAD + finger(1, "x", "vdda") + finger(2, "y", "vdda") + other_length + TAIL
    assert len(devices(merge_fingers.merge(text))) == 3


def test_supply_dummies_dropped_and_capacitors_kept():
    dummy = "X9 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=304.79 ps=2.64778k w=1 l=8\n"
    text = merge_fingers.merge(HEAD + dummy + finger(1, "x", "vdda") + TAIL)
    assert len(devices(text)) == 1
    assert "Cw0 out vssa 1.5e-15" in text
    assert "1 dummies with every terminal on one net dropped" in text


def test_missing_width_fails():
    text = HEAD + finger(1, "x", "vdda").replace(" w=1", "") + TAIL
    with pytest.raises(merge_fingers.MergeError, match="no w"):
        merge_fingers.merge(text)


def test_garbled_value_fails():
    text = HEAD + finger(1, "x", "vdda").replace("ad=0.29", "ad=0.2.9") + TAIL
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)


def test_netlist_without_subcircuit_fails():
    with pytest.raises(merge_fingers.MergeError, match="subckt"):
        merge_fingers.merge(finger(1, "x", "vdda"))


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
