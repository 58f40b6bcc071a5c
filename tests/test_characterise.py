import re
from pathlib import Path

import numpy as np
import pytest

from sevrx import slicer_noise
from sevrx.characterise import front, loop, receiver, responses, slicers
from sevrx.sim import codes as codes_module
from sevrx.sim import constants, deck
from sevrx.sim.constants import UI

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# step to pulse

def test_pulse_of_a_ramp_step():
    # s rises linearly over 20 ps to 0.1 V, so p is a 20 ps ramp up, a flat top and a ramp down one UI later
    spacing = 1e-12
    time = spacing * np.arange(400)
    step = 0.1 * np.clip(time / 20e-12, 0, 1)
    pulse = responses.pulse_response(step, spacing, UI)
    assert pulse[10] == pytest.approx(0.05)
    assert pulse[50] == pytest.approx(0.1)
    assert pulse[int(UI / spacing) + 30] == pytest.approx(0.0, abs=1e-12)
    middle = UI + 10e-12
    assert np.interp(middle, time, pulse) == pytest.approx(0.05, abs=1e-3)


def test_pulses_add_up_to_the_bit_response():
    # sum_j p(t - j UI) b[j] must equal the response to the same bits written as
    # steps of b[j] - b[j-1], starting and ending at zero drive
    spacing = 1e-12
    time = spacing * np.arange(3000)
    step = 0.08 * (1 - np.exp(-np.clip(time - 100e-12, 0, None) / 40e-12))
    pulse = responses.pulse_response(step, spacing, UI)
    bits = np.array([1, 1, -1, 1, -1, -1, 1])
    from_pulses = sum(bit * np.interp(time - index * UI, time, pulse, left=0.0) for index, bit in enumerate(bits))
    edges = np.diff(np.concatenate(([0], bits, [0])))
    from_steps = sum(edge * np.interp(time - index * UI, time, step, left=0.0) for index, edge in enumerate(edges))
    assert np.max(np.abs(from_pulses - from_steps)) < 1e-3
    # a swapped sign of the delayed step would not add up
    wrong = step + np.interp(time - UI, time, step, left=0.0)
    from_wrong = sum(bit * np.interp(time - index * UI, time, wrong, left=0.0) for index, bit in enumerate(bits))
    assert np.max(np.abs(from_wrong - from_steps)) > 0.05


def test_pulse_rejects_garbled_steps():
    with pytest.raises(receiver.CharacteriseError):
        responses.pulse_response([0.1])
    with pytest.raises(receiver.CharacteriseError):
        responses.pulse_response([0.0, np.nan, 0.1])


# step windows

def test_step_response_subtracts_the_level_before():
    time = np.linspace(0, 2e-9, 2001)
    values = 0.02 + np.where(time > 1e-9, 0.1 * (1 - np.exp(-(time - 1e-9) / 50e-12)), 0.0)
    response = responses.step_response(time, values, 1e-9, 0.5e-9)
    assert response.size == 500
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[50] == pytest.approx(0.1 * (1 - np.exp(-1)), rel=1e-3)
    assert response[-1] == pytest.approx(0.1, rel=1e-3)


def test_step_response_refuses_a_window_past_the_end():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(receiver.CharacteriseError):
        responses.step_response(time, np.zeros_like(time), 0.8e-9, 0.5e-9)
    with pytest.raises(receiver.CharacteriseError):
        responses.step_response(time, np.zeros_like(time), 0.01e-9, 0.5e-9)
    garbled = np.zeros_like(time)
    garbled[300] = np.nan
    with pytest.raises(receiver.CharacteriseError):
        responses.step_response(time, garbled, 0.5e-9, 0.3e-9)


def test_tail_drift_against_the_scale():
    settled = 0.1 * (1 - np.exp(-np.arange(1000) / 30.0))
    creeping = np.linspace(0, 0.1, 1000)
    assert responses.tail_drift(settled, 0.1) < 1e-3
    assert responses.tail_drift(creeping, 0.1) == pytest.approx(0.2, rel=0.01)
    assert responses.tail_drift(creeping, 0.2) == pytest.approx(0.1, rel=0.01)
    with pytest.raises(receiver.CharacteriseError):
        responses.tail_drift(settled, 0.0)
    with pytest.raises(receiver.CharacteriseError):
        responses.tail_drift([0.1] * 5, 0.1)


# probes

