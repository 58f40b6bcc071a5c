import numpy as np
import pytest

from sevrx.offset import OffsetError, deck, phases
from sevrx.offset.session import Sample

# linear trim, 3.5 mV a code
TRANSFER = 3.5e-3 * (np.arange(64) - 32)
LSB = 1.1e-3


class FakeLane:
    """A lane of known offsets with the interface of the offset Lane.

    The summer output is cal_zero - lsb * O, less carry from O = 3 up, less
    h1_lsb * h1 * s1 and h2_lsb * h2 * s2
    with s1 and s2 the tap data that the bench holds, plus tap_shift whenever a tap
    code is not zero. A slicer decides +1 above its switching point, offset + T(code) - T(32).
    """

    def __init__(self, offsets, cal_zero=None, lsb=LSB, transfer=TRANSFER, tap_shift=0.0, trim_sign=1,
                 h1_lsb=LSB, h2_lsb=LSB, slow_taps=False, cycles=200, carry=0.0):
        self.offsets = offsets
        self.slow_taps = slow_taps
        self.tap_codes = {"e": (0, 0), "o": (0, 0)}
        self.h1_lsb = h1_lsb
        self.h2_lsb = h2_lsb
        self.cal_zero = cal_zero or {"e": 0.0123, "o": -0.0071}
        self.lsb = lsb
        self.transfer = transfer
        self.tap_shift = tap_shift
        self.carry = carry
        self.trim_sign = trim_sign
        self.codes = deck.initial_codes()
        self.devices = 0
        self.cycles = 0
        self.limit = cycles
        self.late = 0
        self.corrected = 0

    def switching_point(self, path, slicer):
        code = self.codes[path][f"trim_{slicer}"]
        shift = self.transfer[code] - self.transfer[deck.TRIM_CENTRE]
        return self.cal_zero[path] + self.offsets[f"{slicer}_{path}"] + self.trim_sign * shift

    def cycle(self, planner):
        self.cycles += 1
        if self.cycles > self.limit:
            raise OffsetError("runaway")
        for path in deck.PATHS:
            codes = self.codes[path]
            # slow taps keep the old codes one sample
            moved = (codes["h1"], codes["h2"]) != self.tap_codes[path]
            h1, h2 = self.tap_codes[path] if self.slow_taps and moved else (codes["h1"], codes["h2"])
            self.tap_codes[path] = (codes["h1"], codes["h2"])
            value = self.cal_zero[path] - self.lsb * codes["offset"]
            if codes["offset"] >= 3:
                value -= self.carry
            value -= self.h1_lsb * h1 * codes["h1_state"] + self.h2_lsb * h2 * codes["h2_state"]
            if h1 or h2:
                value += self.tap_shift
            decisions = {slicer: 1 if value > self.switching_point(path, slicer) else -1
                         for slicer in deck.SLICERS}
            sample = Sample(value, decisions, dict(codes), not moved)
            self.codes[path].update(planner(path, sample))

    def close(self):
        pass


OFFSETS = {"data_e": 0.0203, "error_e": -0.0111, "data_o": 0.0467, "error_o": 0.0032}


def expected_residual(known, transfer=TRANSFER):
    """Residual of the trim code nearest balance."""
    residuals = known + transfer - transfer[deck.TRIM_CENTRE]
    return residuals[np.argmin(np.abs(residuals))]


def measure(lane):
    return phases.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)


def test_trim_and_residuals_on_known_offsets():
    result = measure(FakeLane(OFFSETS))
    assert result["trim_failures"] == 0 and result["open"] == 0
    assert result["lsb"]["e"] == pytest.approx(LSB, rel=1e-6)
    for key, known in OFFSETS.items():
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)
        assert result["mid"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)
        assert result["before"][key] == pytest.approx(known, abs=LSB / 2 + 1e-9)


def test_tap_shift_is_seen_with_the_taps_at_mid_code():
    result = measure(FakeLane(OFFSETS, tap_shift=0.004))
    for key, known in OFFSETS.items():
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)
        assert result["mid"][key] == pytest.approx(expected_residual(known) - 0.004, abs=LSB / 2 + 1e-9)
    assert result["zero_shift"]["e"] == pytest.approx(0.004, abs=1e-9)


@pytest.mark.parametrize("h1_lsb, h2_lsb", [(1.2e-3, 1.05e-3), (1.05e-3, 1.2e-3)])
def test_unequal_taps_leave_the_residual_alone(h1_lsb, h2_lsb):
    result = measure(FakeLane(OFFSETS, h1_lsb=h1_lsb, h2_lsb=h2_lsb))
    assert result["open"] == 0
    for key, known in OFFSETS.items():
        # states no whole code apart close at up to 1.5 LSB
        assert result["mid"][key] == pytest.approx(expected_residual(known), abs=0.75 * LSB + 1e-9)
    assert result["zero_shift"]["o"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("carry", [1.2e-3, -0.8e-3])
def test_an_uneven_offset_dac_leaves_the_residuals_alone(carry):
    result = measure(FakeLane(OFFSETS, carry=carry, h1_lsb=1.2e-3))
    assert result["open"] == 0
    for key, known in OFFSETS.items():
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=0.75 * LSB + 1e-9)
        assert result["mid"][key] == pytest.approx(expected_residual(known), abs=0.75 * LSB + 1e-9)


def test_first_sample_after_the_taps_move_is_left_out():
    result = measure(FakeLane(OFFSETS, slow_taps=True, tap_shift=0.003))
    for key, known in OFFSETS.items():
        assert result["mid"][key] == pytest.approx(expected_residual(known) - 0.003, abs=LSB / 2 + 1e-9)
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)


