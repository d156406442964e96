import json
import math
import pathlib

import numpy as np
import pytest

from ibamix3 import model

CASES = pathlib.Path(__file__).parent / "cases"
PARAMETERS = CASES / "model_typical.json"
# LO at the three buffer inputs, ph120 lagging ph0
IDEAL = 0.5 * np.exp(-2j * np.pi * np.arange(3) / 3)


@pytest.fixture(scope="module")
def parameters():
    return model.load(PARAMETERS)


@pytest.fixture(scope="module")
def identical():
    """The case with its three buffers and sub-mixers made alike."""
    parameters = model.load(PARAMETERS)
    for key in ("delay_s", "crossing_s", "input_y_differential"):
        table = parameters["buffer"][key]
        table[:] = table.mean(axis=1, keepdims=True)
    parameters["buffer"]["commutation"][:] = parameters["buffer"]["commutation"].mean(axis=0)
    for key, table in parameters["submix"].items():
        table[:] = table.mean()
    return parameters


def test_ideal_phases_cancel_the_fundamental(identical):
    third = model.harmonic_current(np.full(3, 0.01), np.ones(3), np.angle(IDEAL), 3)
    assert abs(model.harmonic_current(np.full(3, 0.01), np.ones(3), np.angle(IDEAL), 1)) < 1e-12 * abs(third)
    assert model.evaluate(identical, phasors=IDEAL)["supp_dbc"] > 200


def test_rotation_of_one_amplitude_error():
    # 3 % more LO on ph240 leaves an opposite sequence of 0.03 / 3.03
    rotation = model.rotation(IDEAL * np.array([1, 1, 1.03]))
    assert rotation["beta_db"] == pytest.approx(20 * math.log10(0.03 / 3.03), abs=1e-9)
    assert rotation["phase_err_deg"] == pytest.approx(0, abs=1e-9)


def test_buffer_delay_error_gives_closed_form_residue(identical):
    # Buffer 0 late by 1 ps and buffer 1 by 0.4 ps. A wrong sign on the delays or
    # on the phase order moves the answer by 0.12 dB, a wrong harmonic weight by 6 dB.
    parameters = identical
    late = np.array([1e-12, 0.4e-12, 0.0])
    result = model.evaluate(parameters, phasors=IDEAL, delay_offsets=late)
    omega = 2 * np.pi * parameters["f_lo_hz"]
    angles = -2 * np.pi * np.arange(3) / 3 - omega * late
    fundamental = abs(np.sum(np.exp(1j * angles)))
    third = abs(np.sum(np.exp(3j * angles)))

    f_lo, f_bb = parameters["f_lo_hz"], parameters["f_bb_hz"]
    wanted = min(abs(model.output_impedance(parameters, 3 * f_lo + sign * f_bb)[0]) for sign in (-1, 1))
    unwanted = max(abs(model.output_impedance(parameters, f_lo + sign * f_bb)[0]) for sign in (-1, 1))
    ratio = (third * result["eta3"] / 3) / (fundamental * result["eta1"])
    assert result["supp_dbc"] == pytest.approx(20 * math.log10(ratio * wanted / unwanted), abs=1e-6)


def test_twice_the_gm_gives_6_dB(parameters):
    once = model.evaluate(parameters)
    twice = model.evaluate(parameters, gm_scales=[2, 2, 2])
    assert twice["cg_db"] - once["cg_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert twice["supp_dbc"] == pytest.approx(once["supp_dbc"], abs=1e-9)


def test_degenerated_gm_follows_its_resistance(parameters):
    submix = parameters["submix"]
    gm, rs = submix["gm_s"][0, 0], submix["degeneration_ohm"][0, 0]
    assert model.submixer_gm(parameters)[0] == pytest.approx(gm / (1 + gm * rs), rel=0.15)


def test_edge_efficiency_closed_form():
    x = np.pi * 2 * np.pi * 3 * 8e9 * 0.025 * 4e-12 / 0.2
    assert model.edge_efficiency(3, 8e9, 4e-12, 0.1, 0.025) == pytest.approx(x / np.sinh(x), rel=1e-12)


def test_efficiency_above_one_is_kept(parameters):
    # the quads of this case commutate 3 to 4 % better than a hard switch
    _, crossings = model.buffer_timing(parameters, np.abs(IDEAL))
    assert np.all(model.efficiencies(parameters, 3, parameters["f_lo_hz"], crossings) > 1.02)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="no parameter file"):
        model.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ParameterError, match="not valid JSON"):
        model.load(CASES / "model_garbled.json")


def test_missing_key_fails():
    data = json.loads(PARAMETERS.read_text())
    del data["submix"]["gm_s"]
    with pytest.raises(model.ParameterError, match="submix.gm_s"):
        model.parse(data)


def test_non_finite_value_fails():
    data = json.loads(PARAMETERS.read_text())
    data["filter"]["resistor_y"][3][1][0] = float("nan")
    with pytest.raises(model.ParameterError, match="not finite"):
        model.parse(data)


def test_edge_efficiency_against_a_switched_sine():
    # quad steered by tanh(v / 2 Vt), LO slope set by a 4 ps crossing of +-0.1 V
    frequency, crossing, window, thermal = 8e9, 4e-12, 0.1, 0.025
    amplitude = 2 * window / crossing / (2 * np.pi * frequency)
    phase = 2 * np.pi * np.arange(1 << 16) / (1 << 16)
    switching = np.tanh(amplitude * np.sin(phase) / (2 * thermal))
    for harmonic in (1, 3):
        measured = 2 * abs(np.mean(switching * np.exp(-1j * harmonic * phase)))
        expected = 4 / (harmonic * np.pi) * model.edge_efficiency(harmonic, frequency, crossing, window, thermal)
        assert measured == pytest.approx(expected, rel=2e-3)
