"""Behavioural model of ibamix3 from block simulations at one corner.

The filter is solved as a linear network with the balun, the extracted wiring and
the buffer inputs. Each buffer turns its LO phase into a switching instant and its
crossing time into commutation efficiencies. The three sub-mixers' products add as
phasors and drive the core's measured output admittance, the tank and the next stage.
"""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ALPHA = np.exp(2j * np.pi / 3)

# filter nodes; ground stands for VDD and VSS, which are both AC ground
NODES = ["source", "lop", "lon", "a0", "a1", "a2", "a3", "a4", "a5",
         "ph0p", "ph120n", "ph240p", "ph0n", "ph120p", "ph240n"]
INDEX = {name: number for number, name in enumerate(NODES)}
STAGE1_INPUTS = ["lop", "lop", "ground", "lon", "lon", "ground"]
STAGE1_OUTPUTS = ["a0", "a1", "a2", "a3", "a4", "a5"]
STAGE2_OUTPUTS = ["ph0p", "ph120n", "ph240p", "ph0n", "ph120p", "ph240n"]
BUFFER_INPUTS = [("ph0p", "ph0n"), ("ph120p", "ph120n"), ("ph240p", "ph240n")]

# harmonics that fold onto the output in the noise estimate
NOISE_HARMONICS = range(-15, 16, 2)


class ParameterError(Exception):
    pass


# key: shape, where None is any length of at least 2 and a trailing 2 is a complex pair
SCHEMA = {
    "corner": str,
    "temperature_c": (),
    "f_lo_hz": (),
    "f_bb_hz": (),
    "application.source_ohm": (),
    "application.source_peak_v": (),
    "application.balun_primary_h": (),
    "application.balun_secondary_h": (),
    "application.balun_coupling": (),
    "application.tank_h": (),
    "application.tank_q": (),
    "application.tank_q_hz": (),
    "application.next_ohm": (),
    "application.next_f": (),
    "filter.frequency_hz": (None,),
    "filter.resistor_y": ("filter", 4, 2),
    "filter.stage1_capacitor_y": ("filter", 2),
    "filter.stage2_capacitor_y": ("filter", 2),
    "filter.dc_resistor_y": ("filter", 2),
    "filter.wiring": list,
    "buffer.amplitude_v": (2,),
    "buffer.input_y_differential": (2, 3, 2),
    "buffer.input_y_common": (3, 2),
    "buffer.delay_s": (2, 3),
    "buffer.crossing_s": (2, 3),
    "buffer.window_v": (),
    "buffer.commutation": (3, 2),
    "submix.gm_s": (3, 2),
    "submix.gmb_s": (3, 2),
    "submix.gds_s": (3, 2),
    "submix.ids_a": (3, 2),
    "submix.degeneration_ohm": (3, 2),
    "output.frequency_hz": (None,),
    "output.y": ("output", 4, 2),
    "compression.input_v": (None,),
    "compression.current_a": ("compression",),
    "noise.frequency_hz": (None,),
    "noise.steered_a2_hz": ("noise",),
    "noise.balanced_a2_hz": ("noise",),
    "noise.rppd_ratio": (),
}
COMPLEX = {"filter.resistor_y", "filter.stage1_capacitor_y", "filter.stage2_capacitor_y",
           "filter.dc_resistor_y", "buffer.input_y_differential", "buffer.input_y_common", "output.y"}
# grids that set the length of the arrays sampled on them
GRIDS = {"filter": "filter.frequency_hz", "output": "output.frequency_hz",
         "compression": "compression.input_v", "noise": "noise.frequency_hz"}


def _lookup(data, key):
    value = data
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise ParameterError(f"missing key {key}")
        value = value[part]
    return value


def _store(data, key, value):
    parts = key.split(".")
    for part in parts[:-1]:
        data = data.setdefault(part, {})
    data[parts[-1]] = value


