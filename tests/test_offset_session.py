import pytest

from sevrx.offset import deck, session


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
    lane = object.__new__(session.Lane)
    lane.half = 0.35
    lane.t_stop = 1e-6
    lane.edge = {"e": 1e-9, "o": 1e-9 + deck.PERIOD / 2}
    lane.session = LatchSession(lane.edge[path], latches)
    lane.codes = {p: {"offset": 0} for p in deck.PATHS}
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
