"""Coherent-window spectrum measurement of the mixer output."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

COLUMNS = ("vout", "vbb", "power", "flo")


class MeasurementError(Exception):
    pass


def read_wrdata(path, columns=COLUMNS):
    """Read an ngspice wrdata file: time and value pairs, one pair a vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable line {line[:60]!r}") from None
        if columns is None:
            columns = [f"column{index}" for index in range(len(values) // 2)]
        if len(values) != 2 * len(columns) or not columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} fields, expected {2 * len(columns)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not a finite number")
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    # Time points closer than wrdata's printed digits come out equal; keep the last of each.
    keep = np.append(steps > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"{path}: fewer than two distinct times")
    return time[keep], {name: data[keep, 2 * index + 1] for index, name in enumerate(columns)}


def resample(time, values, start, stop, points):
    """The waveform on a uniform grid of points over [start, stop)."""
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def tone(grid, samples, frequency):
    """Complex amplitude (peak) of one tone over a coherent window, by direct DFT."""
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - grid[0])))


def measure(time, signals, start, stop, fbb):
    """Conversion gain, fundamental suppression and mean power over [start, stop]."""
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(
            f"waveform covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"window is {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    flo = float(signals["flo"][0])
    length = stop - start
    for name, frequency in (("f_LO", flo), ("f_BB", fbb)):
        cycles = frequency * length
        if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"{name} = {frequency:g} Hz is not coherent with a {length * 1e9:g} ns window")

    # at least 16 samples a cycle of the highest tone read, the 5 f_LO sideband
    points = int(2 ** math.ceil(math.log2(16 * (5 * flo + fbb) * length)))

    grid, vout = resample(time, signals["vout"], start, stop, points)

    def sidebands(harmonic):
        return [abs(tone(grid, vout, harmonic * flo + sign * fbb)) for sign in (-1, 1)]

    wanted = sidebands(3)
    fundamental = sidebands(1)
    baseband = abs(tone(*resample(time, signals["vbb"], start, stop, points), fbb))

    # spurs for the datasheet, each the stronger of a pair
    spurs = {f"spur{harmonic}_dbc": max(sidebands(harmonic)) for harmonic in (2, 4, 5)}
    spurs["feed3_dbc"] = abs(tone(grid, vout, 3 * flo))
    if baseband <= 0 or min(wanted) <= 0 or max(fundamental) <= 0 or min(spurs.values()) <= 0:
        raise MeasurementError("a tone measured exactly zero")
    spurs = {name: 20 * math.log10(min(wanted) / level) for name, level in spurs.items()}

    inside = (time >= start) & (time <= stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.interp(window_time, time, signals["power"])
    power = np.sum(np.diff(window_time) * (window_power[1:] + window_power[:-1]) / 2) / length

    return {
        "cg_db": 20 * math.log10(min(wanted) / baseband),
        "supp_dbc": 20 * math.log10(min(wanted) / max(fundamental)),
        "power_mw": power * 1e3,
        "usb_dbv": 20 * math.log10(wanted[1]),
        "lsb_dbv": 20 * math.log10(wanted[0]),
        **spurs,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="window.txt", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    parser.add_argument("--fbb", type=float, default=125e6, help="baseband frequency, Hz")
    parser.add_argument("--prefix", default="", help="prefix for every printed figure")
    parser.add_argument("--figures", default="cg_db,supp_dbc,power_mw", help="figures to print")
    args = parser.parse_args(argv)

    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.file
    try:
        figures = measure(*read_wrdata(path), args.start, args.stop, args.fbb)
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name in args.figures.split(","):
        print(f"{args.prefix}{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
