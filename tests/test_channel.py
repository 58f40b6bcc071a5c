import shutil
from pathlib import Path

import numpy as np
import pytest

from sevrx import channel

ROOT = Path(__file__).resolve().parents[1]
UI = 83.333e-12
EDGE = 20e-12
PULSE_START = 100e-12

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

TERMINATED = """\
.include channel3.sp
.subckt pair50 leg_p leg_n
rp leg_p 0 50
rn leg_n 0 50
.ends pair50
rsp s_p vt_p 50
rsn s_n vt_n 50
xa1t a1t_p a1t_n pair50
xa2t a2t_p a2t_n pair50
xch vt_p vt_n a1t_p a1t_n a2t_p a2t_n vr_p vr_n a1r_p a1r_n a2r_p a2r_n 0 channel3
xvr vr_p vr_n pair50
xa1r a1r_p a1r_n pair50
xa2r a2r_p a2r_n pair50
ed d 0 vr_p vr_n 1
.save v(d)
"""


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("channel")
    (path / ".spiceinit").write_text("set num_threads=1\n")
    (path / "channel3.sp").write_text(channel.netlist())
    return path


@pytest.fixture(scope="module")
def sdd21(folder):
    deck = folder / "ac.sp"
    deck.write_text("channel3 sdd21 on a uniform grid\n" + TERMINATED + """\
vsp s_p 0 dc 0 ac 1
vsn s_n 0 dc 0 ac 1 180
.ac lin 5000 10meg 50000meg
.end
""")
    channel.run_ngspice(deck, folder, raw=folder / "ac.raw")
    plot = channel.read_raw(folder / "ac.raw")[0]
    return plot["frequency"].real, plot["v(d)"]