def test_offset_beyond_the_trim_steps_the_offset_code():
    offsets = dict(OFFSETS, data_e=0.125, error_e=0.118)
    result = measure(FakeLane(offsets))
    assert result["trim_failures"] == 0
    assert result["offsets"]["e"] < 0
    assert result["offsets"]["o"] == 0
    assert abs(result["idle"]["data_e"]) <= 0.5 * 3.5e-3 + LSB / 2
    assert result["before"]["data_e"] == pytest.approx(0.125, abs=LSB / 2 + 1e-9)


def test_trims_that_pull_apart_fail():
    offsets = dict(OFFSETS, data_o=0.125, error_o=-0.125)
    assert measure(FakeLane(offsets))["trim_failures"] == 1


def test_swapped_trim_direction_is_caught():
    assert measure(FakeLane(OFFSETS, trim_sign=-1))["trim_failures"] > 0


def test_swapped_offset_direction_is_caught():
    with pytest.raises(OffsetError):
        measure(FakeLane(OFFSETS, lsb=-LSB))


def test_seed_fits_its_cycle_budget():
    for lane in (FakeLane(OFFSETS), FakeLane(OFFSETS, slow_taps=True, tap_shift=0.003),
                 FakeLane(OFFSETS, h1_lsb=1.2e-3, h2_lsb=1.05e-3)):
        result = measure(lane)
        assert result["open"] == 0
        assert result["cycles"] <= 18


def test_a_seed_over_its_cycles_stops():
    with pytest.raises(OffsetError):
        measure(FakeLane(OFFSETS, cycles=8))


def test_trim_decisions_at_the_final_codes_seed_the_search():
    trim = phases.TrimPhase(TRANSFER, LSB)
    trim.final["e"] = (23, 31)
    trim.history["e"] = [
        Sample(0.010, {"data": 1, "error": 1}, {"trim_data": 23, "trim_error": 16, "offset": 0}),
        Sample(0.011, {"data": 1, "error": -1}, {"trim_data": 22, "trim_error": 31, "offset": 0}),
        Sample(0.008, {"data": -1, "error": -1}, {"trim_data": 23, "trim_error": 31, "offset": 1}),
    ]
    assert trim.seeds("e") == {"data": [(0.010, 1), (0.008, -1)], "error": [(0.011, -1), (0.008, -1)]}
    assert trim.line("e") == [(0.010, 0), (0.011, 0), (0.008, 1)]


def test_mid_search_takes_both_tap_states():
    search = phases.SearchPhase(deck.TAP_MID)
    search.start("e", (32, 32), (0.004, 0), LSB)
    states = []
    codes = dict(search.fixed("e", phases.STATES[0]), offset=0)
    for _ in range(4):
        sample = Sample(0.004 - LSB * codes["offset"], {"data": 1, "error": -1}, dict(codes))
        codes = search("e", sample)
        states.append((codes["h1_state"], codes["h2_state"]))
    assert set(states) == set(phases.STATES)


def test_mid_zero_is_the_mean_of_both_states_at_the_starting_code():
    search = phases.SearchPhase(deck.TAP_MID)
    search.start("o", (30, 34), (0.0, 2), LSB)
    for state, value, code in ((phases.STATES[0], 0.0052, 2), (phases.STATES[1], -0.0011, 4)):
        codes = dict(search.fixed("o", state), offset=code)
        search.samples["o"].append(Sample(value, {"data": 1, "error": 1}, codes))
    # no zero carried across codes
    assert search.zero("o", phases.STATES[1]) is None and search.cal_zero("o") is None
    codes = dict(search.fixed("o", phases.STATES[1]), offset=2)
    search.samples["o"].append(Sample(-0.0013, {"data": 1, "error": 1}, codes))
    assert search.cal_zero("o") == pytest.approx(0.5 * (0.0052 - 0.0013))


def test_unsettled_or_foreign_samples_are_left_out():
    search = phases.SearchPhase(deck.TAP_MID)
    search.start("e", (32, 32), (0.0, 0), LSB)
    codes = dict(search.fixed("e", phases.STATES[0]), offset=0)
    search("e", Sample(0.001, {"data": 1, "error": 1}, dict(codes), settled=False))
    search("e", Sample(0.001, {"data": 1, "error": 1}, dict(codes, trim_data=31)))
    assert search.samples["e"] == []


def test_residual_of_an_open_search_is_its_farther_bound():
    search = phases.SearchPhase(0)
    search.start("e", (32, 32), (0.0, 0), LSB, seeds={"data": [(0.0015, 1), (0.0, -1)], "error": [(-0.003, 1)]})
    result = {"idle": {}}
    assert phases.residuals(search, "e", 0.0005, LSB, result, "idle") == 1
    assert result["idle"]["data_e"] == pytest.approx(0.00025)
    assert result["idle"]["error_e"] == pytest.approx(-0.0035)


def test_a_corrected_decision_reaches_the_bracket():
    search = phases.SearchPhase(0)
    search.start("e", (32, 32), (0.0, 0), LSB)
    codes = dict(search.fixed("e", phases.STATES[0]), offset=0)
    sample = Sample(0.0004, {"data": -1, "error": -1}, codes)
    search("e", sample)
    assert search.bracket("e", "data").below == pytest.approx(0.0004)
    sample.decisions["data"] = 1
    assert search.bracket("e", "data").above == pytest.approx(0.0004)


def test_lsb_comes_from_the_codes_seen_once_they_span_enough():
    search = phases.SearchPhase(0)
    search.start("e", (32, 32), (0.004, 0), 1.2e-3, steps={1: -0.0009, -2: 0.0024})
    assert search.lsb("e") == pytest.approx(1.2e-3)
    search.setup["e"]["steps"].update({-4: 0.0046, 3: -0.0031})
    assert search.lsb("e") == pytest.approx(1.1e-3, rel=0.05)
