import pytest

from sevrx.offset import OffsetError, bench


def result(data_e, error_e, shift=0.0):
    values = {"data_e": data_e, "error_e": error_e, "data_o": 0.0, "error_o": 0.0}
    return {"before": dict(values), "idle": dict(values), "mid": dict(values), "lsb": {"e": 0.001, "o": 0.001},
            "zero_shift": {"e": shift, "o": -2 * shift}, "trim_failures": 0, "open": 0, "cycles": 10}


REACH = {"low": -0.1, "high": 0.1, "step_max": 0.004, "step_min": 0.002}


def test_summary_takes_the_worst_of_both_residuals():
    figures, own, loop = bench.summarise({1: result(0.004, -0.003), 2: result(0.001, 0.0)}, REACH)
    assert figures["residual_mv"] == pytest.approx(8.0)
    assert figures["residual_own_mv"] == pytest.approx(4.0)
    assert figures["samples"] == 2 and figures["cycles"] == 20
    assert figures["residual_seed2_data_e_mid_mv"] == pytest.approx(1.0)
    assert own.startswith("seed1 data_e") and loop.startswith("seed1 data_e")
    figures, _, _ = bench.summarise({2: result(0.001, 0.0), 1: result(-0.011, 0.0)}, REACH)
    assert figures["residual_mv"] == pytest.approx(12.0)


def test_summary_keeps_the_largest_shift_of_the_cal_zero_either_sign():
    figures, _, _ = bench.summarise({1: result(0.0, 0.0, 0.001), 2: result(0.0, 0.0, -0.0015)}, REACH)
    assert figures["tap_zero_shift_mv"] == pytest.approx(3.0)
    figures, _, _ = bench.summarise({2: result(0.0, 0.0, -0.0015), 1: result(0.0, 0.0, 0.001)}, REACH)
    assert figures["tap_zero_shift_mv"] == pytest.approx(3.0)


def test_seed_lists():
    assert bench.parse_seeds("9-12,20") == (9, 10, 11, 12, 20)
    assert bench.parse_seeds(" 7 ") == (7,)


@pytest.mark.parametrize("text", ["", "a-b", "4-2", "0", "3,3", "1-4,2"])
def test_garbled_seed_lists_fail(text):
    with pytest.raises(OffsetError):
        bench.parse_seeds(text)


def test_the_bench_needs_its_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main(["--seeds", "9"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