def parse(data, source="parameters"):
    """Checked parameters from the decoded JSON: arrays as numpy, complex pairs as complex."""
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: not a JSON object")
    checked = {}
    for key, shape in SCHEMA.items():
        value = _lookup(data, key)
        if shape is str:
            if not isinstance(value, str) or not value:
                raise ParameterError(f"{source}: {key} is not a name")
            _store(checked, key, value)
            continue
        if shape is list:
            continue
        try:
            array = np.array(value, dtype=float)
        except (TypeError, ValueError):
            raise ParameterError(f"{source}: {key} is not numeric") from None
        expected = [len(_lookup(data, GRIDS[size])) if isinstance(size, str) else size for size in shape]
        if len(expected) != array.ndim or any(size is not None and size != length for size, length in zip(expected, array.shape)):
            raise ParameterError(f"{source}: {key} has shape {array.shape}, expected {tuple(expected)}")
        if any(size is None and length < 2 for size, length in zip(expected, array.shape)):
            raise ParameterError(f"{source}: {key} holds fewer than two points")
        if not np.all(np.isfinite(array)):
            raise ParameterError(f"{source}: {key} holds a value that is not finite")
        if key in COMPLEX:
            array = array[..., 0] + 1j * array[..., 1]
        _store(checked, key, array if array.ndim else float(array))

    wiring = []
    for number, item in enumerate(_lookup(data, "filter.wiring")):
        try:
            a, b, farad = item["a"], item["b"], float(item["farad"])
        except (TypeError, KeyError, ValueError):
            raise ParameterError(f"{source}: filter.wiring[{number}] is not a capacitor") from None
        if a not in (*NODES, "ground") or b not in (*NODES, "ground") or not math.isfinite(farad) or farad < 0:
            raise ParameterError(f"{source}: filter.wiring[{number}] names an unknown node or a bad value")
        wiring.append((a, b, farad))
    checked["filter"]["wiring"] = wiring

    for grid in GRIDS.values():
        if np.any(np.diff(_lookup(checked, grid)) <= 0):
            raise ParameterError(f"{source}: {grid} does not increase")
    if checked["buffer"]["amplitude_v"][0] == checked["buffer"]["amplitude_v"][1]:
        raise ParameterError(f"{source}: buffer.amplitude_v holds one amplitude twice")
    return checked


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from None
    return parse(data, str(path))


def interpolate(grid, values, frequency, what):
    """Linear interpolation of a sampled response, refused outside its grid."""
    if frequency < grid[0] * (1 - 1e-9) or frequency > grid[-1] * (1 + 1e-9):
        raise ParameterError(f"{what} is measured from {grid[0]:g} to {grid[-1]:g} Hz, not at {frequency:g} Hz")
    values = np.asarray(values)
    flat = values.reshape(len(grid), -1)
    columns = [np.interp(frequency, grid, flat[:, index].real) + 1j * np.interp(frequency, grid, flat[:, index].imag)
               for index in range(flat.shape[1])]
    return np.array(columns).reshape(values.shape[1:])


def thermal_voltage(parameters):
    return BOLTZMANN * (parameters["temperature_c"] + 273.15) / CHARGE


# LO path

def _stamp_two_port(matrix, first, second, y):
    """y = [y11, y12, y21, y22] between two nodes, either of which may be ground."""
    ports = [INDEX.get(first), INDEX.get(second)]
    for row in range(2):
        for column in range(2):
            if ports[row] is not None and ports[column] is not None:
                matrix[ports[row], ports[column]] += y[2 * row + column]


def _stamp(matrix, first, second, admittance):
    _stamp_two_port(matrix, first, second, [admittance, -admittance, -admittance, admittance])


def along_amplitude(parameters, amplitude, values):
    """A buffer quantity measured at the deck's two LO amplitudes, taken linearly to another."""
    low, high = parameters["buffer"]["amplitude_v"]
    margin = 0.25 * abs(high - low)
    if not min(low, high) - margin <= amplitude <= max(low, high) + margin:
        raise ParameterError(f"a buffer input of {amplitude * 1e3:.0f} mV is outside the measured "
                             f"{low * 1e3:.0f} to {high * 1e3:.0f} mV")
    return values[0] + (values[1] - values[0]) * (amplitude - low) / (high - low)


def buffer_input(parameters, buffer, amplitude, frequency):
    """Differential and common-mode input admittance of one buffer. The large-signal
    differential admittance is taken as G + jwC and follows the amplitude."""
    table = parameters["buffer"]
    measured = along_amplitude(parameters, amplitude, table["input_y_differential"][:, buffer])
    scale = frequency / parameters["f_lo_hz"]
    differential = measured.real + 1j * measured.imag * scale
    common = table["input_y_common"][buffer]
    common = common.real + 1j * common.imag * scale
    return differential, common


