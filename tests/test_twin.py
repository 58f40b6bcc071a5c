import pytest

from sevrx import cosim, logic_bench, prbs, twin

ONES = 0xFFFFFFFF


def test_votes_carry_the_history_across_words():
    # history bit 0 is data bit 30 of the last word (a one), bit 1 is bit 31 (a zero)
    count = twin.votes(ONES, ONES, 0b01, polarity=0)
    assert count["e"] == {"data": 16, "error": 16, "e": 16, "h1": 14, "h2": 16}
    assert count["o"] == {"data": 16, "error": 16, "e": 16, "h1": 16, "h2": 14}
    swapped = twin.votes(ONES, ONES, 0b10, polarity=0)
    assert (swapped["e"]["h1"], swapped["e"]["h2"]) == (16, 14)


def test_votes_use_only_bits_whose_decision_equals_s():
    # d = 0 everywhere, so only the -L polarity (pol high) uses them; e = 1 above -L
    assert twin.votes(0, ONES, 0, polarity=0)["e"]["e"] == 0
    count = twin.votes(0, ONES, 0, polarity=1)
    assert count["e"]["e"] == 16 and count["o"]["e"] == 16
    assert count["e"]["data"] == -16 and count["e"]["error"] == 16


@pytest.mark.parametrize("order", [7, 31])
def test_generator_follows_the_bench_prbs(order):
    history = (1 << order) - 1
    first, history = twin.prbs_word(history, order)
    second, _ = twin.prbs_word(history, order)
    bits = prbs.prbs(order, 64, (1 << order) - 1)
    assert first == sum(int(bit) << k for k, bit in enumerate(bits[:32]))
    assert second == sum(int(bit) << k for k, bit in enumerate(bits[32:]))


def test_checker_counts_each_injected_error_once():
    machine = twin.Twin()
    base = twin.pack("CONTROL", {"loopback": 1, "prbs31": 1})
    machine.write(twin.address_of("CONTROL"), base)
    for cycle in range(1, 120):
        if cycle == 20:
            machine.write(twin.address_of("CONTROL"), base | twin.pack("CONTROL", {"clear_errors": 1}))
        if cycle in (30, 31, 70):
            machine.write(twin.address_of("CONTROL"), base | twin.pack("CONTROL", {"inject": 1}))
        machine.step(0, 0)
    assert machine.checker["locked"] == 1
    assert machine.field("ERRORS", "errors") == 3


def test_checker_never_locks_on_zeros():
    machine = twin.Twin()
    for _ in range(20):
        machine.step(0, 0)
    assert machine.checker["locked"] == 0


def trim_window(machine, path, data, error, forced=None):
    entry = machine.paths[path]
    entry.sums["data"], entry.sums["error"] = data, error
    codes = dict(entry.codes)
    failure = machine._trim_update(path, codes, forced or {name: None for name in twin.CODES})
    entry.codes = codes
    return failure


@pytest.mark.parametrize("first, second, ending", [(30, -10, 33), (10, -30, 32)])
def test_trim_ends_on_the_code_nearer_balance(first, second, ending):
    machine = twin.Twin()
    trim_window(machine, "e", first, 0)
    assert machine.paths["e"].codes["trim_data"] == 33
    trim_window(machine, "e", second, 0)
    search = machine.paths["e"].search["trim_data"]
    assert search.done and machine.paths["e"].codes["trim_data"] == ending


def test_trim_at_its_rail_moves_the_offset_up_then_trims_again():
    machine = twin.Twin()
    entry = machine.paths["e"]
    entry.codes["trim_data"] = 63
    trim_window(machine, "e", 40, 0)
    assert entry.shortfall and entry.shortfall_direction == 1
    trim_window(machine, "e", 20, 0)
    trim_window(machine, "e", 5, 0)
    assert entry.codes["offset"] == 2
    trim_window(machine, "e", -3, 0)
    assert not entry.shortfall
    assert not entry.search["trim_data"].done and not entry.search["trim_error"].done


def test_trim_fails_only_after_64_votes_with_the_offset_at_its_rail():
    machine = twin.Twin()
    entry = machine.paths["o"]
    entry.codes.update(trim_data=63, offset=63)
    trim_window(machine, "o", 40, 0)
    for _ in range(63):
        assert trim_window(machine, "o", 40, 0) is None
    assert trim_window(machine, "o", 40, 0) == (twin.CODE["offset"], 1, 1)


def adapt_window(machine, path, e_sum, h1=0, h2=0, forced=None):
    entry = machine.paths[path]
    entry.sums.update(e=e_sum, h1=h1, h2=h2)
    codes = dict(entry.codes)
    failure = machine._adapt_update(path, codes, forced or {name: None for name in twin.CODES})
    entry.codes = codes
    machine.pair ^= 1
    machine.polarity ^= 1
    return failure


