import pytest

from sevrx import cosim, driver, model, twin

PARAMS_TT = driver.PARAMS["tt"]
ADDRESS = {name: twin.address_of(name) for name in twin.regmap.REGISTERS}
STATUS = twin.STATE


def status_word(state, **fields):
    return twin.pack("STATUS", dict(fields, state=STATUS[state]))


class ScriptBus:
    """Registers that hold still, and STATUS words served in turn (the last repeats)."""

    def __init__(self, statuses, registers=None):
        self.statuses = list(statuses)
        self.registers = {ADDRESS["ID"]: twin.regmap.REGISTERS["ID"][1]["id"][4], ADDRESS["CONTROL"]: 0x2}
        self.registers.update(registers or {})
        self.writes = []

    def read(self, address):
        if address == ADDRESS["STATUS"]:
            return self.statuses.pop(0) if len(self.statuses) > 1 else self.statuses[0]
        return self.registers.get(address, 0)

    def write(self, address, value):
        self.writes.append((address, value))


def trained(extra=()):
    return [status_word("reset"), status_word("trim"), status_word("adapt"), status_word("check"),
            *extra, status_word("done", locked=1)]


# normal bring-up on the model

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_cold"])
def test_bringup_reads_back_the_twins_codes(corner):
    result, bus = driver.run_model(driver.PARAMS[corner])
    assert result.error == "none" and result.step == "done"
    assert result.errors == 0 and result.locked == 1
    assert driver.codes_differ(result.codes, bus.twin.codes()) == []
    assert result.cycles == bus.twin.cycles
    # a trained lane has L near its main cursor, far from both rails
    assert all(20 < result.codes[path]["level"] < 110 for path in twin.PATHS)


def test_model_bus_takes_the_rtl_edges_for_each_access():
    bus = driver.ModelBus(cosim.make_model(PARAMS_TT))
    bus.read(ADDRESS["ID"])
    assert bus.edges == driver.READ_CYCLES
    bus.write(ADDRESS["CONTROL"], twin.pack("CONTROL", {"start": 1, "auto_start": 1}))
    assert bus.edges == driver.READ_CYCLES + driver.WRITE_CYCLES
    # the start pulse has acted by the time the next read samples STATUS
    assert twin.field_value("STATUS", "state", bus.read(ADDRESS["STATUS"])) == STATUS["reset"]
    assert bus.landed == {driver.READ_CYCLES + driver.WRITE_CYCLES - 1: [(ADDRESS["CONTROL"], 0x3)]}


# failures that the logic reports

def test_offset_beyond_range_names_offset_on_the_odd_path_at_its_lower_rail():
    params = model.Params.load(PARAMS_TT)
    reach = abs(params.source["trim_reach_v"]["low"]) + 63 * abs(params.lsb["offset"]["o"])
    impairments = model.Impairments(path_offset_v={"e": 0.0, "o": -1.5 * reach})
    result, _ = driver.run_model(PARAMS_TT, impairments=impairments)
    assert (result.error, result.fail_code, result.fail_path, result.fail_rail) == ("rail", "offset", "o", "-")
    assert result.step == "trim" and result.codes["o"]["offset"] == -63


def test_level_beyond_range_names_the_level_at_its_upper_rail():
    params = model.Params.load(PARAMS_TT)
    cursor = 1.5 * 127 * abs(params.lsb["level"]["e"])
    result, _ = driver.run_model(PARAMS_TT, impairments=model.Impairments(main_cursor_v=cursor))
    assert result.outcome() in ("rail:level:e:+", "rail:level:o:+")
    assert result.step == "adapt"


def test_sequencer_timeout_names_adapt():
    config = driver.defaults()
    config.timeout_adapt = 100
    result, _ = driver.run_model(PARAMS_TT, config=config)
    assert result.outcome() == "timeout:adapt"


@pytest.mark.parametrize("frozen", ["idle", "adapt"])
def test_poll_limit_names_the_step_where_the_clock_stopped(frozen):
    config = driver.defaults()
    config.poll_limit[STATUS["adapt"]] = 500
    result, bus = driver.run_model(PARAMS_TT, config=config, freeze_in=frozen)
    assert result.outcome() == f"poll_limit:{frozen}"
    assert bus.twin.state == STATUS[frozen]


# buses that misbehave

def test_wrong_id_stops_before_any_write():
    bus = ScriptBus([status_word("done")], {ADDRESS["ID"]: 0x53525832})
    result = driver.train(bus)
    assert result.error == "wrong_id" and result.id == 0x53525832
    assert bus.writes == []


def test_configuration_is_written_and_start_keeps_auto_start():
    config = driver.defaults()
    config.timeout_adapt = 1234
    config.check_words = 77
    bus = ScriptBus(trained())
    result = driver.train(bus, config)
    assert result.error == "none"
    written = dict(bus.writes)
    assert written[ADDRESS["TIMEOUT_ADAPT"]] == 1234 and written[ADDRESS["CHECK_WORDS"]] == 77
    assert bus.writes[-1] == (ADDRESS["CONTROL"], twin.pack("CONTROL", {"start": 1, "auto_start": 1}))