@pytest.fixture(scope="module")
def pulse(folder):
    rise, fall = PULSE_START, PULSE_START + UI
    corners = [(0, 0), (rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    legs = {sign: " ".join(f"{t * 1e12:.4f}p {value * sign * 0.25 + 0.0:g}" for t, value in corners)
            for sign in (1, -1)}
    deck = folder / "tran.sp"
    deck.write_text("channel3 one-UI pulse\n" + TERMINATED + f"""\
vsp s_p 0 pwl({legs[1]})
vsn s_n 0 pwl({legs[-1]})
.tran 0.25p 2.5n 0 0.5p
.end
""")
    channel.run_ngspice(deck, folder, raw=folder / "tran.raw")
    plot = channel.read_raw(folder / "tran.raw")[0]
    assert plot["time"][-1] == pytest.approx(2.5e-9)
    return plot["time"], plot["v(d)"]


@needs_ngspice
def test_ngspice_matches_analytic_response(sdd21):
    freq, measured = sdd21
    band = freq <= 12e9
    expected = channel.sdd21(freq[band])
    error_db = 20 * np.log10(np.abs(measured[band]) / np.abs(expected))
    assert np.max(np.abs(error_db)) < 0.05


@needs_ngspice
def test_transient_pulse_matches_fft(sdd21, pulse):
    freq, response = sdd21
    fft_time, fft_values = channel.pulse_response(freq, response / 2, UI, EDGE, amplitude=0.5)
    tran_time, tran_values = pulse
    grid = np.arange(0, 2.4e-9, 0.5e-12)
    from_fft = np.interp(grid - PULSE_START, fft_time, fft_values)
    from_tran = np.interp(grid, tran_time, tran_values)

    fft_peak, fft_cursors = channel.cursors(grid, from_fft, UI)
    tran_peak, tran_cursors = channel.cursors(grid, from_tran, UI)
    assert tran_peak == pytest.approx(fft_peak, abs=2e-12)
    assert tran_cursors[1] == pytest.approx(fft_cursors[1], rel=0.03)
    assert np.max(np.abs(tran_cursors - fft_cursors)) < 3e-3
    assert 0.5e-9 < tran_peak - PULSE_START < 1e-9


@needs_ngspice
def test_loss_and_crosstalk_at_6ghz(folder):
    (folder / "build").mkdir(exist_ok=True)
    shutil.copy(folder / "channel3.sp", folder / "build" / "channel3.sp")
    output = channel.run_ngspice(ROOT / "bench" / "channel.sp", folder)
    figures = channel.measures(output)
    assert figures["loss_6g_db"] == pytest.approx(15.0, abs=0.5)
    for aggressor in ("a1", "a2"):
        assert figures[f"fext_{aggressor}_6g_db"] == pytest.approx(45.0, abs=2.0)
        assert figures[f"fext_below_through_{aggressor}_db"] == pytest.approx(30.0, abs=2.0)


def test_netlist_ports_and_size():
    text = channel.netlist()
    header = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert header == [".subckt channel3 " + " ".join(channel.PORTS)]
    assert text.count("\nt") == 6 and "rel=10" in text
    assert len([line for line in text.splitlines() if line.startswith("cc")]) == 6


def test_pulse_response_known_answers():
    freq = np.arange(1, 20001) * 10e6
    for gain, delay in ((1.0, 0.0), (0.5, 0.0), (-1.0, 0.0), (1.0, 300e-12)):
        response = gain * np.exp(-2j * np.pi * freq * delay)
        time, values = channel.pulse_response(freq, response, UI, EDGE, amplitude=0.5)
        middle = delay + EDGE + (UI - EDGE) / 2
        assert np.interp(middle, time, values) == pytest.approx(0.5 * gain, abs=0.01)
        assert np.interp(delay + EDGE / 2, time, values) == pytest.approx(0.25 * gain, abs=0.01)
        assert np.interp(delay + UI + 2 * EDGE, time, values) == pytest.approx(0.0, abs=0.01)


def test_pulse_response_rejects_bad_grids():
    freq = np.arange(1, 101) * 10e6
    with pytest.raises(ValueError):
        channel.pulse_response(freq[::-1], np.ones(100), UI, EDGE)
    with pytest.raises(ValueError):
        channel.pulse_response(np.r_[freq[:50], freq[51:] + 1e6], np.ones(99), UI, EDGE)
    with pytest.raises(ValueError):
        channel.pulse_response(freq, np.ones(99), UI, EDGE)
    with pytest.raises(ValueError):
        channel.pulse_response(freq + 3e6, np.ones(100), UI, EDGE)
    with pytest.raises(ValueError):
        channel.pulse_response(freq, np.full(100, np.nan), UI, EDGE)


def test_cursors_pick_the_peak_and_keep_order():
    time = np.arange(0, 1e-9, 1e-12)
    peak = 400e-12
    levels = {-1: 0.02, 0: 0.30, 1: 0.12, 2: -0.04, 3: 0.01}
    values = np.zeros_like(time)
    for index, level in levels.items():
        values += level * np.exp(-((time - peak - index * UI) / 15e-12) ** 2)
    found_peak, found = channel.cursors(time, values, UI)
    assert found_peak == pytest.approx(peak, abs=1e-12)
    assert found == pytest.approx([levels[k] for k in range(-1, 4)], abs=2e-3)
    with pytest.raises(ValueError):
        channel.cursors(time, values, UI, after=10)
    with pytest.raises(ValueError):
        channel.cursors(time[::-1], values, UI)


def test_raw_reader_rejects_truncated_file(tmp_path):
    header = ("Title: t\nDate: d\nPlotname: AC Analysis\nFlags: complex\n"
              "No. Variables: 2\nNo. Points: 3\nVariables:\n"
              "\t0\tfrequency\tfrequency\n\t1\tv(d)\tvoltage\nBinary:\n")
    values = np.arange(12, dtype="<f8")
    good = tmp_path / "good.raw"
    good.write_bytes(header.encode() + values.tobytes())
    plot = channel.read_raw(good)[0]
    assert plot["v(d)"].tolist() == [2 + 3j, 6 + 7j, 10 + 11j]
    bad = tmp_path / "bad.raw"
    bad.write_bytes(header.encode() + values[:-1].tobytes())
    with pytest.raises(ValueError):
        channel.read_raw(bad)


def test_measures_reads_numbers_only():
    output = ("loss_6g_db          =  1.49999e+01\n"
              "fext_a1_6g_db       =  4.49997e+01\n"
              "fext_below_through_a1_db=  2.99998e+01\n"
              "sdd21_a2_6g_db      =   failed\n")
    figures = channel.measures(output)
    assert figures == {"loss_6g_db": 14.9999, "fext_a1_6g_db": 44.9997,
                       "fext_below_through_a1_db": 29.9998}
