import numpy as np
import pytest

from sevrx.offset import OffsetError, deck, phases, session

# a linear trim of 3.5 mV a code, centred on code 32
TRANSFER = 3.5e-3 * (np.arange(64) - 32)
LSB = 1.1e-3


class FakeLane:
    """A lane of known offsets with the interface of session.Lane.

    The summer output is cal_zero - lsb * O, less h1_lsb * h1 * b1 and h2_lsb * h2 * b2
    when the taps are on, plus tap_shift whenever a tap code is not zero.
    A slicer decides +1 above its switching point, offset + T(code) - T(32).
    """

    def __init__(self, offsets, cal_zero=None, lsb=LSB, transfer=TRANSFER, tap_shift=0.0, trim_sign=1,
                 h1_lsb=LSB, h2_lsb=LSB, slow_taps=False):
        self.offsets = offsets
        self.slow_taps = slow_taps
        self.tap_codes = {"e": (0, 0), "o": (0, 0)}
        self.h1_lsb = h1_lsb
        self.h2_lsb = h2_lsb
        self.cal_zero = cal_zero or {"e": 0.0123, "o": -0.0071}
        self.lsb = lsb
        self.transfer = transfer
        self.tap_shift = tap_shift
        self.trim_sign = trim_sign
        self.codes = deck.initial_codes()
        self.last = {"e": 1, "o": -1}
        self.devices = 0
        self.cycles = 0
        self.late = 0

    def switching_point(self, path, slicer):
        code = self.codes[path][f"trim_{slicer}"]
        shift = self.transfer[code] - self.transfer[deck.TRIM_CENTRE]
        return self.cal_zero[path] + self.offsets[f"{slicer}_{path}"] + self.trim_sign * shift

    def cycle(self, planner):
        self.cycles += 1
        if self.cycles > 200:
            raise OffsetError("runaway")
        for path in deck.PATHS:
            other = "o" if path == "e" else "e"
            codes = self.codes[path]
            # with slow taps, a sample right after a tap change still sees the old tap codes
            moved = (codes["h1"], codes["h2"]) != self.tap_codes[path]
            h1, h2 = self.tap_codes[path] if self.slow_taps and moved else (codes["h1"], codes["h2"])
            self.tap_codes[path] = (codes["h1"], codes["h2"])
            value = self.cal_zero[path] - self.lsb * codes["offset"]
            value -= self.h1_lsb * h1 * self.last[other] + self.h2_lsb * h2 * self.last[path]
            if h1 or h2:
                value += self.tap_shift
            decisions = {slicer: 1 if value > self.switching_point(path, slicer) else -1 for slicer in deck.SLICERS}
            sample = session.Sample(value, decisions, dict(codes), self.last[other], self.last[path], moved)
            self.last[path] = decisions["data"]
            self.codes[path].update(planner(path, sample))

    def close(self):
        pass


OFFSETS = {"data_e": 0.0203, "error_e": -0.0111, "data_o": 0.0467, "error_o": 0.0032}


def expected_residual(known, transfer=TRANSFER):
    """Residual of the trim code nearest balance."""
    residuals = known + transfer - transfer[deck.TRIM_CENTRE]
    return residuals[np.argmin(np.abs(residuals))]


def test_trim_and_residuals_on_known_offsets():
    lane = FakeLane(OFFSETS)
    result = phases.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    assert result["trim_failures"] == 0
    assert result["lsb"]["e"] == pytest.approx(LSB, rel=1e-6)
    for key, known in OFFSETS.items():
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)
        assert result["mid"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)
        assert result["before"][key] == pytest.approx(known, abs=LSB / 2 + 1e-9)


def test_tap_shift_is_seen_with_the_taps_at_mid_code():
    lane = FakeLane(OFFSETS, tap_shift=0.004)
    result = phases.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    for key, known in OFFSETS.items():
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)
        assert result["mid"][key] == pytest.approx(expected_residual(known) - 0.004, abs=LSB / 2 + 1e-9)


