import pytest

from sevrx.offset import bench


def test_summary_takes_the_worst_of_both_residuals():
    def result(data_e, error_e):
        values = {"data_e": data_e, "error_e": error_e, "data_o": 0.0, "error_o": 0.0}
        return {"before": dict(values), "idle": dict(values), "mid": dict(values), "lsb": {"e": 0.001, "o": 0.001},
                "trim_failures": 0, "open": 0, "cycles": 10}

    reach = {"low": -0.1, "high": 0.1, "step_max": 0.004, "step_min": 0.002}
    figures, own, loop = bench.summarise({1: result(0.004, -0.003), 2: result(0.001, 0.0)}, reach)
    assert figures["residual_mv"] == pytest.approx(8.0)
    assert figures["residual_own_mv"] == pytest.approx(4.0)
    assert figures["samples"] == 2
    assert own.startswith("seed1 data_e") and loop.startswith("seed1 data_e")
    figures, _, _ = bench.summarise({2: result(0.001, 0.0), 1: result(-0.011, 0.0)}, reach)
    assert figures["residual_mv"] == pytest.approx(12.0)