@pytest.mark.parametrize("plus, minus, level, offset", [(10, 10, 0, 1), (10, -10, 1, 0), (-10, 10, -1, 0)])
def test_level_and_offset_step_on_the_sum_of_two_windows(plus, minus, level, offset):
    machine = twin.Twin()
    entry = machine.paths["e"]
    entry.codes.update(level=64, offset=0)
    adapt_window(machine, "e", plus)
    assert (entry.codes["level"], entry.codes["offset"]) == (64, 0)
    adapt_window(machine, "e", minus)
    assert (entry.codes["level"], entry.codes["offset"]) == (64 + level, offset)


def test_taps_step_every_window_with_the_sign_of_their_votes():
    machine = twin.Twin()
    adapt_window(machine, "o", 0, h1=5, h2=-3)
    assert (machine.paths["o"].codes["h1"], machine.paths["o"].codes["h2"]) == (1, -1)


def test_rail_failure_names_the_code_path_and_rail_after_64_votes():
    machine = twin.Twin()
    machine.paths["o"].codes["h1"] = -63
    for _ in range(63):
        assert adapt_window(machine, "o", 0, h1=-4) is None
    assert adapt_window(machine, "o", 0, h1=-4) == (twin.CODE["h1"], 1, 0)


def test_a_vote_away_from_the_rail_restarts_the_count():
    machine = twin.Twin()
    machine.paths["e"].codes["h2"] = 63
    for _ in range(40):
        adapt_window(machine, "e", 0, h2=2)
    adapt_window(machine, "e", 0, h2=-2)
    assert machine.paths["e"].rail["h2"] == 0 and machine.paths["e"].codes["h2"] == 62


def forced_machine(code, value):
    """A twin with code forced on both paths and every trim forced, so trim ends at its first window."""
    machine = twin.Twin()
    for path in twin.PATHS:
        suffix = path.upper()
        machine.write(twin.address_of(f"FORCE_{suffix}"), twin.pack(f"FORCE_{suffix}", {code: value}))
        machine.write(twin.address_of(f"FORCE_ENABLE_{suffix}"),
                      twin.pack(f"FORCE_ENABLE_{suffix}", {code: 1, "trim_data": 1, "trim_error": 1}))
    return machine


def test_forced_code_holds_through_training_steps():
    machine = forced_machine("h1", -7)
    for _ in range(40):
        machine.step(0x55555555, 0xFFFFFFFF)
    assert machine.status()["state"] == "adapt"
    assert machine.codes()["o"]["h1"] == -7
    assert machine.field("CODES_O", "h1") == -7


@pytest.mark.parametrize("code, value", [("h1", 30), ("h2", -20), ("level", 56)])
def test_forced_tap_and_level_wait_for_adapt(code, value):
    machine = forced_machine(code, value)
    seen = []
    for _ in range(40):
        machine.step(0x55555555, 0xFFFFFFFF)
        codes = machine.codes()
        seen.append((codes["cal"], codes["e"][code], codes["o"][code], machine.field("CODES_E", code)))
    in_cal = [entry for entry in seen if entry[0]]
    after = [entry for entry in seen if not entry[0]]
    assert len(in_cal) > 16 and after
    assert all(entry[1:] == (0, 0, 0) for entry in in_cal)
    assert all(entry[1:] == (value, value, value) for entry in after)


def test_forced_offset_acts_in_cal():
    machine = forced_machine("offset", -9)
    for _ in range(10):
        machine.step(0x55555555, 0xFFFFFFFF)
    assert machine.cal == 1
    assert machine.codes()["e"]["offset"] == -9 and machine.codes()["o"]["offset"] == -9


def test_force_released_in_cal_leaves_no_code_behind():
    machine = forced_machine("h1", 30)
    for _ in range(10):
        machine.step(0x55555555, 0xFFFFFFFF)
    machine.write(twin.address_of("FORCE_ENABLE_E"), twin.pack("FORCE_ENABLE_E", {"trim_data": 1, "trim_error": 1}))
    for _ in range(30):
        machine.step(0x55555555, 0xFFFFFFFF)
    assert machine.cal == 0
    assert machine.codes()["e"]["h1"] in (-1, 0, 1) and machine.codes()["o"]["h1"] == 30


def test_timeout_is_reported_with_its_step():
    machine = twin.Twin()
    machine.write(twin.address_of("TIMEOUT_TRIM"), 5)
    # balanced zero-input votes never end, so trim runs into its limit
    for _ in range(40):
        machine.step(0x0000FFFF, 0x0000FFFF)
    assert machine.status()["state"] == "fail"
    assert (machine.status()["reason"], machine.status()["step"]) == ("timeout", "trim")


def pins(path_codes):
    """Pack one path's codes as the harness packs the lane pins."""
    vector = 0
    position = 0
    for name, width in cosim.PIN_FIELDS:
        if name.endswith("_sign"):
            value = int(path_codes[name[:-5]] < 0)
        elif name in ("h1", "h2", "offset"):
            value = abs(path_codes[name])
        else:
            value = path_codes[name]
        vector |= value << position
        position += width
    return vector