def test_phase_means_read_each_phase_tail():
    time = np.linspace(0, 600e-12, 601)
    levels = np.array([0.0, 0.03, -0.02, 0.05])
    values = levels[np.minimum((time // 150e-12).astype(int), 3)]
    means = responses.phase_means(time, values, 4, 150e-12, 40e-12)
    assert np.allclose(means, levels)


def test_phase_means_refuse_a_short_run():
    time = np.linspace(0, 300e-12, 301)
    with pytest.raises(receiver.CharacteriseError):
        responses.phase_means(time, np.zeros_like(time), 4, 150e-12, 40e-12)


def test_lsb_fit_keeps_the_sign():
    codes = [-32, 32]
    assert responses.fit_lsb(codes, [0.0331, -0.0331]) == pytest.approx(-1.034375e-3)
    assert responses.fit_lsb([32, 96], [0.054, 0.162]) == pytest.approx(1.6875e-3)
    assert responses.fit_lsb([0, 16, 31], [-0.04, 0.0, 0.0375]) == pytest.approx(2.5e-3, rel=0.01)


def test_lsb_fit_refuses_one_code_or_nan():
    with pytest.raises(receiver.CharacteriseError):
        responses.fit_lsb([32, 32], [0.03, 0.03])
    with pytest.raises(receiver.CharacteriseError):
        responses.fit_lsb([-32, 32], [0.03, np.nan])
    with pytest.raises(receiver.CharacteriseError):
        responses.fit_lsb([-32, 32], [0.03])


# h1 settling

def toggling_summer(share_at_instant, delay=30e-12, tau=8e-12, UI=UI):
    """Summer output stepping between -65 and +65 mV after each launch, exponential after a delay.

    Launches come every 2 UI; the instant sits one UI after each launch, and
    tau is set so that the step has reached share_at_instant there.
    """
    time = np.linspace(0, 12 * UI, 12001)
    launches = 2 * UI * np.arange(6)
    signs = np.array([1, -1, 1, -1, 1, -1])
    if share_at_instant < 1:
        tau = (UI - delay) / -np.log(1 - share_at_instant)
    values = np.full_like(time, -0.065)
    for launch, sign in zip(launches, signs):
        after = time >= launch + delay
        shape = 1 - np.exp(-(time[after] - launch - delay) / tau)
        values[after] = values[after] * (1 - shape) + sign * 0.065 * shape
    instants = launches[1:5] + UI
    now = signs[1:5]
    return time, values, launches, instants, now, -now


def test_settled_fraction_of_exponential_steps():
    # a later start keeps the slower step settled by the next launch, as the lane's are
    for share, delay in ((0.9, 30e-12), (0.6, 60e-12)):
        time, values, launches, instants, now, before = toggling_summer(share, delay)
        assert responses.settled_fraction(time, values, launches, instants, now, before) == pytest.approx(share, abs=0.02)


def test_settled_fraction_at_the_stretch_rate():
    # the same step shape at the 71.4 ps UI reaches 0.75 by the instant; read against 2 lane UIs it would not
    delay = 30e-12
    tau = (UI - delay) / -np.log(1 - 0.9)
    share = 1 - np.exp(-(loop.FAST_UI - delay) / tau)
    time, values, launches, instants, now, before = toggling_summer(1.0, delay, tau, UI=loop.FAST_UI)
    found = responses.settled_fraction(time, values, launches, instants, now, before, loop.FAST_UI)
    assert found == pytest.approx(share, abs=0.02)
    assert share < 0.85


def test_settled_fraction_skips_unchanged_decisions():
    time, values, launches, instants, now, before = toggling_summer(0.8)
    before = before.copy()
    before[1] = now[1]
    assert responses.settled_fraction(time, values, launches, instants, now, before) == pytest.approx(0.8, abs=0.02)


def test_settled_fraction_needs_the_launch_ahead():
    time, values, launches, instants, now, before = toggling_summer(0.8)
    # launches read one UI late land after the instants' steps and give nonsense or fail
    with pytest.raises(receiver.CharacteriseError):
        responses.settled_fraction(time, values, launches + 1.5 * UI, instants[:1], now[:1], before[:1])


def test_settled_fraction_refuses_garbled_input():
    time, values, launches, instants, now, before = toggling_summer(0.8)
    with pytest.raises(receiver.CharacteriseError):
        responses.settled_fraction(time, values, launches, instants, now, now)
    with pytest.raises(receiver.CharacteriseError):
        responses.settled_fraction(time, values, launches, instants, now * 0, before)
    garbled = values.copy()
    garbled[500] = np.nan
    with pytest.raises(receiver.CharacteriseError):
        responses.settled_fraction(time, garbled, launches, instants, now, before)


def test_decisions_refuse_a_latch_between_levels():
    time = np.linspace(0, 1e-9, 11)
    difference = np.array([0.7, 0.7, -0.7, -0.7, 0.1, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7])
    assert list(loop.decisions(time, difference, [0.05e-9, 0.25e-9], 0.7)) == [1, -1]
    with pytest.raises(receiver.CharacteriseError):
        loop.decisions(time, difference, [0.4e-9], 0.7)


# clocks

def test_edge_delays_after_the_latest_source_edge():
    source = np.array([100e-12, 266.7e-12, 433.3e-12])
    edges = source + 25e-12
    assert np.allclose(responses.edge_delays(source, edges), 25e-12)
    assert np.allclose(responses.edge_delays(source[::-1], edges[::-1]), 25e-12)
    with pytest.raises(receiver.CharacteriseError):
        responses.edge_delays(source, [90e-12])
    with pytest.raises(receiver.CharacteriseError):
        responses.edge_delays([], edges)


def test_integration_time_from_the_clock_edge():
    vdd = 0.7
    time = np.linspace(0, 400e-12, 4001)
    clock = np.where((time % (2 * UI)) < UI, 0.0, vdd)
    # outputs leave vdd 5 ps after each rise and fall at 7 mV/ps
    rise_times = np.array([UI, 3 * UI])
    since = np.min(np.where(time[:, None] >= rise_times, time[:, None] - rise_times, np.inf), axis=1)
    mean = vdd - np.clip(since - 5e-12, 0, 40e-12) * 7e9
    found = responses.integration_times(time, clock, mean, mean, vdd, drop=0.2)
    assert np.allclose(found, 5e-12 + 0.2 * vdd / 7e9, atol=0.2e-12)


def test_integration_needs_a_decision():
    time = np.linspace(0, 400e-12, 401)
    clock = np.where((time % (2 * UI)) < UI, 0.0, 0.7)
    with pytest.raises(receiver.CharacteriseError):
        responses.integration_times(time, clock, np.full_like(time, 0.7), np.full_like(time, 0.7), 0.7, 0.3)


def test_shortest_integration_in_both_orders():
    assert loop.shortest({"e": 12e-12, "o": 9e-12}) == 9e-12
    assert loop.shortest({"e": 9e-12, "o": 12e-12}) == 9e-12
    with pytest.raises(receiver.CharacteriseError):
        loop.shortest({"e": 9e-12, "o": -1.0})


def test_common_reach_in_both_orders():
    first = {"data": (-0.040, 0.039), "error": (-0.041, 0.036)}
    second = {"error": (-0.041, 0.036), "data": (-0.040, 0.039)}
    for reaches in (first, second):
        assert slicers.common_reach(reaches) == {"low": -0.040, "high": 0.036}
    with pytest.raises(receiver.CharacteriseError):
        slicers.common_reach({"data": (0.01, 0.04)})


# logs and decks

def test_sparse_in_the_noise_log():
    receiver.check_solver(CASES / "char_noise.log")


def test_klu_in_the_noise_log_fails():
    with pytest.raises(receiver.CharacteriseError):
        receiver.check_solver(CASES / "char_klu.log")


def test_code_pins_match_the_path():
    text = (ROOT / "spice/rx_path.sp").read_text()
    header = re.search(r"^\.subckt rx_path (.*?)^[^+]", text, re.MULTILINE | re.DOTALL).group(1)
    ports = header.replace("\n+", " ").split()
    codes = ports[ports.index("h1c0"):ports.index("vb_sum")]
    assert codes == codes_module.CODE_PINS


def test_code_levels_sign_and_width():
    pins = receiver.code_levels(h1=13, h2=-5, offset=-63, level=100, polarity=1, trim_data=constants.TRIM_TOP)
    assert [pins[f"h1c{bit}"] for bit in range(6)] == [1, 0, 1, 1, 0, 0] and pins["h1s"] == 0
    assert pins["h2s"] == 1 and pins["os"] == 1
    assert sum(pins[f"lc{bit}"] << bit for bit in range(7)) == 100 and pins["pol"] == 1
    assert all(pins[f"td{bit}"] == 1 for bit in range(constants.TRIM_BITS))
    assert sum(pins[f"te{bit}"] << bit for bit in range(constants.TRIM_BITS)) == constants.TRIM_CENTRE
    for codes in (dict(h1=64), dict(level=128), dict(trim_error=constants.TRIM_TOP + 1), dict(polarity=2)):
        with pytest.raises(receiver.CharacteriseError):
            receiver.code_levels(**codes)


def test_transmitters_rest_at_zero_through_the_operating_point():
    for name, _ in front.STEP_WINDOWS:
        points = front.step_points(1e-9)
        assert points[0] == (0.0, 0.0) and points[1] == (1e-9, 0.0)
        assert points[-1][1] == front.TX_LEVEL


def test_probe_phases_start_at_zero_codes():
    phases = front.probe_phases()
    assert phases[0] == ("base", {})
    tags = [tag for tag, _ in phases]
    for name in ("h1", "h2", "offset"):
        for code in front.PROBE_CODES:
            assert f"{name}_{code}" in tags
    assert loop.LOOP_CODE in front.PROBE_CODES and -loop.LOOP_CODE in front.PROBE_CODES
    # every tap bit is exercised
    assert np.bitwise_or.reduce([abs(code) for code in front.PROBE_CODES]) == constants.TAP_TOP


def test_levels_are_read_after_two_phases_at_least():
    phases = front.probe_phases()
    index = {tag: position for position, (tag, _) in enumerate(phases)}
    for (level, polarity), tag in front.level_readings().items():
        position = index[tag]
        held = [codes.get("level") == level and codes.get("polarity") == polarity for _, codes in phases]
        assert held[position] and held[position - 1]
        assert not held[position + 1] if position + 1 < len(phases) else True


# slicer noise

def test_slicer_noise_hand_computed():
    # 4 k T gamma / (gm T): 4 * 1.380649e-23 * 300.15 / (1e-3 * 10e-12) = 1.65759e-6 V^2
    assert slicer_noise.input_noise_rms(1e-3, 10e-12, 27.0) == pytest.approx(1.28747e-3, rel=1e-4)
    # an equal threshold pair doubles the variance
    assert slicer_noise.input_noise_rms(1e-3, 10e-12, 27.0, gm_others=2e-3) == pytest.approx(1.82077e-3, rel=1e-4)
    # 100 C, gm 237 uS, 15 ps: 4 * 1.380649e-23 * 373.15 / (2.37e-4 * 15e-12) = 5.79697e-6 V^2
    assert slicer_noise.input_noise_rms(2.37e-4, 15e-12, 100.0) == pytest.approx(2.40769e-3, rel=1e-4)


def test_slicer_noise_refuses_garbled_input():
    for arguments in ((0.0, 10e-12, 27.0), (1e-3, -1e-12, 27.0), (1e-3, 10e-12, -300.0), (float("nan"), 1e-12, 27.0),
                      ("1e-3", 10e-12, 27.0), (1e-3, 10e-12, 27.0, -1e-3), (1e-3, 10e-12, float("nan"))):
        with pytest.raises(ValueError):
            slicer_noise.input_noise_rms(*arguments)


def test_held_response_keeps_its_last_value():
    held = responses.held([0.0, 0.5, 0.7], 5e-12, 1e-12)
    assert list(held) == [0.0, 0.5, 0.7, 0.7, 0.7]
    with pytest.raises(receiver.CharacteriseError):
        responses.held(np.zeros(6), 5e-12, 1e-12)


def test_mean_gm_over_integration():
    found = {"gm_n2_start": 385e-6, "gm_n2_end": 237e-6}
    assert slicers.mean_gm(found, "n2") == pytest.approx(311e-6)
    with pytest.raises(receiver.CharacteriseError):
        slicers.mean_gm({"gm_n2_start": 385e-6, "gm_n2_end": 0.0}, "n2")


def test_latch_pmos_from_the_netlist():
    assert slicers.latch_pmos((CASES / "char_slicer.spice").read_text()) == "n8"
    with pytest.raises(receiver.CharacteriseError):
        slicers.latch_pmos((CASES / "char_slicer_no_pair.spice").read_text())


def test_integrating_devices_from_the_netlist():
    found = slicers.integrating_devices((CASES / "char_slicer.spice").read_text())
    assert found == ("n2", ["n10", "n11", "n4", "n5"])
    with pytest.raises(receiver.CharacteriseError):
        slicers.integrating_devices((CASES / "char_slicer_no_pair.spice").read_text())
    with pytest.raises(receiver.CharacteriseError):
        slicers.integrating_devices("* no slicer here\n")


# stretch rate

def test_stretch_rate_keeps_the_skew_at_five_percent():
    assert loop.FAST_UI == pytest.approx(1 / 14e9)
    assert loop.FAST_SKEW / loop.FAST_UI == pytest.approx(constants.SKEW / UI)
    assert loop.RATES["fast"].start >= loop.RATES["lane"].stop
    assert loop.RATES["fast"].warmup > loop.RATES["fast"].start


def test_fast_clock_legs_continue_the_lane_clock():
    lane = deck.clock_points(loop.LOOP_CLOCK, loop.LOOP_STOP, 0.7)
    fast = loop.fast_clock_points(0.7, 0.0, False)
    # leg p is low at the end of the lane part and rises first at the stretch rate
    assert lane[-1][1] == 0.0
    assert fast[0] == (pytest.approx(loop.FAST_FIRST), 0.0)
    assert fast[1] == (pytest.approx(loop.FAST_FIRST + constants.CLOCK_EDGE), 0.7)
    starts = [time for time, _ in fast[::2]]
    assert np.diff(starts) == pytest.approx(np.full(len(starts) - 1, loop.FAST_UI))
    assert fast[-1][0] < loop.FAST_STOP
    complement = loop.fast_clock_points(0.7, loop.FAST_SKEW, True)
    assert complement[0] == (pytest.approx(loop.FAST_FIRST + loop.FAST_SKEW), 0.7)
    assert complement[1][1] == 0.0


def test_runs_are_cut_to_each_rate():
    start, stop = loop.RATES["fast"].start, loop.RATES["fast"].stop
    times = [0.0, 0.5e-9, start - 0.1e-9, start, start + 0.4e-9, stop + 0.1e-9]
    data = {"time": np.array(times), "v(a)": np.arange(6.0)}
    cut = loop.between(data, start, stop)
    assert cut["time"].tolist() == [start, start + 0.4e-9]
    assert cut["v(a)"].tolist() == [3.0, 4.0]
    assert loop.RATES["lane"].stop <= start < stop


# overlapped steps

def test_steps_are_launched_ahead_by_the_quiet_time():
    starts, stop = front.step_times(3.1e-9)
    assert starts["a1"] == pytest.approx(3.1e-9 - front.STEP_QUIET)
    assert starts["a2"] == pytest.approx(starts["a1"] + 1.2e-9 - front.STEP_QUIET)
    assert starts["victim"] == pytest.approx(starts["a2"] + 1.2e-9 - front.STEP_QUIET)
    assert stop == pytest.approx(starts["victim"] + 2.4e-9)
    # each step can arrive no earlier than the end of the window before it
    assert starts["a2"] + front.STEP_QUIET == pytest.approx(starts["a1"] + 1.2e-9)


def test_step_response_reads_its_level_after_the_quiet_time():
    # the tail of an earlier step falls until 0.6 ns; this step arrives at 0.7 ns
    time = np.linspace(0, 2e-9, 2001)
    earlier = 0.004 * np.clip(1 - time / 0.6e-9, 0, None)
    values = 0.02 + earlier + np.where(time > 0.7e-9, 0.1 * (1 - np.exp(-(time - 0.7e-9) / 50e-12)), 0.0)
    response = responses.step_response(time, values, 0.0, 1.5e-9, quiet=0.65e-9)
    assert np.all(response[:650] == 0.0)
    assert response[699] == pytest.approx(0.0, abs=1e-6)
    assert response[750] == pytest.approx(0.1 * (1 - np.exp(-1)), rel=1e-3)
    with pytest.raises(receiver.CharacteriseError):
        responses.step_response(time, values, 0.0, 0.5e-9, quiet=0.6e-9)


# nominal slicers

def test_nominal_slicers_sit_at_level_zero_on_their_own_clock(tmp_path):
    corner = deck.Corner("tt", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    spans = slicers.search_spans()
    levels = {name: 0.001 for name in spans}
    text, nodes = slicers.slicer_deck(corner, 0.49, levels, slicers.SLICER_CLOCK, "slicer.dat")
    lines = text.splitlines()
    for name, kind, code in slicers.nominal_slicers():
        assert code == constants.TRIM_CENTRE and spans[name] == slicers.NOMINAL_SPAN
        slicer = next(line for line in lines if line.startswith(f"xs_{name} "))
        assert slicer.split()[-6] == "ck_c"
        assert f"v(q_{name})" in nodes
    dac = next(line for line in lines if line.startswith("xthr_error_nominal "))
    assert dac.split()[1:8] == ["0"] * 7
    # the trim slicers keep their level 64 DAC and their two buffers
    dac = next(line for line in lines if line.startswith("xthr_error_32 "))
    assert dac.split()[7] == "supply"
    assert sum(line.split()[-6] == "ck_c" for line in lines if line.startswith("xs_")) == 2


# slicer part shared between the lane and lane_wires2x

def bench_corner(tmp_path, bench, netlist):
    folder = tmp_path / bench / "ss_hot"
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text("* ss_hot\n.temp 100\n.param vdd=0.665\n.param rfac=1.2\n.param cfac=1.2\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    return deck.Corner("ss_hot", 0.665, header, cells, folder)
