"""Model bench: block decks at one corner, the model's figures and one transistor mixer run.

The sign-off command starts it in the project's root with the corner in SIGNOFF_*
and the extracted core, the buffer and the bias in $SIGNOFF_NETLIST.
"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from ibamix3 import model, spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
F_LO = 8.0e9
F_BB = 125e6
WINDOW_V = 0.1
RPPD_TOLERANCE = 0.05
# the transistor run's coherent window: one period of f_BB, 64 of f_LO
MIXER_START = 2e-9
MIXER_STOP = 10e-9

# ngspice lines that void a run, after the sign-off command's own list
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|"
                     r"Unable to open input file|not available or has zero length|no such vector|"
                     r"Too (few|many) parameters for subcircuit", re.MULTILINE)


class BenchError(Exception):
    pass


# netlist

def read_subcircuits(path):
    """{name: (ports, [element lines])} of a SPICE file, continuations joined, in lower case."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip().lower())
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            subcircuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    return subcircuits


def flatten(subcircuits, name, prefix="", nets=None):
    """Every primitive and kit device below a subcircuit as (path, model, [nets], {parameters}).

    Nets inside an instance are named with the instance path and a dot, as
    ngspice names them; ports take the net that they are joined to.
    """
    ports, elements = subcircuits[name]
    nets = nets or {port: port for port in ports}

    def net(local):
        if local in ("0", "gnd"):
            return "0"
        return nets.get(local, prefix + local)

    devices = []
    for line in elements:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        kind = words[0][0]
        if kind == "x":
            cell, connections = positional[-1], positional[:-1]
            if cell in subcircuits:
                inner = dict(zip(subcircuits[cell][0], map(net, connections)))
                devices += flatten(subcircuits, cell, f"{prefix}{words[0]}.", inner)
            else:
                devices.append((prefix + words[0], cell, [net(item) for item in connections], parameters))
        elif kind in "crl":
            devices.append((prefix + words[0], kind, [net(item) for item in positional[:2]], {"value": positional[2]}))
    return devices


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1}[match[2]]
    return float(match[1]) * scale


def filter_node(net):
    """The model's name for a net of the filter, or None."""
    if net in model.NODES:
        return net
    match = re.fullmatch(r"xppf[._](a[0-5])", net)
    return match[1] if match else None


def expected_filter():
    """Each filter device as the schematic draws it: (kind and size, its two nets) with ground as vdd."""
    def name(node):
        return "vdd" if node == "ground" else node if node in ("lop", "lon") or node.startswith("ph") else f"xppf_{node}"

    expected = [("rppd 1u 7.5u", ("lop", "vdd")), ("rppd 1u 7.5u", ("lon", "vdd"))]
    stages = [(model.STAGE1_INPUTS, model.STAGE1_OUTPUTS, "5.95u"), (model.STAGE1_OUTPUTS, model.STAGE2_OUTPUTS, "5.02u")]
    for inputs, outputs, side in stages:
        for node in range(6):
            expected.append(("rppd 4u 3.58u", tuple(sorted((name(inputs[node]), name(outputs[node]))))))
            for offset in (1, 2):
                expected.append((f"cap_cmim {side} {side}", tuple(sorted((name(inputs[(node - offset) % 6]), name(outputs[node]))))))
    return sorted(expected)