def test_lane_pins_decode_to_signed_codes():
    even = {"h1": -5, "h2": 3, "offset": -63, "level": 100, "polarity": 1, "trim_data": 7, "trim_error": 60}
    odd = {"h1": 63, "h2": 0, "offset": 2, "level": 1, "polarity": 0, "trim_data": 33, "trim_error": 0}
    vector = pins(even) | (pins(odd) << cosim.PATH_BITS) | (1 << (2 * cosim.PATH_BITS))
    assert cosim.decode_codes(vector) == {"cal": 1, "e": even, "o": odd}


def test_failure_names():
    word = twin.pack("STATUS", {"state": twin.STATE["fail"], "reason": twin.REASON["rail"],
                                "fail_step": twin.STATE["trim"], "fail_code": twin.CODE["offset"],
                                "fail_path": 0, "fail_rail": 1})
    assert cosim.fail_code(cosim.decode_status(word)) == "rail:offset:e:+"
    word = twin.pack("STATUS", {"state": twin.STATE["fail"], "reason": twin.REASON["timeout"],
                                "fail_step": twin.STATE["adapt"]})
    assert cosim.fail_code(cosim.decode_status(word)) == "timeout:adapt"
    assert cosim.fail_code(cosim.decode_status(twin.pack("STATUS", {"state": twin.STATE["done"]}))) == ""


def test_replay_finds_a_code_that_differs():
    machine = twin.Twin()
    machine.step(0, 0)
    codes = machine.codes()
    entry = {path: {name: value for name, value in codes[path].items() if name != "polarity"} for path in twin.PATHS}
    good = dict(entry, cal=codes["cal"], cycle=0)
    assert logic_bench.replay_mismatch({"words": [[0, 0]], "trace": [good]}) is None
    wrong = dict(good, e=dict(good["e"], h1=1))
    assert logic_bench.replay_mismatch({"words": [[0, 0]], "trace": [wrong]}) == "differs after cycle 0"
    assert logic_bench.replay_mismatch({"words": [], "trace": []}) == "no words recorded"


def test_bench_fails_without_a_characterisation(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["--params", str(tmp_path / "missing.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "step": ')
    assert logic_bench.main(["--params", str(garbled)]) == 1


def test_adapt_ends_on_the_rounded_mean_of_the_last_block():
    machine = twin.Twin()
    machine.state, machine.window, machine.windows, machine.pair = twin.STATE["adapt"], 7, 63, 1
    entry = machine.paths["e"]
    entry.codes.update(level=56, h2=-3)
    entry.checkpoint.update(level=57, h2=-3)
    # the window's own codes joined the sums at its positions 0 to 3
    entry.average.update(level=63 * 57 + 23 + 56, h2=-221 - 3)
    # all data bits zero with pol low: no bit is used, so no code steps
    machine.step(0, 0)
    assert machine.status()["state"] == "check"
    # level (63 * 57 + 23 + 56) / 64 = 57.34, h2 -224 / 64 = -3.5 rounds half up
    assert (machine.codes()["e"]["level"], machine.codes()["e"]["h2"]) == (57, -3)


def test_adapt_goes_on_while_a_block_mean_moves():
    machine = twin.Twin()
    machine.state, machine.window, machine.windows, machine.pair = twin.STATE["adapt"], 7, 63, 1
    entry = machine.paths["o"]
    entry.codes.update(level=60)
    entry.checkpoint.update(level=58)
    entry.average.update(level=64 * 60)
    machine.step(0, 0)
    assert machine.status()["state"] == "adapt" and machine.codes()["o"]["level"] == 60
    assert entry.checkpoint["level"] == 60 and entry.average["level"] == 0


# one shared set

def vote_counts(even, odd):
    empty = {"data": 0, "error": 0, "e": 0, "h1": 0, "h2": 0}
    return {"e": dict(empty, **even), "o": dict(empty, **odd)}


@pytest.mark.parametrize("logic, even_h1, odd_h1", [(twin.Twin, 1, -1), (twin.SharedTwin, 1, 1)])
def test_shared_logic_adds_the_votes_of_both_paths(logic, even_h1, odd_h1):
    machine = logic()
    # h1 votes of +5 on the even path and -3 on the odd one, the trim votes of each path its own
    machine._accumulate(vote_counts({"h1": 5, "data": 2}, {"h1": -3, "data": -4}), True)
    for path, h1, data in (("e", even_h1, 2), ("o", odd_h1, -4)):
        entry = machine.paths[path]
        assert entry.sums["data"] == data
        codes = dict(entry.codes)
        machine._adapt_update(path, codes, {name: None for name in twin.CODES})
        assert codes["h1"] == h1


def test_shared_logic_is_unused_when_the_window_is_dropped():
    machine = twin.SharedTwin()
    machine._accumulate(vote_counts({"h1": 5}, {"h1": 5}), False)
    assert machine.paths["e"].sums["h1"] == machine.paths["o"].sums["h1"] == 0