def test_unequal_taps_leave_the_residual_alone():
    lane = FakeLane(OFFSETS, h1_lsb=1.2e-3, h2_lsb=1.05e-3)
    result = phases.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    assert result["open"] == 0
    for key, known in OFFSETS.items():
        assert result["mid"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)


def test_first_sample_after_the_taps_move_is_left_out():
    lane = FakeLane(OFFSETS, slow_taps=True, tap_shift=0.003)
    result = phases.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    for key, known in OFFSETS.items():
        assert result["mid"][key] == pytest.approx(expected_residual(known) - 0.003, abs=LSB / 2 + 1e-9)
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)


def test_offset_beyond_the_trim_steps_the_offset_code():
    offsets = dict(OFFSETS, data_e=0.125, error_e=0.118)
    lane = FakeLane(offsets)
    result = phases.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    assert result["trim_failures"] == 0
    assert result["offsets"]["e"] < 0
    assert result["offsets"]["o"] == 0
    assert abs(result["idle"]["data_e"]) <= 0.5 * 3.5e-3 + LSB / 2
    assert result["before"]["data_e"] == pytest.approx(0.125, abs=LSB / 2 + 1e-9)


def test_trims_that_pull_apart_fail():
    offsets = dict(OFFSETS, data_o=0.125, error_o=-0.125)
    result = phases.measure_seed(FakeLane(offsets), TRANSFER, lsb_guess=1.0e-3)
    assert result["trim_failures"] == 1


def test_swapped_trim_direction_is_caught():
    result = phases.measure_seed(FakeLane(OFFSETS, trim_sign=-1), TRANSFER, lsb_guess=1.0e-3)
    assert result["trim_failures"] > 0


def test_swapped_offset_direction_is_caught():
    with pytest.raises(OffsetError):
        phases.measure_seed(FakeLane(OFFSETS, lsb=-LSB), TRANSFER, lsb_guess=1.0e-3)


def test_seed_fits_its_cycle_budget():
    for lane in (FakeLane(OFFSETS), FakeLane(OFFSETS, slow_taps=True, tap_shift=0.003),
                 FakeLane(OFFSETS, h1_lsb=1.2e-3, h2_lsb=1.05e-3)):
        result = phases.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
        assert result["open"] == 0
        assert result["cycles"] <= 24


def test_trim_decisions_at_the_final_codes_seed_the_search():
    trim = phases.TrimPhase(TRANSFER, LSB)
    trim.final["e"] = (23, 31)
    trim.decisions["e"] = [
        (0.010, {"trim_data": 23, "trim_error": 16}, {"data": 1, "error": 1}),
        (0.011, {"trim_data": 22, "trim_error": 31}, {"data": 1, "error": -1}),
        (0.008, {"trim_data": 23, "trim_error": 31}, {"data": -1, "error": -1}),
    ]
    assert trim.seeds("e") == {"data": [(0.010, 1), (0.008, -1)], "error": [(0.011, -1), (0.008, -1)]}


@pytest.mark.parametrize("last", [1, -1])
def test_finished_path_repeats_its_last_decision(last):
    references = {"e": (0.004, 0), "o": (-0.002, 0)}
    search = phases.SearchPhase({"e": (32, 32), "o": (32, 32)}, {"e": 32, "o": 32}, references, LSB, 14)
    for slicer, point in (("data", 0.0030), ("error", 0.0050)):
        search.brackets["e"][slicer].add(point + 0.0004, 1)
        search.brackets["e"][slicer].add(point - 0.0004, -1)
    search.samples["e"] = [(0.07, 0, 1, 1), (-0.06, 0, -1, -1), (0.004, 0, 1, -1)]
    assert search.finished("e")
    codes = dict(search.fixed("e"), offset=0)
    # a forced sample: h1 and h2 agreed, so the taps pushed the output far past both slicers
    sample = session.Sample(0.004 + 0.07 * last, {"data": last, "error": last}, codes, -last, -last)
    code = search("e", sample)["offset"]
    output = 0.004 - LSB * code
    if last > 0:
        assert output > 0.0034 + 5 * LSB
    else:
        assert output < 0.0026 - 5 * LSB
