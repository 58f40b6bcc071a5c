"""cocotb start and result file shared by the logic tests."""

import json
import os
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from sevrx import cosim

CLOCK_PS = 666
RESET_PS = 20000


def load_job():
    return json.loads(open(os.environ["SEVRX_COSIM_JOB"]).read())


def make_model(job):
    return cosim.make_model(job["params"], job["seed"], job["pattern"], job["impairments"], job["skew_ui"])


async def bus_read(dut, address):
    await FallingEdge(dut.clk_core)
    dut.addr.value = address
    dut.re.value = 1
    await FallingEdge(dut.clk_core)
    dut.re.value = 0
    await RisingEdge(dut.clk_core)
    await FallingEdge(dut.clk_core)
    return int(dut.rdata.value)


async def start(dut):
    # inputs idle
    for name in ("next_d", "next_e", "addr", "wdata", "we", "re"):
        getattr(dut, name).value = 0

    # clk_word low during reset
    dut.clk_word.value = 0
    dut.rst.value = 1
    await Timer(RESET_PS, unit="ps")
    dut.rst.value = 0
    await Timer(CLOCK_PS, unit="ps")
    cocotb.start_soon(Clock(dut.clk_word, CLOCK_PS, unit="ps").start())

    # wait for core_ready
    while True:
        await FallingEdge(dut.clk_core)
        if int(dut.core_ready.value):
            break


async def record_result(dut, run):
    job = load_job()
    try:
        result = await run(dut, job)
    except Exception:
        result = {"error": traceback.format_exc()}
    with open(job["result"], "w") as handle:
        json.dump(result, handle)