def filter_network(parameters, frequency, amplitudes, extra_route=0.0, elements=None):
    """Node voltages of the LO path at one frequency, for given buffer amplitudes.
    elements may hold per-device scale factors (mismatch): resistor[2][6] on the
    series conductance, capacitor[2][6][2] on each half."""
    filter_data, application = parameters["filter"], parameters["application"]
    omega = 2 * np.pi * frequency
    grid = filter_data["frequency_hz"]
    resistor = interpolate(grid, filter_data["resistor_y"], frequency, "the filter resistor")
    capacitors = [interpolate(grid, filter_data[f"stage{stage}_capacitor_y"], frequency, f"the stage {stage} capacitor")
                  for stage in (1, 2)]
    dc_resistor = interpolate(grid, filter_data["dc_resistor_y"], frequency, "the LO common-mode resistor")

    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    current = np.zeros(len(NODES), dtype=complex)

    # source and balun
    conductance = 1 / application["source_ohm"]
    matrix[INDEX["source"], INDEX["source"]] += conductance
    current[INDEX["source"]] = application["source_peak_v"] * conductance
    primary, secondary = application["balun_primary_h"], application["balun_secondary_h"]
    mutual = application["balun_coupling"] * math.sqrt(primary * secondary)
    branch = np.linalg.inv(1j * omega * np.array([[primary, mutual], [mutual, secondary]]))
    incidence = np.zeros((len(NODES), 2))
    incidence[INDEX["source"], 0] = 1
    incidence[INDEX["lop"], 1] = 1
    incidence[INDEX["lon"], 1] = -1
    matrix += incidence @ branch @ incidence.T

    # LO common mode from VDD
    matrix[INDEX["lop"], INDEX["lop"]] += dc_resistor
    matrix[INDEX["lon"], INDEX["lon"]] += dc_resistor

    # Node n of each stage takes R from input n and half its capacitance from
    # each of inputs n-1 and n-2. A mismatch scale acts on the resistor's series
    # conductance and on the capacitor's reactance, not on their parasitics.
    y11, y12, y21, y22 = resistor
    for stage, (inputs, outputs) in enumerate([(STAGE1_INPUTS, STAGE1_OUTPUTS), (STAGE1_OUTPUTS, STAGE2_OUTPUTS)]):
        impedance = 1 / capacitors[stage]
        for node in range(6):
            series = -y12 * (1.0 if elements is None else elements["resistor"][stage][node])
            _stamp_two_port(matrix, inputs[node], outputs[node],
                            [y11 + y12 + series, -series, -series, y22 + y21 + series])
            for half, offset in enumerate((1, 2)):
                scale = 1.0 if elements is None else elements["capacitor"][stage][node][half]
                admittance = 1 / (impedance.real + 1j * impedance.imag / scale)
                _stamp(matrix, inputs[(node - offset) % 6], outputs[node], admittance)

    # extracted wiring and the extra route at the buffer sites
    for first, second, farad in filter_data["wiring"]:
        _stamp(matrix, first, second, 1j * omega * farad)
    for name in STAGE2_OUTPUTS:
        matrix[INDEX[name], INDEX[name]] += 1j * omega * extra_route

    # buffer inputs
    for buffer, (positive, negative) in enumerate(BUFFER_INPUTS):
        differential, common = buffer_input(parameters, buffer, amplitudes[buffer], frequency)
        same, cross = (differential + common) / 2, (common - differential) / 2
        _stamp_two_port(matrix, positive, negative, [same, cross, cross, same])

    voltages = np.linalg.solve(matrix, current)
    return {name: voltages[INDEX[name]] for name in NODES}


