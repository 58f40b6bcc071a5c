"""cocotb test that closes the RTL's loops around the bit model, run by sevrx.cosim.train."""

import json
import os
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from sevrx import cosim, twin

CLOCK_PS = 666
RESET_PS = 20000


def load_job():
    job = json.loads(open(os.environ["SEVRX_COSIM_JOB"]).read())
    bit_model = cosim.make_model(job["params"], job["seed"], job["pattern"], job["impairments"], job["skew_ui"])
    return job, bit_model


async def bus_read(dut, address):
    await FallingEdge(dut.clk_core)
    dut.addr.value = address
    dut.re.value = 1
    await FallingEdge(dut.clk_core)
    dut.re.value = 0
    await RisingEdge(dut.clk_core)
    await FallingEdge(dut.clk_core)
    return int(dut.rdata.value)


@cocotb.test()
async def closed_loop(dut):
    job = json.loads(open(os.environ["SEVRX_COSIM_JOB"]).read())
    try:
        result = await run(dut)
    except Exception:
        result = {"error": traceback.format_exc()}
    with open(job["result"], "w") as handle:
        json.dump(result, handle)


async def run(dut):
    job, bit_model = load_job()
    writes = {int(cycle): entries for cycle, entries in job["writes"].items()}

    # the lane holds clk_word low while rst is high
    for name in ("next_d", "next_e", "addr", "wdata", "we", "re"):
        getattr(dut, name).value = 0
    dut.clk_word.value = 0
    dut.rst.value = 1
    await Timer(RESET_PS, unit="ps")
    dut.rst.value = 0
    await Timer(CLOCK_PS, unit="ps")
    cocotb.start_soon(Clock(dut.clk_word, CLOCK_PS, unit="ps").start())

    while True:
        await FallingEdge(dut.clk_core)
        if int(dut.core_ready.value):
            break

    trace = []
    states = []
    words = []
    last = None
    codes = None
    cycle = 0
    end_states = (twin.STATE["done"], twin.STATE["fail"])
    while cycle < job["max_cycles"]:
        codes = cosim.decode_codes(int(dut.codes.value))
        state = int(dut.state.value)
        if not states or states[-1][1] != state:
            states.append([cycle, state])
        if job["stop"] and state in end_states:
            break
        if job["record_words"]:
            words.append([int(dut.core_d.value), int(dut.core_e.value)])
        summary = {path: {name: value for name, value in codes[path].items() if name != "polarity"}
                   for path in twin.PATHS}
        summary["cal"] = codes["cal"]
        if summary != last:
            trace.append(dict(summary, cycle=cycle))
            last = summary
        d_words, e_words = bit_model.words(codes, 4)
        dut.next_d.value = twin.words_to_int(d_words)
        dut.next_e.value = twin.words_to_int(e_words)
        entries = writes.get(cycle, [])
        if entries:
            address, value = entries[0]
            if len(entries) > 1:
                raise cosim.CosimError("one bus write a cycle")
            dut.addr.value = address
            dut.wdata.value = value
            dut.we.value = 1
        else:
            dut.we.value = 0
        await FallingEdge(dut.clk_core)
        cycle += 1

    dut.we.value = 0
    status_word = await bus_read(dut, twin.address_of("STATUS"))
    status = cosim.decode_status(status_word)
    registers = {}
    for name in ("CYCLES", "ERRORS", "CODES_E", "TRIMS_E", "CODES_O", "TRIMS_O"):
        registers[name] = await bus_read(dut, twin.address_of(name))
    extra = {str(address): await bus_read(dut, address) for address in job["reads"]}
    # codes as read over the bus, a few cycles after the pins' codes when training had not ended
    read_codes = {"cal": twin.field_value("STATUS", "cal", status_word)}
    for path in twin.PATHS:
        suffix = path.upper()
        entry = {name: twin.field_value(f"CODES_{suffix}", name, registers[f"CODES_{suffix}"]) for name in twin.TAPS}
        for name in ("trim_data", "trim_error", "polarity"):
            entry[name] = twin.field_value(f"TRIMS_{suffix}", name, registers[f"TRIMS_{suffix}"])
        read_codes[path] = entry
    return {"status": "done" if status["state"] == "done" else "fail", "fail_code": cosim.fail_code(status),
            "state": status, "codes": codes, "read_codes": read_codes, "core_cycles": registers["CYCLES"],
            "loop_cycles": cycle,
            "errors": registers["ERRORS"], "reads": extra, "trace": trace, "states": states, "words": words,
            "pulse_codes": bit_model.pulse_codes(),
            "cursors": {path: bit_model.cursors(path) for path in twin.PATHS}}
