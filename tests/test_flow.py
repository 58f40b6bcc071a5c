import json
from pathlib import Path

import pytest

from sevrx import flow

CASES = Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# slack at each corner

@pytest.mark.parametrize("name", ["slack_slow_fast.log", "slack_fast_slow.log"])
def test_slack_by_corner(name):
    slacks = flow.corner_slacks(read(name))
    assert slacks == {"slow": {"setup": pytest.approx(0.0213), "hold": pytest.approx(0.0387)},
                      "fast": {"setup": pytest.approx(0.2411), "hold": pytest.approx(-0.0052)}}


@pytest.mark.parametrize("name", ["slack_garbled.log", "slack_no_hold.log", "slack_unfinished.log", "slack_ps.log"])
def test_slack_report_unread(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(read(name))


def test_slack_corner_missing():
    text = read("slack_slow_fast.log").split("read_db", 2)
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_slacks("read_db".join(text[:2]))


def test_slack_empty():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("")


# derate that the flow wrote back

def test_derate_both_sides():
    assert flow.derate_pct(read("derate_final.sdc")) == pytest.approx(5.0)


def test_derate_smallest_side():
    # cells at 5% both ways, nets at 3% early and 8% late
    assert flow.derate_pct(read("derate_split.sdc")) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["derate_none.sdc", "derate_cells_only.sdc", "derate_garbled.sdc"])
def test_derate_unread(name):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(read(name))


# route

def test_route_clean():
    assert flow.route_violations(read("route_clean.log")) == 0


def test_route_violations_left():
    assert flow.route_violations(read("route_left.log")) == 7


def test_route_unfinished():
    with pytest.raises(flow.FlowError):
        flow.route_violations(read("route_unfinished.log"))


# design figures

def test_design_figures():
    figures = flow.design_figures(json.loads(read("metrics_final.json")))
    assert figures == {"cells": 13250, "area_um2": pytest.approx(1702.5),
                       "core_utilisation_pct": pytest.approx(46.75)}


def test_design_figures_missing():
    metrics = json.loads(read("metrics_final.json"))
    del metrics["finish__design__instance__area__stdcell"]
    with pytest.raises(flow.FlowError):
        flow.design_figures(metrics)


# constraints

def test_constraints_filled():
    text = flow.constraints(flow.SDC_TEMPLATE.read_text(), (355.0, 410.0))
    assert "set_input_delay -clock clk_word -min 355 [get_ports {d[*] e[*]}]" in text
    assert "set_input_delay -clock clk_word -max 410 [get_ports {d[*] e[*]}]" in text
    assert "@" not in text


def test_constraints_placeholder_missing():
    template = flow.SDC_TEMPLATE.read_text().replace("@INPUT_DELAY_MAX_PS@", "410")
    with pytest.raises(flow.FlowError):
        flow.constraints(template, (355.0, 410.0))


def test_launch_garbled(tmp_path):
    path = tmp_path / "launch.json"
    path.write_text('{"input_delay_min_ps": 355.0, "input_delay_max_ps": "late"}')
    with pytest.raises(flow.launch.LaunchError):
        flow.launch.load(path)


def test_bench_fails_without_launch(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "LAUNCH_JSON", tmp_path / "missing.json")
    assert flow.main(["--folder", str(tmp_path / "run")]) == 1


# exceptions in the final SDC

def cell_list(names):
    return "[list " + "\\\n           ".join(f"[get_cells {{{name}}}]" for name in names) + "]"


def final_exceptions(words=64, setup=2, hold=3):
    gear = [f"gear.d_word[{bit}]$_DFFE_PN0P_" for bit in range(words // 2)]
    gear += [f"gear.e_word[{bit}]$_DFFE_PN0P_" for bit in range(words // 2)]
    core = [f"data_word[{bit}]$_DFF_PN0_" for bit in range(32)] + [f"e_core[{bit}]$_DFF_PN0_" for bit in range(32)]
    return (f"set_multicycle_path -hold\\\n    -from {cell_list(gear)}\\\n    -to {cell_list(core)} {hold}\n"
            f"set_multicycle_path -setup -start\\\n    -from {cell_list(gear)}\\\n    -to {cell_list(core)} {setup}\n"
            "set_false_path -hold\\\n    -from [get_cells {word_reset.chain[3]$_DFF_PP0_}]\\\n"
            f"    -to {cell_list(['core_reset.chain[0]$_DFF_PN0_', 'core_reset.chain[1]$_DFF_PN0_'])}\n"
            "set_false_path\\\n    -from [get_ports {rst}]\n")


def test_exceptions_kept():
    found = flow.exception_cells(final_exceptions())
    assert found == {("set_multicycle_path", ("-hold",), 3): (64, 64),
                     ("set_multicycle_path", ("-setup", "-start"), 2): (64, 64),
                     ("set_false_path", ("-hold",), None): (1, 2)}
    flow.check_exceptions(final_exceptions())


@pytest.mark.parametrize("text", [final_exceptions(words=62), final_exceptions(setup=3), final_exceptions(hold=1),
                                  final_exceptions().split("set_false_path -hold")[0],
                                  final_exceptions().replace(" 3\n", "\n", 1),
                                  final_exceptions() + "set_false_path -hold\\\n"])
def test_exceptions_lost(text):
    with pytest.raises(flow.FlowError):
        flow.check_exceptions(text)


# hold buffers in the routed netlist

ROUTED = """module sevrx_logic (clk_word);
 input clk_word;
 BUFx2_ASAP7_75t_L hold12 (.A(net1), .Y(net2));
 BUFx2_ASAP7_75t_L hold7 (.A(net2),
    .Y(net3));
 BUFx2_ASAP7_75t_L input3 (.A(d[0]), .Y(net4));
 DFFHQNx1_ASAP7_75t_L threshold_hold1 (.CLK(clk), .D(net3), .QN(net5));
 BUFx2_ASAP7_75t_L \\hold40 (.A(net5), .Y(net6));
endmodule
"""


def test_hold_buffers_counted():
    assert flow.hold_buffers(ROUTED) == 3


def test_hold_buffers_none():
    assert flow.hold_buffers(ROUTED.replace("hold", "place")) == 0


@pytest.mark.parametrize("text", ["", ROUTED.replace("module sevrx_logic", "module other"),
                                  ROUTED.replace("endmodule", "")])
def test_hold_buffers_unread(text):
    with pytest.raises(flow.FlowError):
        flow.hold_buffers(text)
