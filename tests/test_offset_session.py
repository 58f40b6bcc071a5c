import pytest

from sevrx.offset import OffsetError, deck, session
from sevrx.sim.kit import KitError


class LatchSession:
    """Enough of an ngspice session for Lane.sample: latch levels after the edge, held levels before it."""

    def __init__(self, edge, after, held, vdd=0.7):
        self.time = 0.0
        self.edge = edge
        self.after = after
        self.held = held
        self.vdd = vdd
        self.reads = []

    def run_to(self, time, t_stop):
        self.time = time
        self.reads.append(time)

    def value(self, expression):
        return self.after[expression.split("(")[1].split(")")[0]]

    def measure(self, name, spec):
        if name.startswith("edge_"):
            return self.edge
        if name.startswith(("yp_", "yn_")):
            return 0.3 if name.startswith("yp_") else 0.29
        return self.held[spec.split("v(")[1].split(")")[0]]


def latch_lane(after, held, path="e"):
    lane = object.__new__(session.Lane)
    lane.half = 0.35
    lane.t_stop = 1e-6
    lane.edge = {"e": 1e-9, "o": 1e-9 + deck.PERIOD / 2}
    lane.session = LatchSession(lane.edge[path], after, held)
    lane.codes = deck.initial_codes()
    lane.taps_moved = set()
    lane.previous = {}
    lane.late = 0
    lane.corrected = 0
    return lane


def test_sample_reads_the_decisions_and_the_summer_output():
    lane = latch_lane({"d_e": 0.7, "e_e": 0.0}, {"d_e": 0.0, "e_e": 0.0})
    sample = lane.sample("e")
    assert sample.decisions == {"data": 1, "error": -1}
    assert sample.value == pytest.approx(0.01)
    assert sample.settled and sample.codes["h1_state"] == 1
    assert lane.edge["e"] == pytest.approx(1e-9 + deck.PERIOD)


@pytest.mark.parametrize("level", [0.1, 0.6])
def test_a_latch_on_its_way_is_read_again(level):
    lane = latch_lane({"d_e": level, "e_e": 0.0}, {"d_e": 0.0, "e_e": 0.0})
    lane.sample("e")
    assert len(lane.session.reads) > 1 and lane.late == 1
    assert not session.resolved(level, 0.35)
    assert session.resolved(0.02, 0.35) and session.resolved(0.68, 0.35)


@pytest.mark.parametrize("first, held", [(1, 0.0), (-1, 0.7)])
def test_a_decision_the_latch_did_not_keep_is_put_right(first, held):
    lane = latch_lane({"d_e": 0.7, "e_e": 0.0}, {"d_e": held, "e_e": 0.0})
    earlier = session.Sample(0.001, {"data": first, "error": -1}, {})
    lane.previous["e"] = earlier
    lane.sample("e")
    assert earlier.decisions == {"data": -first, "error": -1}
    assert lane.corrected == 1


def test_a_latch_still_moving_at_the_next_edge_is_left_as_read():
    lane = latch_lane({"d_e": 0.7, "e_e": 0.0}, {"d_e": 0.36, "e_e": 0.0})
    earlier = session.Sample(0.001, {"data": 1, "error": -1}, {})
    lane.previous["e"] = earlier
    lane.sample("e")
    assert earlier.decisions["data"] == 1 and lane.corrected == 0


def test_first_sample_after_a_tap_code_change_is_marked():
    lane = latch_lane({"d_e": 0.7, "e_e": 0.0}, {"d_e": 0.7, "e_e": 0.0})
    lane.corner = type("Corner", (), {"vdd": 0.7})()
    lane.session.alter = lambda source, volts: None
    lane.set("e", "h1_state", -1)
    assert "e" not in lane.taps_moved
    lane.set("e", "h1", 32)
    assert not lane.sample("e").settled
    lane.session.edge = lane.edge["e"]
    assert lane.sample("e").settled


def test_a_path_read_after_its_edge_fails():
    lane = latch_lane({"d_e": 0.7, "e_e": 0.0}, {"d_e": 0.7, "e_e": 0.0})
    lane.session.time = 1e-9
    with pytest.raises(OffsetError):
        lane.sample("e")


def test_a_session_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError):
        session.Session(tmp_path, "deck.sp", "deck.log")