def lo_phases(parameters, frequency, extra_route=0.0, elements=None):
    """Differential LO phasor at each buffer input, the buffers' input amplitudes
    fed back into their own load until they settle."""
    amplitudes = np.full(3, np.mean(parameters["buffer"]["amplitude_v"]))
    for _ in range(20):
        voltages = filter_network(parameters, frequency, amplitudes, extra_route, elements)
        phasors = np.array([voltages[positive] - voltages[negative] for positive, negative in BUFFER_INPUTS])
        if np.max(np.abs(np.abs(phasors) - amplitudes)) < 1e-6:
            break
        amplitudes = np.abs(phasors)
    else:
        raise ParameterError("the buffer input amplitudes do not settle")
    return phasors


def rotation(phasors):
    """Opposite-sequence residue (beta), worst phase-spacing error and amplitudes; ph120 lags ph0."""
    positive = (phasors[0] + ALPHA * phasors[1] + ALPHA ** 2 * phasors[2]) / 3
    negative = (phasors[0] + ALPHA ** 2 * phasors[1] + ALPHA * phasors[2]) / 3
    spacings = [np.degrees(np.angle(phasors[index] / phasors[(index + 1) % 3])) for index in range(3)]
    return {
        "beta_db": 20 * math.log10(abs(negative) / abs(positive)) if abs(negative) > 0 else -math.inf,
        "phase_err_deg": max(abs(spacing - 120) for spacing in spacings),
        "amplitudes_v": np.abs(phasors),
    }


# buffers and commutation

def buffer_timing(parameters, amplitudes):
    """Crossing delay and crossing time of each buffer at its own input amplitude."""
    table = parameters["buffer"]
    delays = np.array([along_amplitude(parameters, amplitudes[index], table["delay_s"][:, index]) for index in range(3)])
    crossings = np.array([along_amplitude(parameters, amplitudes[index], table["crossing_s"][:, index]) for index in range(3)])
    return delays, crossings


def edge_efficiency(harmonic, frequency, crossing, window, thermal):
    """Harmonic n of a tanh commutation edge against a hard step.

    The quad steers as tanh(v / 2 Vt), and the LO passes the +-window band in the
    crossing time, so each edge is a tanh of slope 2 window / crossing in v. Its
    harmonic n keeps x / sinh(x) of a step's, x = pi n w Vt crossing / (2 window).
    """
    x = np.pi * 2 * np.pi * harmonic * frequency * thermal * crossing / (2 * window)
    return x / np.sinh(x)


def efficiencies(parameters, harmonic, frequency, crossings):
    """Commutation efficiency of each sub-mixer at one LO harmonic.

    The edge term follows each buffer's crossing time. The quad-emitter term is
    what the transistor quads give beyond the edge term in the buffer deck, at its
    larger amplitude: the emitter capacitance's charge at each crossing depends on
    the baseband and sharpens the commutation, so the sum may exceed 1 and is
    never capped.
    """
    table = parameters["buffer"]
    column = {1: 0, 3: 1}[harmonic]
    measured = table["commutation"][:, column] / (4 / (harmonic * np.pi))
    thermal = thermal_voltage(parameters)
    edge_measured = edge_efficiency(harmonic, parameters["f_lo_hz"], table["crossing_s"][1], table["window_v"], thermal)
    return edge_efficiency(harmonic, frequency, crossings, table["window_v"], thermal) + measured - edge_measured


# sub-mixers

def submixer_gm(parameters):
    """Differential Gm of each sub-mixer from its devices' small-signal parameters.

    Each side is a degenerated common-source stage into the quad's emitter
    resistance r_e = Vt / I: Gm = gm / (1 + (gm + gmb + gds) Rs + gds r_e).
    """
    submix = parameters["submix"]
    emitter = thermal_voltage(parameters) / submix["ids_a"]
    sides = submix["gm_s"] / (1 + (submix["gm_s"] + submix["gmb_s"] + submix["gds_s"]) * submix["degeneration_ohm"]
                              + submix["gds_s"] * emitter)
    return np.mean(sides, axis=1)


# output

def application_admittance(parameters, frequency, next_capacitance=None):
    """Tank inductor to VDD and the next stage's input, one side."""
    application = parameters["application"]
    omega = 2 * np.pi * frequency
    loss = 2 * np.pi * application["tank_q_hz"] * application["tank_h"] / application["tank_q"]
    capacitance = application["next_f"] if next_capacitance is None else next_capacitance
    next_stage = application["next_ohm"] + 1 / (1j * omega * capacitance)
    return 1 / (loss + 1j * omega * application["tank_h"]) + 1 / next_stage, next_stage


