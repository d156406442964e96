import math
import pathlib

import numpy as np
import pytest

from ibamix3 import spectrum

CASES = pathlib.Path(__file__).parent / "cases"
FLO = 8.0e9
FBB = 125e6
START, STOP = 6e-9, 22e-9


def write_window(path, usb, lsb, spur_low, spur_high, bb=0.1, flo=FLO, stop=22.5e-9, power=0.1, extra=()):
    # uneven steps of 0.5 to 1.5 ps, as a variable-step transient gives
    rng = np.random.default_rng(7)
    time = np.cumsum(np.concatenate(([0.0], rng.uniform(0.5e-12, 1.5e-12, int(stop / 1e-12) + 10))))
    time = time[time <= stop]
    vout = (usb * np.cos(2 * np.pi * (3 * flo + FBB) * time + 0.3)
            + lsb * np.cos(2 * np.pi * (3 * flo - FBB) * time - 1.1)
            + spur_low * np.cos(2 * np.pi * (flo - FBB) * time + 2.0)
            + spur_high * np.cos(2 * np.pi * (flo + FBB) * time))
    for frequency, amplitude in extra:
        vout = vout + amplitude * np.cos(2 * np.pi * frequency * time + 0.7)
    vbb = bb * np.sin(2 * np.pi * FBB * time)
    columns = [vout, vbb, np.full_like(time, power), np.full_like(time, flo)]
    with open(path, "w") as handle:
        for index, value in enumerate(time):
            handle.write(" ".join(f"{value:.9e} {column[index]:.9e}" for column in columns) + "\n")
    return path


def run(path):
    return spectrum.measure(*spectrum.read_wrdata(path), START, STOP, FBB)


def test_wanted_above_spurs(tmp_path):
    figures = run(write_window(tmp_path / "w.txt", usb=0.2, lsb=0.15, spur_low=0.002, spur_high=0.003))
    assert figures["cg_db"] == pytest.approx(20 * math.log10(0.15 / 0.1), abs=0.1)
    assert figures["supp_dbc"] == pytest.approx(20 * math.log10(0.15 / 0.003), abs=0.1)
    assert figures["power_mw"] == pytest.approx(100, rel=1e-6)


def test_wanted_below_spurs(tmp_path):
    figures = run(write_window(tmp_path / "w.txt", usb=0.01, lsb=0.02, spur_low=0.05, spur_high=0.03))
    assert figures["cg_db"] == pytest.approx(-20.0, abs=0.1)
    assert figures["supp_dbc"] == pytest.approx(20 * math.log10(0.01 / 0.05), abs=0.1)


def test_sidebands_not_swapped(tmp_path):
    figures = run(write_window(tmp_path / "w.txt", usb=0.4, lsb=0.1, spur_low=0.001, spur_high=0.001))
    assert figures["usb_dbv"] == pytest.approx(20 * math.log10(0.4), abs=0.1)
    assert figures["lsb_dbv"] == pytest.approx(20 * math.log10(0.1), abs=0.1)


def test_baseband_factor_of_two(tmp_path):
    once = run(write_window(tmp_path / "a.txt", usb=0.1, lsb=0.1, spur_low=0.001, spur_high=0.001))
    twice = run(write_window(tmp_path / "b.txt", usb=0.1, lsb=0.1, spur_low=0.001, spur_high=0.001, bb=0.2))
    assert once["cg_db"] - twice["cg_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("sign", [-1, 1])
def test_spur_table(tmp_path, sign):
    # each spur pair unequal, the stronger side alternating with the case
    extra = [(2 * FLO + sign * FBB, 0.004), (2 * FLO - sign * FBB, 0.001),
             (4 * FLO - sign * FBB, 0.0005), (4 * FLO + sign * FBB, 0.0001),
             (5 * FLO + sign * FBB, 0.02), (5 * FLO - sign * FBB, 0.01),
             (3 * FLO, 0.0002)]
    figures = run(write_window(tmp_path / "w.txt", usb=0.2, lsb=0.1, spur_low=0.001, spur_high=0.001, extra=extra))
    assert figures["spur2_dbc"] == pytest.approx(20 * math.log10(0.1 / 0.004), abs=0.1)
    assert figures["spur4_dbc"] == pytest.approx(20 * math.log10(0.1 / 0.0005), abs=0.1)
    assert figures["spur5_dbc"] == pytest.approx(20 * math.log10(0.1 / 0.02), abs=0.1)
    assert figures["feed3_dbc"] == pytest.approx(20 * math.log10(0.1 / 0.0002), abs=0.1)
    assert figures["supp_dbc"] == pytest.approx(20 * math.log10(0.1 / 0.001), abs=0.1)


def test_truncated_waveform_refused(tmp_path, capsys, monkeypatch):
    write_window(tmp_path / "window.txt", usb=0.1, lsb=0.1, spur_low=0.001, spur_high=0.001, stop=15e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["--start", "6e-9", "--stop", "22e-9"]) == 1
    assert "window is" in capsys.readouterr().err


def test_incoherent_lo_refused(tmp_path):
    with pytest.raises(spectrum.MeasurementError, match="not coherent"):
        run(write_window(tmp_path / "w.txt", usb=0.1, lsb=0.1, spur_low=0.001, spur_high=0.001, flo=8.03e9))


@pytest.mark.parametrize("name, message", [
    ("window_empty.txt", "fewer than two samples"),
    ("window_garbled.txt", "unreadable line"),
    ("window_missing.txt", "no waveform file"),
])
def test_bad_files_refused(name, message, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert spectrum.main(["--file", name, "--start", "6e-9", "--stop", "22e-9"]) == 1
    assert message in capsys.readouterr().err


def test_repeated_time_points_kept_once(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("1e-9 0.1 1e-9 0.2\n2e-9 0.3 2e-9 0.4\n2e-9 0.5 2e-9 0.6\n3e-9 0.7 3e-9 0.8\n")
    time, signals = spectrum.read_wrdata(path, columns=("a", "b"))
    assert list(time) == [1e-9, 2e-9, 3e-9]
    assert list(signals["a"]) == [0.1, 0.5, 0.7]


def test_time_going_backwards_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("1e-9 0.1\n3e-9 0.3\n2e-9 0.2\n")
    with pytest.raises(spectrum.MeasurementError, match="backwards"):
        spectrum.read_wrdata(path, columns=("a",))
