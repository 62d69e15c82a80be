import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_trim_dac_matches_its_generator():
    spec = importlib.util.spec_from_file_location("gen_trim_dac", ROOT / "cells" / "gen_trim_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.netlist() == (ROOT / "cells" / "trim_dac.sp").read_text()
