import numpy as np
import pytest

from ibamix3 import wakeup
from ibamix3.spectrum import MeasurementError

PERIOD = 125e-12
RELEASE = 15.55e-9
START, STOP = 100e-9, 116e-9


def waveforms(settle_times, ready_at, ripple=0.0, stop=116e-9, final=6e-3):
    rng = np.random.default_rng(3)
    time = np.cumsum(np.concatenate(([0.0], rng.uniform(1e-12, 3e-12, int(stop / 2e-12) + 10))))
    time = time[time <= stop]
    signals = {
        "ready": np.where(time > ready_at, 1.2, 0.0),
        "pd": np.where(time > RELEASE, 0.0, 1.2),
    }
    for index, settled in enumerate(settle_times):
        # a linear ramp that reaches 98 % at the settling time and then stays flat
        ramp = np.clip((time - RELEASE) / ((settled - RELEASE) / 0.98), 0.0, 1.0)
        signals[f"current{index}"] = final * ramp * (1 + ripple * np.sin(2 * np.pi * time / PERIOD))
    return time, signals


def test_ready_last():
    figures = wakeup.wake(*waveforms([50e-9, 70e-9], ready_at=90e-9), PERIOD, START, STOP)
    assert figures["t_wake_ns"] == pytest.approx((90e-9 - RELEASE) * 1e9, abs=0.05)
    assert figures["t_settle_ns"] == pytest.approx((70e-9 - RELEASE) * 1e9, abs=0.2)
    assert figures["ready_early"] == 0


@pytest.mark.parametrize("settle_times", [[95e-9, 60e-9], [60e-9, 95e-9]])
def test_slowest_current_in_either_order(settle_times):
    figures = wakeup.wake(*waveforms(settle_times, ready_at=90e-9), PERIOD, START, STOP)
    assert figures["t_wake_ns"] == pytest.approx((95e-9 - RELEASE) * 1e9, abs=0.2)
    assert figures["ready_early"] == 1


def test_lo_ripple_is_averaged_out():
    figures = wakeup.wake(*waveforms([50e-9], ready_at=90e-9, ripple=0.3), PERIOD, START, STOP)
    assert figures["t_settle_ns"] == pytest.approx((50e-9 - RELEASE) * 1e9, abs=0.3)


def test_late_step_counts_against_wake_up():
    time, signals = waveforms([50e-9], ready_at=90e-9)
    signals["current0"] = signals["current0"] * np.where(time > 108e-9, 1.1, 1.0)
    figures = wakeup.wake(time, signals, PERIOD, START, STOP)
    assert figures["t_wake_ns"] > (108e-9 - RELEASE) * 1e9
    assert figures["ready_early"] == 1


def test_ready_never_rises():
    with pytest.raises(MeasurementError, match="READY"):
        wakeup.wake(*waveforms([50e-9], ready_at=200e-9), PERIOD, START, STOP)


def test_current_left_off():
    with pytest.raises(MeasurementError, match="not on"):
        wakeup.wake(*waveforms([50e-9], ready_at=90e-9, final=0.0), PERIOD, START, STOP)


def test_truncated_run():
    with pytest.raises(MeasurementError, match="final window"):
        wakeup.wake(*waveforms([50e-9], ready_at=90e-9, stop=99e-9), PERIOD, START, STOP)


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wakeup.main(["--start", "100e-9", "--stop", "116e-9"]) == 1
    assert "no waveform file" in capsys.readouterr().err
