"""The C training code on the RTL, run by sevrx.driver.run_rtl."""

import dataclasses

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import FallingEdge

import harness
from sevrx import cosim, driver, twin


async def bus_write(dut, address, value):
    await FallingEdge(dut.clk_core)
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await FallingEdge(dut.clk_core)
    dut.we.value = 0


# C bus calls as cocotb cycles
class RtlBus:
    def __init__(self, dut):
        self.dut = dut
        self._read = resume(harness.bus_read)
        self._write = resume(bus_write)

    def read(self, address):
        return self._read(self.dut, address)

    def write(self, address, value):
        self._write(self.dut, address, value)


async def feed(dut, bit_model, state):
    # same order as closed_loop.py
    while state["cycle"] < state["max_cycles"]:
        codes = cosim.decode_codes(int(dut.codes.value))
        d_words, e_words = bit_model.words(codes, 4)
        dut.next_d.value = twin.words_to_int(d_words)
        dut.next_e.value = twin.words_to_int(e_words)
        await FallingEdge(dut.clk_core)
        state["cycle"] += 1


@cocotb.test()
async def driver_loop(dut):
    await harness.record_result(dut, run)


async def run(dut, job):
    bit_model = harness.make_model(job)
    config = driver.config_from_dict(job["config"])
    await harness.start(dut)

    # The simulator stands still while the C code runs between bus calls, so
    # the first access starts on this falling edge, as the model bus assumes.
    state = {"cycle": 0, "max_cycles": job["max_cycles"]}
    feeder = cocotb.start_soon(feed(dut, bit_model, state))
    bringup = await bridge(driver.train)(RtlBus(dut), config)
    pins = cosim.decode_codes(int(dut.codes.value))
    feeder.cancel()
    if state["cycle"] >= state["max_cycles"]:
        raise cosim.CosimError(f"the model stopped after {state['cycle']} core cycles")
    return {"bringup": dataclasses.asdict(bringup), "pins": {path: pins[path] for path in twin.PATHS},
            "loop_cycles": state["cycle"]}