def analyse_netlist(path):
    """The core's Gm devices, degeneration nets, emitter and filter wiring, from $SIGNOFF_NETLIST."""
    subcircuits = read_subcircuits(path)
    if "core" not in subcircuits:
        raise BenchError(f"{path}: no subcircuit core")
    devices = flatten(subcircuits, "core")
    capacitors = [(nets, spice_number(parameters["value"])) for _, kind, nets, parameters in devices if kind == "c"]
    if not capacitors:
        raise BenchError("the core holds no extracted wiring: the model takes its output capacitance and routes "
                         "from the extraction, so it does not run on the schematic core")

    # filter devices against the schematic's topology
    found = []
    for _, kind, nets, parameters in devices:
        if kind in ("rppd", "cap_cmim"):
            if any(filter_node(net) for net in nets[:2]):
                size = " ".join(f"{spice_number(parameters[key]) * 1e6:g}u" for key in ("w", "l"))
                found.append((f"{kind} {size}", tuple(sorted(nets[:2]))))
    if sorted(found) != expected_filter():
        raise BenchError("the core's filter is not the two-stage six-node filter with the sizes of "
                         "benches/model/elements.sp, which the model assumes")

    # filter wiring, other nets taken as AC ground
    wiring = []
    for (first, second), farad in capacitors:
        a, b = filter_node(first), filter_node(second)
        if a or b:
            wiring.append({"a": a or "ground", "b": b or "ground", "farad": farad})

    # Gm devices: gate on the baseband, one end on a quad's emitters, the other on a degeneration resistor
    bases = {}
    for path_name, kind, nets, _ in devices:
        if kind == "npn13g2":
            match = re.fullmatch(r"lo([0-2])[pn]", nets[1])
            if match:
                bases.setdefault(nets[2], set()).add(int(match[1]))
    resistors = {}
    for path_name, kind, nets, _ in devices:
        if kind == "rppd":
            resistors.setdefault(nets[0], []).append(nets[1])
            resistors.setdefault(nets[1], []).append(nets[0])
    gm = {}
    for path_name, kind, nets, _ in devices:
        if kind != "sg13_hv_nmos" or nets[1] not in ("bbp", "bbn"):
            continue
        ends = [net for net in (nets[0], nets[2]) if net in bases]
        others = [net for net in (nets[0], nets[2]) if net not in bases]
        if len(ends) != 1 or len(bases[ends[0]]) != 1 or len(others) != 1 or len(resistors.get(others[0], [])) != 1:
            raise BenchError(f"Gm device {path_name} is not between one quad and one degeneration resistor")
        submixer = next(iter(bases[ends[0]]))
        side = 0 if nets[1] == "bbp" else 1
        if (submixer, side) in gm:
            raise BenchError(f"sub-mixer {submixer} has two Gm devices on {nets[1]}")
        gm[submixer, side] = {"device": path_name, "source": others[0], "tail": resistors[others[0]][0], "emitter": ends[0]}
    if len(gm) != 6:
        raise BenchError(f"found {len(gm)} Gm devices in the core, not six")

    # quads: collector on outp or outn, emitter on one side's Gm drain
    sides = {device["emitter"]: side for (_, side), device in gm.items()}
    quads = {submixer: [] for submixer in range(3)}
    for path_name, kind, nets, _ in devices:
        if kind == "npn13g2" and nets[2] in sides:
            if nets[0] not in ("outp", "outn"):
                raise BenchError(f"quad device {path_name} has its collector on {nets[0]}")
            quads[int(re.fullmatch(r"lo([0-2])[pn]", nets[1])[1])].append(
                {"device": path_name, "output": 1 if nets[0] == "outp" else -1, "side": 1 if sides[nets[2]] == 0 else -1})
    if any(len(members) != 4 for members in quads.values()):
        raise BenchError("a sub-mixer's quad does not hold four npn13G2")
    return {"gm": gm, "wiring": wiring, "quads": quads}


def application_values():
    """The application circuit's values, read from the benches' include files."""
    application = (ROOT / "benches" / "application.inc").read_text().lower()
    harness = (ROOT / "benches" / "harness.inc").read_text().lower()

    def find(pattern, text, what):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise BenchError(f"can't find {what} in the application circuit")
        return spice_number(match[1])

    tank_q = re.search(r"^rloss .*\{2\*3\.14159265\*([0-9.e]+)\*ltank/([0-9.]+)\}", application, re.MULTILINE)
    if not tank_q:
        raise BenchError("can't find the tank's loss in benches/application.inc")
    return {
        "source_ohm": find(r"^rlo lo_s lo_in (\S+)", harness, "the LO source resistance"),
        "source_peak_v": find(r"^vlo lo_s 0 sin\(0 (\S+)", harness, "the LO source amplitude"),
        "balun_primary_h": find(r"^lpri in 0 (\S+)", application, "the balun primary"),
        "balun_secondary_h": find(r"^lsec lop lon (\S+)", application, "the balun secondary"),
        "balun_coupling": find(r"^kbal lpri lsec (\S+)", application, "the balun coupling"),
        "tank_h": find(r"^\.param ltank=(\S+)", harness, "the tank inductance"),
        "tank_q": float(tank_q[2]),
        "tank_q_hz": float(tank_q[1]),
        "next_ohm": find(r"^rin in mid (\S+)", application, "the next stage's resistance"),
        "next_f": find(r"^cin mid vss (\S+)", application, "the next stage's capacitance"),
    }


