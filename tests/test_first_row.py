import pytest

from benches import first_row_bench, row
from benches.spicerun import SpiceError


def figures(first, later):
    """Printed crossings of two rows whose column k reads first[k] and later[k] LSB: reset
    crossings 20 cycles after the ramp starts, signal crossings the result later."""
    printed = {}
    for name, results in (("first", first), ("later", later)):
        for column, result in enumerate(results):
            printed[f"{name}_cross_r_{column}_ns"] = 20 * row.CYCLE * 1e9
            printed[f"{name}_cross_s_{column}_ns"] = (20 + result) * row.CYCLE * 1e9
    return printed


def test_rows_back_to_back_as_with_start_held():
    edges = first_row_bench.row_edges()
    row_cycles = (row.AUTO_ZERO_CYCLES + row.RELEASE_CYCLES + row.LEAD_CYCLES + row.RESET_COUNTS
                  + row.MID_RESET_CYCLES + row.HOLD_CYCLES + row.LEAD_CYCLES
                  + row.SIGNAL_COUNTS + 2)
    assert row_cycles == 1238
    assert edges["later"]["az"] - edges["first"]["az"] == pytest.approx(row_cycles * row.CYCLE)
    # START sampled at 20.905 us, 20 us after the supply reaches 90%, reaches the flops at 20.925
    assert edges["first"]["az"] == pytest.approx(20.925e-6)
    assert first_row_bench.stop_time(edges) > edges["later"]["ramp_s"] + 70 * row.CYCLE


def test_results_of_both_rows():
    rest = row.REAL_COLUMNS - 2
    results = first_row_bench.row_results(figures([20.5, 21.0] + [20.25] * rest,
                                                  [20.25, 21.5] + [20.0] * rest))
    assert results["first"][:3] == pytest.approx([20.5, 21.0, 20.25])
    assert results["later"][:3] == pytest.approx([20.25, 21.5, 20.0])


N = row.REAL_COLUMNS


@pytest.mark.parametrize("first, later", [([20.5] * N, [20.5] * (N - 1) + [19.25]),
                                          ([20.5] * (N - 1) + [19.25], [20.5] * N)])
def test_worst_column_either_way(first, later):
    results = first_row_bench.row_results(figures(first, later))
    assert first_row_bench.worst_difference(results) == pytest.approx(1.25)


def test_missing_crossing_of_the_later_row_fails():
    printed = figures([20.5] * N, [20.5] * N)
    del printed["later_cross_s_5_ns"]
    with pytest.raises(SpiceError, match="column 5"):
        first_row_bench.row_results(printed)


def test_input_returns_after_the_first_row():
    edges = first_row_bench.row_edges()
    text = first_row_bench.input_waveform(edges)(16e-3)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == pytest.approx([0, 1.2, 1.2, 1.184, 1.184, 1.2, 1.2, 1.184])
    assert times == sorted(times)
    assert edges["first"]["done"] < times[4] < edges["later"]["hold_r"]
