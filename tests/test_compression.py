import math

import pytest

from ibamix3 import compression
from ibamix3.spectrum import MeasurementError
from test_spectrum import FBB, FLO, START, STOP, write_window


def sweep_folder(tmp_path, gains_db, levels):
    paths = []
    for level, gain in zip(levels, gains_db):
        folder = tmp_path / f"typical_flo_8000000000.0_vbbpk_{level:g}"
        folder.mkdir()
        wanted = level * 10 ** (gain / 20)
        # the upper sideband a little stronger, so the lower one is read
        paths.append(write_window(folder / "window.txt", usb=1.1 * wanted, lsb=wanted,
                                  spur_low=1e-4, spur_high=1e-4, bb=level))
    return paths


def test_one_db_point_between_levels(tmp_path):
    levels = [0.1, 0.4, 0.8]
    paths = sweep_folder(tmp_path, [6.0, 5.5, 4.5], levels)
    points = compression.sweep(list(reversed(paths)), START, STOP, FBB)
    assert [point["vbbpk_v"] for point in points] == levels
    assert points[0]["cg_db"] == pytest.approx(6.0, abs=0.05)
    power, level = compression.compression(points)
    # 1 dB down at 5.0 dB, halfway from 0.4 V to 0.8 V
    assert level == pytest.approx(0.6, abs=0.01)
    low = compression.sideband_power_dbm(0.4 * 10 ** (5.5 / 20), 3 * FLO - FBB)
    high = compression.sideband_power_dbm(0.8 * 10 ** (4.5 / 20), 3 * FLO - FBB)
    assert power == pytest.approx((low + high) / 2, abs=0.05)


def test_power_in_the_next_stage_resistors():
    # 1 V differential across 25 ohm and 50 fF a side at 24 GHz
    reactance = 1 / (2 * math.pi * 24e9 * 50e-15)
    expected = 10 * math.log10(25 / (4 * (25 ** 2 + reactance ** 2)) / 1e-3)
    assert compression.sideband_power_dbm(1.0, 24e9) == pytest.approx(expected)


def test_sweep_that_never_compresses_fails(tmp_path):
    points = compression.sweep(sweep_folder(tmp_path, [6.0, 5.8, 5.6], [0.1, 0.2, 0.4]), START, STOP, FBB)
    with pytest.raises(MeasurementError, match="falls only"):
        compression.compression(points)


def test_too_few_levels_or_unnamed_folder_fails(tmp_path):
    paths = sweep_folder(tmp_path, [6.0, 4.0], [0.1, 0.8])
    with pytest.raises(MeasurementError, match="three levels"):
        compression.compression(compression.sweep(paths, START, STOP, FBB))
    stray = tmp_path / "window.txt"
    stray.write_text(paths[0].read_text())
    assert compression.main([str(stray), "--start", str(START), "--stop", str(STOP)]) == 1


def test_sweep_with_a_level_missing_fails(tmp_path):
    paths = sweep_folder(tmp_path, [6.0, 5.5, 4.5], [0.1, 0.4, 0.8])
    arguments = [str(path) for path in paths] + ["--start", str(START), "--stop", str(STOP)]
    assert compression.main(arguments + ["--expect", "4"]) == 1
    assert compression.main(arguments + ["--expect", "3"]) == 0
