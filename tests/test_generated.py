import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_trim_dac_matches_its_generator():
    spec = importlib.util.spec_from_file_location("gen_trim_dac", ROOT / "cells" / "gen_trim_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.netlist() == (ROOT / "cells" / "trim_dac.sp").read_text()


def test_column_copies_match_their_generator():
    from benches import column_copy
    assert column_copy.fixture() == column_copy.FIXTURE.read_text()


def test_row_netlist_matches_its_generator():
    spec = importlib.util.spec_from_file_location("gen_inuslope_array",
                                                  ROOT / "cells" / "gen_inuslope_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.netlist() == (ROOT / "cells" / "inuslope_array.sp").read_text()