def output_impedance(parameters, frequency, next_capacitance=None):
    """Differential voltage over differential collector current, Zd / 2, and the next stage's impedance."""
    output = parameters["output"]
    macro = interpolate(output["frequency_hz"], output["y"], frequency, "the core's output admittance").reshape(2, 2)
    load, next_stage = application_admittance(parameters, frequency, next_capacitance)
    impedance = np.linalg.inv(macro + load * np.eye(2))
    return (impedance[0, 0] - impedance[0, 1] - impedance[1, 0] + impedance[1, 1]) / 2, next_stage


# whole model

def harmonic_current(gm, efficiencies, switching, harmonic):
    """Differential output current per volt of baseband in one sideband of LO harmonic n.

    Each sub-mixer multiplies Gm v_bb by a +-1 switching wave whose harmonic n is
    4 / (n pi) times its efficiency, at n times its switching phase, and a
    sideband takes half of each product.
    """
    return np.sum(gm * 2 / (harmonic * np.pi) * efficiencies * np.exp(1j * harmonic * switching))


def evaluate(parameters, f_lo=None, next_capacitance=None, extra_route=0.0, elements=None,
             delay_offsets=None, gm_scales=None, phasors=None):
    """Conversion gain, suppression and LO figures of the model at one LO frequency.

    phasors replaces the filter's LO at the three buffer inputs (ph0, ph120,
    ph240), and the offsets and scales apply mismatch to the buffers' delays and
    the sub-mixers' Gm.
    """
    f_lo = parameters["f_lo_hz"] if f_lo is None else f_lo
    f_bb = parameters["f_bb_hz"]
    if phasors is None:
        phasors = lo_phases(parameters, f_lo, extra_route, elements)
    phasors = np.asarray(phasors, dtype=complex)
    lo = rotation(phasors)

    delays, crossings = buffer_timing(parameters, lo["amplitudes_v"])
    if delay_offsets is not None:
        delays = delays + np.asarray(delay_offsets)
    gm = submixer_gm(parameters)
    if gm_scales is not None:
        gm = gm * np.asarray(gm_scales)

    # A buffer's output crosses zero its delay after its input does.
    switching = np.angle(phasors) - 2 * np.pi * f_lo * delays

    levels, etas = {}, {}
    for harmonic in (1, 3):
        etas[harmonic] = efficiencies(parameters, harmonic, f_lo, crossings)
        current = harmonic_current(gm, etas[harmonic], switching, harmonic)
        levels[harmonic] = np.array([abs(output_impedance(parameters, harmonic * f_lo + sign * f_bb, next_capacitance)[0] * current)
                                     for sign in (-1, 1)])
    wanted, fundamental = levels[3], levels[1]
    weaker = int(np.argmin(wanted))
    return {
        "cg_db": 20 * math.log10(wanted[weaker]),
        "cg_lsb_db": 20 * math.log10(wanted[0]),
        "cg_usb_db": 20 * math.log10(wanted[1]),
        "supp_dbc": 20 * math.log10(wanted[weaker] / max(fundamental)) if max(fundamental) > 0 else math.inf,
        "beta_db": lo["beta_db"],
        "phase_err_deg": lo["phase_err_deg"],
        "amp_mv": 1e3 * min(lo["amplitudes_v"]),
        "eta1": float(np.mean(etas[1])),
        "eta3": float(np.mean(etas[3])),
        "gm_ms": 1e3 * float(np.mean(gm)),
        "weaker_hz": 3 * f_lo + (2 * weaker - 1) * f_bb,
        "crossing_s": crossings,
        "switching_rad": switching,
        "gain": wanted[weaker],
    }


def fundamental_current(parameters, amplitude):
    """Fundamental of the swept differential Gm current for a sine of this peak input."""
    table = parameters["compression"]
    if amplitude > min(-table["input_v"][0], table["input_v"][-1]):
        raise ParameterError(f"a {amplitude:g} V drive leaves the swept transfer curve")
    angle = 2 * np.pi * np.arange(256) / 256
    current = np.interp(amplitude * np.cos(angle), table["input_v"], table["current_a"])
    return 2 * np.mean(current * np.cos(angle))