# decks

def write_deck(template, folder, header, netlist, replace=None):
    """A deck from a template, with the corner's header and cells included after its title line."""
    lines = template.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for marker, text in (replace or {}).items():
        if marker not in body:
            raise BenchError(f"{template}: no line '{marker}'")
        body = body.replace(marker, text)
    deck = folder / template.name
    deck.write_text(f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n")
    return deck


def simulate(deck):
    """Runs ngspice on a deck in its folder; returns the log's text or raises on any failure."""
    log = deck.with_suffix(".log")
    notes = deck.with_suffix(".err")
    # ngspice's notes go to stderr unbuffered and can land inside a printed line, so
    # the values are read from stdout alone and both streams are searched for failures.
    with open(log, "w") as output, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=errors)
    text = log.read_text(errors="replace")
    both = text + "\n" + notes.read_text(errors="replace")
    failures = [line.strip() for line in both.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise BenchError(f"{deck.name}: {reason}; see {log}")
    return text


def read_columns(path, count, complex_values=False):
    """An ngspice wrdata file: the scale and count vectors, each (scale, value) or (scale, re, im)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    width = 3 if complex_values else 2
    if data.shape[1] != width * count or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {width * count} finite ones")
    scale = data[:, 0]
    if complex_values:
        values = [data[:, width * index + 1] + 1j * data[:, width * index + 2] for index in range(count)]
    else:
        values = [data[:, width * index + 1] for index in range(count)]
    return scale, values


def printed_value(text, name):
    """The value ngspice printed or echoed as 'name = number'."""
    matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+?),?\s*$", text)
    if len(matches) != 1:
        raise BenchError(f"'{name}' printed {len(matches)} times, not once")
    try:
        value = float(matches[0])
    except ValueError:
        raise BenchError(f"'{name}' printed '{matches[0]}', not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"'{name}' is not finite")
    return value


def pairs(values):
    return [[float(value.real), float(value.imag)] for value in np.ravel(values)]


# block measurements

def measure_elements(folder, header, netlist):
    simulate(write_deck(DECKS / "elements.sp", folder, header, netlist))
    frequency, currents = read_columns(folder / "elements.txt", 7, complex_values=True)
    forward_from, forward_to, backward_front, backward_back, stage1, stage2, common = currents

    # ngspice's source current flows from + through the source; into the device is its negative
    y11, y21 = -forward_from, -forward_to
    y22, y12 = -backward_back, -backward_front
    return {
        "frequency_hz": frequency.tolist(),
        "resistor_y": [pairs([y11[index], y12[index], y21[index], y22[index]]) for index in range(len(frequency))],
        "stage1_capacitor_y": pairs(-stage1),
        "stage2_capacitor_y": pairs(-stage2),
        "dc_resistor_y": pairs(-common),
    }


def crossings(time, values, level, start):
    """Rising and falling times at which a waveform passes a level after start."""
    above = values > level
    index = np.nonzero((above[1:] != above[:-1]) & (time[1:] > start))[0]
    times = time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
    rising = values[index + 1] > values[index]
    return times[rising], times[~rising]


def buffer_run(path, vdd):
    """Amplitude, crossing delay, crossing time and input admittance of each buffer over the
    last four LO periods, and the sub-mixers' currents for the commutation efficiency."""
    time, columns = read_columns(path, 26)
    stop = time[-1]
    grid = stop - 4 / F_LO + 4 / F_LO * np.arange(4096) / 4096
    # Crossings are taken over three periods that start a quarter period off
    # every buffer's own input crossings (0, 1/6 and 1/3 of a period).
    start = stop - 4.25 / F_LO

    def tone(values, frequency=F_LO):
        samples = np.interp(grid, time, values)
        return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - grid[0])))

    results = []
    for buffer in range(3):
        vin = columns[2 * buffer] - columns[2 * buffer + 1]
        vout = columns[6 + 2 * buffer] - columns[6 + 2 * buffer + 1]

        # delay from each input crossing to the next output crossing the same way
        delays, spans = [], []
        for edge in range(2):
            inputs = crossings(time, vin, 0, start)[edge]
            outputs = crossings(time, vout, 0, start)[edge]
            lows = crossings(time, vout, -WINDOW_V, start)[edge]
            highs = crossings(time, vout, WINDOW_V, start)[edge]
            for moment in inputs[inputs < start + 3 / F_LO]:
                later = outputs[outputs > moment]
                if not len(later) or later[0] - moment > 0.5 / F_LO:
                    raise BenchError(f"{path.name}: buffer {buffer} has no output crossing after {moment:.4g} s")
                delays.append(later[0] - moment)
            first, second = (lows, highs) if edge == 0 else (highs, lows)
            for moment in first:
                after = second[second > moment]
                if len(after) and after[0] - moment < 0.25 / F_LO:
                    spans.append(after[0] - moment)
        if len(delays) != 6 or len(spans) < 6:
            raise BenchError(f"{path.name}: buffer {buffer} gave {len(delays)} delays and {len(spans)} crossings, not 6 and at least 6")

        # current into each input pin over the pin's own swing
        admittances = [tone(-columns[12 + 2 * buffer + side]) / tone(columns[2 * buffer + side] - vdd) for side in range(2)]
        results.append({
            "amplitude_v": abs(tone(vin)),
            "delay_s": float(np.mean(delays)),
            "crossing_s": float(np.mean(spans)),
            "input_y": np.mean(admittances),
        })

    inside = time >= stop - 4 / F_LO
    baseband = float(np.mean((columns[18] - columns[19])[inside]))
    currents = [(np.interp(grid, time, columns[20 + 2 * index]), np.interp(grid, time, columns[21 + 2 * index])) for index in range(3)]
    return results, baseband, currents, grid


