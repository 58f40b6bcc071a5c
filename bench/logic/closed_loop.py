"""The RTL trained around the bit model, run by sevrx.cosim.train."""

import cocotb
from cocotb.triggers import FallingEdge

import harness
from sevrx import cosim, twin


@cocotb.test()
async def closed_loop(dut):
    await harness.record_result(dut, run)


async def run(dut, job):
    bit_model = harness.make_model(job)
    writes = {int(cycle): entries for cycle, entries in job["writes"].items()}
    await harness.start(dut)

    # training loop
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
        summary = {path: {name: value for name, value in codes[path].items() if name != "polarity"}
                   for path in twin.PATHS}
        summary["cal"] = codes["cal"]
        if summary != last:
            trace.append(dict(summary, cycle=cycle))
            last = summary
        if job["stop"] and state in end_states:
            break
        if job["record_words"]:
            words.append([int(dut.core_d.value), int(dut.core_e.value)])
        d_words, e_words = bit_model.words(codes, 4)
        dut.next_d.value = twin.words_to_int(d_words)
        dut.next_e.value = twin.words_to_int(e_words)

        # bus write on this edge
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

    # registers over the bus
    dut.we.value = 0
    status_word = await harness.bus_read(dut, twin.address_of("STATUS"))
    status = cosim.decode_status(status_word)
    registers = {}
    for name in ("CYCLES", "ERRORS", "CODES_E", "TRIMS_E", "CODES_O", "TRIMS_O"):
        registers[name] = await harness.bus_read(dut, twin.address_of(name))
    extra = {str(address): await harness.bus_read(dut, address) for address in job["reads"]}

    # The codes read over the bus lag the pin codes by a few cycles when
    # training has not ended.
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