def compression_point(parameters, figures):
    """Output power at 1 dB compression of the Gm pair, into the next stage's input resistors.

    The power is the real power in the two 25 ohm resistors of the next stage's
    input model at the weaker wanted sideband.
    """
    table = parameters["compression"]
    slope = fundamental_current(parameters, 1e-3) / 1e-3
    limit = min(-table["input_v"][0], table["input_v"][-1]) * 0.999
    amplitudes = np.linspace(1e-3, limit, 2000)
    ratios = np.array([fundamental_current(parameters, amplitude) / (slope * amplitude) for amplitude in amplitudes])
    target = 10 ** (-1 / 20)
    below = np.nonzero(ratios <= target)[0]
    if not len(below):
        raise ParameterError("the swept transfer curve does not compress by 1 dB")
    index = below[0]
    amplitude = np.interp(target, [ratios[index], ratios[index - 1]], [amplitudes[index], amplitudes[index - 1]])
    output = figures["gain"] * amplitude * target
    _, next_stage = application_admittance(parameters, figures["weaker_hz"])
    power = output ** 2 * parameters["application"]["next_ohm"] / (4 * abs(next_stage) ** 2)
    return 10 * math.log10(power / 1e-3), amplitude


def noise_floor(parameters, figures):
    """Output noise at the weaker wanted sideband, estimated from .noise runs with the LO held static.

    The steered run gives the core's differential short-circuit noise current
    with the quads fully switched, the balanced run with the quads at their
    crossing. The switching quad passes the emitter noise at f - n f_LO with
    weight (2 / n pi)^2 for every odd n, for the part of the period outside the
    crossings, and adds the balanced noise for the crossings' share.
    The tank loss and the next stage's resistor add their thermal noise.
    """
    noise = parameters["noise"]
    f_lo, frequency = parameters["f_lo_hz"], figures["weaker_hz"]
    grid = noise["frequency_hz"]

    def density(values, at):
        if at < grid[0] or at > grid[-1]:
            raise ParameterError(f"the noise runs cover {grid[0]:g} to {grid[-1]:g} Hz, not {at:g} Hz")
        return math.exp(np.interp(math.log(at), np.log(grid), np.log(values)))

    weights = np.array([(2 / (harmonic * np.pi)) ** 2 for harmonic in NOISE_HARMONICS])
    folded = sum(weight * density(noise["steered_a2_hz"], abs(frequency - harmonic * f_lo))
                 for weight, harmonic in zip(weights, NOISE_HARMONICS)) / weights.sum()
    crossing_share = 2 * f_lo * float(np.mean(figures["crossing_s"]))
    core = (1 - crossing_share) * folded + crossing_share * density(noise["balanced_a2_hz"], frequency)

    kt = BOLTZMANN * (parameters["temperature_c"] + 273.15)
    load, next_stage = application_admittance(parameters, frequency)
    impedance, _ = output_impedance(parameters, frequency)
    voltage = abs(impedance) ** 2 * (core + 2 * 4 * kt * load.real)
    power = voltage * parameters["application"]["next_ohm"] / (2 * abs(next_stage) ** 2)
    return {"noise_est_nv_rthz": 1e9 * math.sqrt(voltage), "noise_est_dbm_hz": 10 * math.log10(power / 1e-3)}


def figures(parameters):
    """Every figure that the model bench prints."""
    result = evaluate(parameters)
    op1db, _ = compression_point(parameters, result)
    printed = {name: result[name] for name in ("cg_db", "cg_lsb_db", "cg_usb_db", "supp_dbc", "beta_db",
                                                "phase_err_deg", "amp_mv", "eta1", "eta3", "gm_ms")}
    printed["op1db_dbm"] = op1db
    output = parameters["output"]
    macro = interpolate(output["frequency_hz"], output["y"], result["weaker_hz"], "the core's output admittance")
    printed["c_out_ff"] = 1e15 * macro[0].imag / (2 * np.pi * result["weaker_hz"])
    printed.update(noise_floor(parameters, result))
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the model's figures from a parameter file.")
    parser.add_argument("parameters", help="JSON written by ibamix3.model_bench")
    args = parser.parse_args(argv)
    try:
        printed = figures(load(args.parameters))
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