def commutation(plus, minus):
    """Harmonic n of each sub-mixer's output current over its commutated Gm current, both
    as the change between the two baseband steps. Ideal switching gives 4 / (n pi)."""
    (_, baseband_plus, currents_plus, grid), (_, baseband_minus, currents_minus, _) = plus, minus
    if abs(baseband_plus - baseband_minus) < 1e-3:
        raise BenchError("the baseband steps of the buffer deck did not move the pins")
    ratios = []
    for (output_plus, gm_plus), (output_minus, gm_minus) in zip(currents_plus, currents_minus):
        output, commutated = output_plus - output_minus, float(np.mean(gm_plus - gm_minus))
        if abs(commutated) < 1e-6:
            raise BenchError("a sub-mixer's Gm current did not follow the baseband step")
        ratios.append([abs(2 * np.mean(output * np.exp(-2j * np.pi * harmonic * F_LO * (grid - grid[0])))) / abs(commutated)
                       for harmonic in (1, 3)])
    return ratios


def measure_buffers(folder, header, netlist, vdd, core):
    saves, currents = [], []
    for submixer, quad in sorted(core["quads"].items()):
        names = [f"@q.xcore.{device['device']}.qnpn13g2[ic]" for device in quad]
        saves += names
        for vector, key in ((f"mix{submixer}", "output"), (f"gm{submixer}", "side")):
            terms = " ".join(("+ " if device[key] > 0 else "- ") + name for device, name in zip(quad, names))
            currents.append(f"let {vector} = 0 {terms}")
    deck = write_deck(DECKS / "buffers.sp", folder, header, netlist, {
        "*@ quad collector currents": "save " + " ".join(saves),
        "*@ sub-mixer currents": "\n".join(currents),
    })
    simulate(deck)
    _, common = read_columns(folder / "common.txt", 6, complex_values=True)
    plus, minus, low = (buffer_run(folder / f"{name}.txt", vdd) for name in ("plus", "minus", "low"))

    # the large amplitude is the mean of its two baseband steps, whose effect on the LO cancels
    high = [{key: (first[key] + second[key]) / 2 for key in first} for first, second in zip(plus[0], minus[0])]
    runs = [low[0], high]
    amplitudes = [float(np.mean([buffer["amplitude_v"] for buffer in run])) for run in runs]
    return {
        "amplitude_v": amplitudes,
        "input_y_differential": [pairs([buffer["input_y"] for buffer in run]) for run in runs],
        "input_y_common": pairs([-(common[2 * buffer][0] + common[2 * buffer + 1][0]) / 2 for buffer in range(3)]),
        "delay_s": [[buffer["delay_s"] for buffer in run] for run in runs],
        "crossing_s": [[buffer["crossing_s"] for buffer in run] for run in runs],
        "window_v": WINDOW_V,
        "commutation": commutation(plus, minus),
    }