def test_codes_are_read_back_signed_per_path():
    even = {"h1": -5, "h2": 3, "offset": -63, "level": 100}
    odd = {"h1": 63, "h2": -1, "offset": 7, "level": 1}
    registers = {ADDRESS["CODES_E"]: twin.pack("CODES_E", even), ADDRESS["CODES_O"]: twin.pack("CODES_O", odd),
                 ADDRESS["TRIMS_E"]: twin.pack("TRIMS_E", {"trim_data": 1, "trim_error": 62, "polarity": 1}),
                 ADDRESS["TRIMS_O"]: twin.pack("TRIMS_O", {"trim_data": 40, "trim_error": 20}),
                 ADDRESS["CYCLES"]: 2082}
    result = driver.train(ScriptBus(trained(), registers))
    assert {name: result.codes["e"][name] for name in even} == even
    assert {name: result.codes["o"][name] for name in odd} == odd
    slicers = {path: tuple(result.codes[path][name] for name in ("trim_data", "trim_error", "polarity"))
               for path in twin.PATHS}
    assert slicers == {"e": (1, 62, 1), "o": (40, 20, 0)}
    assert result.cycles == 2082 and result.training_us == pytest.approx(5.552, abs=1e-3)


@pytest.mark.parametrize("statuses, expected", [
    ([0xFFFFFFFF], "state_unknown"),
    ([status_word("reset"), 7], "state_unknown"),
    ([status_word("reset"), status_word("fail", fail_step=STATUS["adapt"])], "bad_status"),
    ([status_word("reset"), status_word("fail", reason=1, fail_code=7, fail_step=STATUS["adapt"])], "bad_status"),
    ([status_word("reset"), status_word("fail", reason=1, fail_code=0, fail_step=STATUS["adapt"])], "bad_status"),
    ([status_word("reset"), status_word("fail", reason=2, fail_step=STATUS["done"])], "bad_status"),
    ([status_word("reset"), status_word("trim", reason=2)], "bad_status"),
    ([status_word("reset"), status_word("trim"), status_word("adapt"), status_word("trim")], "state_backwards"),
    ([status_word("reset"), status_word("idle")], "state_backwards"),
    ([status_word("done", locked=1)], "no_restart"),
    ([status_word("fail", reason=2, fail_step=STATUS["adapt"])], "no_restart"),
])
def test_garbled_status_is_named(statuses, expected):
    assert driver.train(ScriptBus(statuses)).error == expected


def test_rail_failure_fields_come_from_status():
    fail = status_word("fail", reason=1, fail_step=STATUS["adapt"], fail_code=2, fail_path=1, fail_rail=1)
    result = driver.train(ScriptBus([status_word("reset"), status_word("adapt"), fail]))
    assert result.outcome() == "rail:h2:o:+" and result.step == "adapt"
    fail = status_word("fail", reason=1, fail_step=STATUS["trim"], fail_code=6, fail_path=0, fail_rail=0)
    result = driver.train(ScriptBus([status_word("reset"), fail]))
    assert result.outcome() == "rail:trim_error:e:-" and result.step == "trim"


def test_prbs_errors_from_the_check_and_after_done():
    fail = status_word("fail", reason=3, fail_step=STATUS["check"])
    assert driver.train(ScriptBus(trained()[:-1] + [fail])).error == "prbs_errors"
    assert driver.train(ScriptBus(trained(), {ADDRESS["ERRORS"]: 3})).error == "prbs_errors"
    assert driver.train(ScriptBus(trained()[:-1] + [status_word("done")])).error == "not_locked"


def test_poll_limit_counts_reads_in_one_step():
    config = driver.defaults()
    config.poll_limit[STATUS["trim"]] = 10
    bus = ScriptBus([status_word("reset")] + [status_word("trim")] * 10 + trained()[2:])
    assert driver.train(bus, config).error == "none"
    bus = ScriptBus([status_word("reset")] + [status_word("trim")] * 11 + trained()[2:])
    assert driver.train(bus, config).outcome() == "poll_limit:trim"


def test_a_bus_that_raises_ends_in_a_bus_error():
    class Broken(ScriptBus):
        def read(self, address):
            if address == ADDRESS["STATUS"]:
                raise OSError("bus hung")
            return super().read(address)
    result = driver.train(Broken(trained()))
    assert result.error == "bus" and "bus hung" in result.bus_error


def test_every_error_has_its_own_name():
    library = driver.load()
    names = [library.sevrx_train_error_name(number).decode() for number in range(12)]
    assert len(set(names)) == 12 and "unknown" not in names
    assert library.sevrx_train_error_name(12).decode() == "unknown"
    assert library.sevrx_state_name(7).decode() == "unknown"


# missing inputs

def test_missing_library_fails(tmp_path):
    with pytest.raises(driver.DriverError):
        driver.load(tmp_path / "libsevrx_train.so")


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises((OSError, model.ModelError)):
        driver.run_model(tmp_path / "params_tt.json")
    with pytest.raises(driver.DriverError):
        driver.run_rtl(tmp_path / "params_tt.json", tmp_path / "run")


def test_bench_fails_without_the_library(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(driver, "LIBRARY", tmp_path / "libsevrx_train.so")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver.main(["--only", "bringup_tt"]) != 0
    assert "failures =" not in capsys.readouterr().out


# the RTL in Verilator, about 10 s

def test_rtl_bringup_equals_the_twin(tmp_path):
    result = driver.run_rtl(PARAMS_TT, tmp_path)
    reference, _ = driver.run_model(PARAMS_TT)
    bringup = result["bringup"]
    assert bringup["error"] == "none"
    assert driver.codes_differ(bringup["codes"], reference.codes) == []
    assert driver.codes_differ(bringup["codes"], result["pins"]) == []
    assert (bringup["cycles"], bringup["reads"]) == (reference.cycles, reference.reads)
