import re

import numpy as np
import pytest

from sevrx import offset

# a linear trim of 3.5 mV a code, centred on code 32
TRANSFER = 3.5e-3 * (np.arange(64) - 32)
LSB = 1.1e-3


class FakeLane:
    """A lane of known offsets with the interface of offset.Lane.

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
        self.codes = offset.initial_codes()
        self.last = {"e": 1, "o": -1}
        self.devices = 0
        self.cycles = 0
        self.late = 0

    def switching_point(self, path, slicer):
        code = self.codes[path][f"trim_{slicer}"]
        shift = self.transfer[code] - self.transfer[offset.TRIM_CENTRE]
        return self.cal_zero[path] + self.offsets[f"{slicer}_{path}"] + self.trim_sign * shift

    def cycle(self, planner):
        self.cycles += 1
        if self.cycles > 200:
            raise offset.OffsetError("runaway")
        for path in offset.PATHS:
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
            decisions = {slicer: 1 if value > self.switching_point(path, slicer) else -1 for slicer in offset.SLICERS}
            sample = offset.Sample(value, decisions, dict(codes), self.last[other], self.last[path], moved)
            self.last[path] = decisions["data"]
            self.codes[path].update(planner(path, sample))

    def close(self):
        pass


OFFSETS = {"data_e": 0.0203, "error_e": -0.0111, "data_o": 0.0467, "error_o": 0.0032}


def expected_residual(known, transfer=TRANSFER):
    """Residual of the trim code nearest balance."""
    residuals = known + transfer - transfer[offset.TRIM_CENTRE]
    return residuals[np.argmin(np.abs(residuals))]


def test_trim_and_residuals_on_known_offsets():
    lane = FakeLane(OFFSETS)
    result = offset.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    assert result["trim_failures"] == 0
    assert result["lsb"]["e"] == pytest.approx(LSB, rel=1e-6)
    for key, known in OFFSETS.items():
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)
        assert result["mid"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)
        assert result["before"][key] == pytest.approx(known, abs=LSB / 2 + 1e-9)


def test_tap_shift_is_seen_with_the_taps_at_mid_code():
    lane = FakeLane(OFFSETS, tap_shift=0.004)
    result = offset.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    for key, known in OFFSETS.items():
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)
        assert result["mid"][key] == pytest.approx(expected_residual(known) - 0.004, abs=LSB / 2 + 1e-9)


def test_unequal_taps_leave_the_residual_alone():
    lane = FakeLane(OFFSETS, h1_lsb=1.2e-3, h2_lsb=1.05e-3)
    result = offset.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    assert result["open"] == 0
    for key, known in OFFSETS.items():
        assert result["mid"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)


def test_first_sample_after_the_taps_move_is_left_out():
    lane = FakeLane(OFFSETS, slow_taps=True, tap_shift=0.003)
    result = offset.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    for key, known in OFFSETS.items():
        assert result["mid"][key] == pytest.approx(expected_residual(known) - 0.003, abs=LSB / 2 + 1e-9)
        assert result["idle"][key] == pytest.approx(expected_residual(known), abs=LSB / 2 + 1e-9)


def test_offset_beyond_the_trim_steps_the_offset_code():
    offsets = dict(OFFSETS, data_e=0.125, error_e=0.118)
    lane = FakeLane(offsets)
    result = offset.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
    assert result["trim_failures"] == 0
    assert result["offsets"]["e"] < 0
    assert result["offsets"]["o"] == 0
    assert abs(result["idle"]["data_e"]) <= 0.5 * 3.5e-3 + LSB / 2
    assert result["before"]["data_e"] == pytest.approx(0.125, abs=LSB / 2 + 1e-9)


def test_trims_that_pull_apart_fail():
    offsets = dict(OFFSETS, data_o=0.125, error_o=-0.125)
    result = offset.measure_seed(FakeLane(offsets), TRANSFER, lsb_guess=1.0e-3)
    assert result["trim_failures"] == 1


def test_swapped_trim_direction_is_caught():
    result = offset.measure_seed(FakeLane(OFFSETS, trim_sign=-1), TRANSFER, lsb_guess=1.0e-3)
    assert result["trim_failures"] > 0


def test_swapped_offset_direction_is_caught():
    with pytest.raises(offset.OffsetError):
        offset.measure_seed(FakeLane(OFFSETS, lsb=-LSB), TRANSFER, lsb_guess=1.0e-3)


def test_seed_fits_its_cycle_budget():
    for lane in (FakeLane(OFFSETS), FakeLane(OFFSETS, slow_taps=True, tap_shift=0.003),
                 FakeLane(OFFSETS, h1_lsb=1.2e-3, h2_lsb=1.05e-3)):
        result = offset.measure_seed(lane, TRANSFER, lsb_guess=1.0e-3)
        assert result["open"] == 0
        assert result["cycles"] <= 24


def test_trim_decisions_at_the_final_codes_seed_the_search():
    trim = offset.TrimPhase(TRANSFER, LSB)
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
    search = offset.SearchPhase({"e": (32, 32), "o": (32, 32)}, {"e": 32, "o": 32}, references, LSB, 14)
    for slicer, point in (("data", 0.0030), ("error", 0.0050)):
        search.brackets["e"][slicer].add(point + 0.0004, 1)
        search.brackets["e"][slicer].add(point - 0.0004, -1)
    search.samples["e"] = [(0.07, 0, 1, 1), (-0.06, 0, -1, -1), (0.004, 0, 1, -1)]
    assert search.finished("e")
    codes = dict(search.fixed("e"), offset=0)
    # a forced sample: h1 and h2 agreed, so the taps pushed the output far past both slicers
    sample = offset.Sample(0.004 + 0.07 * last, {"data": last, "error": last}, codes, -last, -last)
    code = search("e", sample)["offset"]
    output = 0.004 - LSB * code
    if last > 0:
        assert output > 0.0034 + 5 * LSB
    else:
        assert output < 0.0026 - 5 * LSB


def test_trim_search_finds_the_boundary():
    for boundary in (0, 1, 17, 32, 62):
        search = offset.TrimSearch()
        while not search.done:
            search.update(1 if search.probe() <= boundary else -1)
        assert search.code == boundary and search.rail == 0
    search = offset.TrimSearch()
    while not search.done:
        search.update(1)
    assert (search.code, search.rail) == (63, 1)
    search = offset.TrimSearch()
    while not search.done:
        search.update(-1)
    assert (search.code, search.rail) == (0, -1)


def test_sweep_returns_the_transfer():
    transfer = 3.1e-3 * (np.arange(64) - 32) - 2.5e-6 * (np.arange(64) - 32) ** 3 + 0.7e-3
    points = offset.sweep_trim(lambda code, volts: 1 if volts > transfer[code] else -1)
    assert np.max(np.abs(points - transfer)) <= 0.25e-3
    figures = offset.reach_figures(points)
    assert figures["low"] == pytest.approx(transfer[0] - transfer[32], abs=0.5e-3)
    assert figures["high"] == pytest.approx(transfer[63] - transfer[32], abs=0.5e-3)
    assert figures["step_max"] == pytest.approx(np.max(np.diff(transfer)), abs=0.5e-3)


def test_sweep_with_a_swapped_slicer_fails():
    with pytest.raises(offset.OffsetError):
        offset.sweep_trim(lambda code, volts: -1 if volts > TRANSFER[code] else 1)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert offset.worst({"a": 0.002, "b": -0.009, "c": 0.004}) == ("b", -0.009)
    assert offset.worst({"c": 0.004, "b": -0.009, "a": 0.002}) == ("b", -0.009)
    assert offset.worst({"a": 0.009, "b": -0.002}) == ("a", 0.009)
    assert offset.worst({"b": -0.002, "a": 0.009}) == ("a", 0.009)


def test_data_slicer_after_the_loop():
    assert offset.data_after_loop(0.003, -0.002, 0.0011) == pytest.approx(0.0061)
    assert offset.data_after_loop(-0.002, 0.003, 0.0011) == pytest.approx(0.0061)
    assert offset.nearer(-0.003, 0.001) and not offset.nearer(-0.001, 0.003)


def test_summary_takes_the_worst_of_both_residuals():
    def result(data_e, error_e):
        values = {"data_e": data_e, "error_e": error_e, "data_o": 0.0, "error_o": 0.0}
        return {"before": dict(values), "idle": dict(values), "mid": dict(values), "lsb": {"e": 0.001, "o": 0.001},
                "trim_failures": 0, "open": 0, "cycles": 10}

    reach = {"low": -0.1, "high": 0.1, "step_max": 0.004, "step_min": 0.002}
    figures, own, loop = offset.summarise({1: result(0.004, -0.003), 2: result(0.001, 0.0)}, reach)
    assert figures["residual_mv"] == pytest.approx(8.0)
    assert figures["residual_own_mv"] == pytest.approx(4.0)
    assert figures["samples"] == 2
    assert own.startswith("seed1 data_e") and loop.startswith("seed1 data_e")
    figures, _, _ = offset.summarise({2: result(0.001, 0.0), 1: result(-0.011, 0.0)}, reach)
    assert figures["residual_mv"] == pytest.approx(12.0)


NETLIST = """** sch_path: cells
.subckt slicer in_p in_n ck vdd vss
N1 tail ck vss vss nmos_lvt l=20n nfin=8
N2 x_p in_p tail vss nmos_lvt l=20n nfin=4
N3 x_n in_n tail vss
+ nmos_lvt l=20n nfin=4
R1 x_p vdd {1k*rfac} m=1
.ends
.subckt tap_dac a b vdd vss
N1 a b vss vss nmos_lvt l=20n nfin=2
.ends
"""


def test_every_device_of_a_copy_gets_its_own_draw():
    blocks = offset.subcircuits(NETLIST)
    text, count = offset.mismatched_copy(blocks, "slicer", "slicer_e_xsd", seed=3)
    assert count == 3
    values = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert len(values) == 3 and len(set(values)) == 3
    assert all(abs(value) < 0.06 for value in values)
    assert text.splitlines()[0] == ".subckt slicer_e_xsd in_p in_n ck vdd vss"
    assert "R1 x_p vdd {1k*rfac} m=1" in text
    again, _ = offset.mismatched_copy(blocks, "slicer", "slicer_e_xsd", seed=3)
    assert again == text
    other, _ = offset.mismatched_copy(blocks, "slicer", "slicer_o_xsd", seed=3)
    assert re.findall(r"delvtrand=(\S+)", other) != re.findall(r"delvtrand=(\S+)", text)
    next_seed, _ = offset.mismatched_copy(blocks, "slicer", "slicer_e_xsd", seed=4)
    assert next_seed != text


def test_draws_have_the_stated_sigma():
    values = np.array([offset.draw(1, "slicer_e_xsd", f"N{index}") for index in range(4000)])
    assert np.std(values) == pytest.approx(offset.SIGMA, rel=0.05)
    assert abs(np.mean(values)) < 0.001


def test_path_copies_name_each_instance():
    rx_path = (offset.ROOT / "spice/rx_path.sp").read_text()
    text, copies = offset.path_text("o", rx_path)
    assert copies == {"summer_o_sum": "summer", "tap_dac_o_h1": "tap_dac", "tap_dac_o_h2": "tap_dac",
                      "tap_dac_o_off": "tap_dac", "slicer_o_sd": "slicer", "slicer_o_se": "slicer"}
    assert text.splitlines()[0].startswith(".subckt rx_path_o ")
    assert re.search(r"^xthr .* thr_dac$", text, re.M)
    assert re.search(r"^xld .* sr_latch$", text, re.M)


@pytest.mark.parametrize("text", [
    ".subckt slicer a b\nN1 a b vss vss nmos_lvt\n",
    "N1 a b vss vss nmos_lvt\n.ends\n",
    ".subckt\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(offset.OffsetError):
        offset.subcircuits(text)


def test_missing_cell_or_device_fails():
    blocks = offset.subcircuits(NETLIST + ".subckt empty a\nR1 a 0 1k\n.ends\n")
    with pytest.raises(offset.OffsetError):
        offset.mismatched_copy(blocks, "ctle", "ctle_m", seed=1)
    with pytest.raises(offset.OffsetError):
        offset.mismatched_copy(blocks, "empty", "empty_m", seed=1)


@pytest.mark.parametrize("bad", [0, 2, None])
def test_bad_decisions_fail(bad):
    with pytest.raises(offset.OffsetError):
        offset.TrimSearch().update(bad)
    with pytest.raises(offset.OffsetError):
        offset.Bracket().add(0.001, bad)


def test_bad_samples_fail():
    with pytest.raises(offset.OffsetError):
        offset.Bracket().add(float("nan"), 1)
    with pytest.raises(offset.OffsetError):
        offset.Bracket().point()
    with pytest.raises(offset.OffsetError):
        offset.fit_reference([(0.001, 0, 0, 0), (0.002, 1, 0, 0)], 0)
    with pytest.raises(offset.OffsetError):
        offset.fit_reference([(0.001, 0, 0, 0), (0.001, 0, 0, 0), (0.001, 0, 0, 0)], 0)
    with pytest.raises(offset.OffsetError):
        offset.reach_figures(np.zeros(32))
    with pytest.raises(offset.OffsetError):
        offset.reach_figures(np.full(64, np.nan))
    with pytest.raises(offset.OffsetError):
        offset.worst({})


def test_fit_separates_the_taps_from_the_cal_zero():
    rng = np.random.default_rng(5)
    rows = []
    for _ in range(12):
        code, first, second = int(rng.integers(-5, 6)), int(rng.choice([-1, 1])), int(rng.choice([-1, 1]))
        rows.append((0.0042 - 0.0011 * (code - 3) + 0.035 * first - 0.033 * second, code, first, second))
    reference, lsb = offset.fit_reference(rows, 3)
    assert reference == pytest.approx(0.0042, abs=1e-9)
    assert lsb == pytest.approx(0.0011, abs=1e-9)


def test_code_pins():
    assert offset.pin_levels("offset", -5) == [1, 0, 1, 0, 0, 0, 1]
    assert offset.pin_levels("trim_data", 37) == [1, 0, 1, 0, 0, 1]
    for field, code in (("trim_error", 64), ("trim_data", -1), ("h1", 64)):
        with pytest.raises(offset.OffsetError):
            offset.pin_levels(field, code)
    assert offset.offset_code(0.010, 0.001, 0.004) == 6
    assert offset.offset_code(0.010, 0.001, 0.200) == -63
    with pytest.raises(offset.OffsetError):
        offset.offset_code(0.0, -0.001, 0.0)


class LatchSession:
    """Enough of an ngspice session for one Lane.sample: fixed latch levels and one clock edge."""

    def __init__(self, edge, latches, vdd=0.7):
        self.time = 0.0
        self.edge = edge
        self.latches = latches
        self.vdd = vdd

    def run_to(self, time, t_stop):
        self.time = time

    def value(self, expression):
        return self.vdd

    def measure(self, name, spec):
        if name.startswith("edge_"):
            return self.edge
        if name.startswith(("yp_", "yn_")):
            return 0.3 if name.startswith("yp_") else 0.29
        node = spec.split("v(")[1].split(")")[0]
        return self.latches[node]


def latch_lane(latches, path="e"):
    lane = object.__new__(offset.Lane)
    lane.half = 0.35
    lane.t_stop = 1e-6
    lane.edge = {"e": 1e-9, "o": 1e-9 + offset.PERIOD / 2}
    lane.session = LatchSession(lane.edge[path], latches)
    lane.codes = {p: {"offset": 0} for p in offset.PATHS}
    lane.taps_moved = set()
    lane.late = 0
    return lane


@pytest.mark.parametrize("own, across", [(0.7, 0.0), (0.0, 0.7)])
def test_tap_states_come_from_the_latches_at_the_sample(own, across):
    lane = latch_lane({"d_e": own, "d_o": across})
    sample = lane.sample("e")
    assert sample.h2_state == (1 if own > 0.35 else -1)
    assert sample.h1_state == (1 if across > 0.35 else -1)
    assert not sample.taps_moved
    assert sample.value == pytest.approx(0.01)


def test_sample_with_a_latch_still_resolving_is_kept_out_of_the_fit():
    lane = latch_lane({"d_e": 0.7, "d_o": 0.33})
    assert lane.sample("e").taps_moved