def measure_static(folder, header, netlist, core, temperature):
    probes = []
    for (submixer, side), device in sorted(core["gm"].items()):
        name = f"@n.xcore.{device['device']}.nsg13_hv_nmos"
        probes.append("print " + " ".join(f"{name}[{value}]" for value in ("gm", "gmb", "gds", "ids")))
    nets = sorted({device[end] for device in core["gm"].values() for end in ("source", "tail")})
    probes.append("print " + " ".join(f"v(xcore.{net})" for net in nets))
    text = simulate(write_deck(DECKS / "static.sp", folder, header, netlist,
                               {"*@ operating-point probes of the Gm devices": "\n".join(probes)}))

    submix = {key: [[0.0, 0.0] for _ in range(3)] for key in ("gm_s", "gmb_s", "gds_s", "ids_a", "degeneration_ohm")}
    for (submixer, side), device in core["gm"].items():
        name = f"@n.xcore.{device['device']}.nsg13_hv_nmos"
        values = {value: printed_value(text, f"{name}[{value}]") for value in ("gm", "gmb", "gds", "ids")}
        if values["ids"] <= 0 or values["gm"] <= 0:
            raise BenchError(f"Gm device {device['device']} carries no current")
        drop = printed_value(text, f"v(xcore.{device['source']})") - printed_value(text, f"v(xcore.{device['tail']})")
        submix["gm_s"][submixer][side] = values["gm"]
        submix["gmb_s"][submixer][side] = values["gmb"]
        submix["gds_s"][submixer][side] = values["gds"]
        submix["ids_a"][submixer][side] = values["ids"]
        submix["degeneration_ohm"][submixer][side] = drop / values["ids"]

    # output admittance: v(outp) = -1 when Voutp is driven, and the current into the core is -i
    output = {"frequency_hz": [], "y": []}
    for band in ("low", "high"):
        frequency, (driven_p, other_p) = read_columns(folder / f"output_{band}_p.txt", 2, complex_values=True)
        _, (other_n, driven_n) = read_columns(folder / f"output_{band}_n.txt", 2, complex_values=True)
        for index in range(len(frequency)):
            output["frequency_hz"].append(float(frequency[index]))
            output["y"].append(pairs([-driven_p[index], -other_n[index], -other_p[index], -driven_n[index]]))

    _, (swept_input, swept_current) = read_columns(folder / "transfer.txt", 2)
    # Voutp and Voutn carry the collector currents from VDD, so i(voutp) - i(voutn) rises with v(bbp)
    compression = {"input_v": swept_input.tolist(), "current_a": swept_current.tolist()}

    frequency, (steered,) = read_columns(folder / "noise_steered.txt", 1)
    balanced_frequency, (balanced,) = read_columns(folder / "noise_balanced.txt", 1)
    if not np.allclose(frequency, balanced_frequency):
        raise BenchError("the two noise runs have different frequencies")
    check_frequency, (resistance,) = read_columns(folder / "check_ohm.txt", 1)
    noise_frequency, (check,) = read_columns(folder / "noise_check.txt", 1)
    if not np.allclose(check_frequency, noise_frequency):
        raise BenchError("the resistor check's AC and noise runs have different frequencies")
    ratios = check ** 2 / (4 * model.BOLTZMANN * (temperature + 273.15) * resistance)
    ratio = float(ratios[np.argmax(np.abs(ratios - 1))])
    if abs(ratio - 1) > RPPD_TOLERANCE:
        raise BenchError(f"the filter's rppd gives {ratio:.3f} of 4kTR in .noise, outside +-{RPPD_TOLERANCE:.0%}, "
                         "so the noise estimate can't rely on the resistors")
    noise = {"frequency_hz": frequency.tolist(), "steered_a2_hz": (steered ** 2).tolist(),
             "balanced_a2_hz": (balanced ** 2).tolist(), "rppd_ratio": ratio}
    return submix, output, compression, noise


def run_mixer(folder, header, netlist):
    """The whole mixer transient of benches/mixer.sp at this corner, on a window of one baseband period.

    At 8.0 GHz the 2 to 10 ns window holds whole periods of the baseband, the LO and
    both sidebands, as the bench's 2 to 18 ns window does; on the mixer bench's own
    run at typical the two windows read 5.9311 and 5.9319 dB (design notes).
    """
    template = ROOT / "benches" / "mixer.sp"
    setting = re.search(r"(?m)^\.param flo=(\S+) tstop=(\S+)\s*$", template.read_text())
    if not setting or spice_number(setting[1]) != F_LO or spice_number(setting[2]) != 18e-9:
        raise BenchError(f"benches/mixer.sp does not set flo to {F_LO:g} Hz and tstop to 18 ns")
    simulate(write_deck(template, folder, header, netlist, {setting[0]: f".param flo={setting[1]} tstop={MIXER_STOP:g}"}))
    figures = spectrum.measure(*spectrum.read_wrdata(folder / "window.txt"), MIXER_START, MIXER_STOP, F_BB)
    return figures


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off command: {', '.join(missing)} unset")
    return {name[8:].lower(): os.environ[name] for name in names}


def main(argv=None):
    started = time.process_time()
    try:
        settings = environment()
        folder = pathlib.Path(settings["dir"]) / "model"
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = settings["header"], settings["netlist"]
        temperature, vdd = float(settings["temp"]), float(settings["vdd"])

        core = analyse_netlist(netlist)
        parameters = {
            "corner": settings["corner"],
            "temperature_c": temperature,
            "f_lo_hz": F_LO,
            "f_bb_hz": F_BB,
            "application": application_values(),
        }
        parameters["filter"] = measure_elements(folder, header, netlist)
        parameters["filter"]["wiring"] = core["wiring"]
        parameters["buffer"] = measure_buffers(folder, header, netlist, vdd, core)
        submix, output, compression, noise = measure_static(folder, header, netlist, core, temperature)
        parameters.update(submix=submix, output=output, compression=compression, noise=noise)

        path = pathlib.Path(settings["dir"]) / "model_parameters.json"
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        predicted = model.figures(model.load(path))

        mixer_folder = folder / "mixer"
        mixer_folder.mkdir(exist_ok=True)
        transistor = run_mixer(mixer_folder, header, netlist)
    except (BenchError, model.ParameterError, spectrum.MeasurementError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1

    print("Figures without 'transistor' in their names come from the model (ibamix3.model), the others from the mixer transient.")
    print("The noise floor is estimated from .noise with the LO held static, because ngspice has no periodic noise analysis.")
    for name, value in predicted.items():
        print(f"{name} = {value:.4f}")
    print(f"rppd_noise_ratio = {noise['rppd_ratio']:.4f}")
    print(f"cg_transistor_db = {transistor['cg_db']:.4f}")
    print(f"supp_transistor_dbc = {transistor['supp_dbc']:.4f}")
    print(f"cg_error_db = {abs(predicted['cg_db'] - transistor['cg_db']):.4f}")
    children = os.times()
    print(f"cpu_min = {(time.process_time() - started + children.children_user + children.children_system) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
