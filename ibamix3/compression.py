"""Output 1 dB compression of the whole mixer from a sweep of mixer-bench runs."""

import argparse
import math
import pathlib
import re
import sys

from ibamix3.spectrum import MeasurementError, measure, read_wrdata

NEXT_OHM = 25.0
NEXT_FARAD = 50e-15


def sideband_power_dbm(amplitude, frequency, resistance=NEXT_OHM, capacitance=NEXT_FARAD):
    """Real power of a differential output tone in the next stage's two series RC inputs."""
    impedance = complex(resistance, -1 / (2 * math.pi * frequency * capacitance))
    power = amplitude ** 2 * resistance / (4 * abs(impedance) ** 2)
    return 10 * math.log10(power / 1e-3)


def level_of(path):
    match = re.search(r"vbbpk_([0-9.eE+-]+)", str(path))
    if not match:
        raise MeasurementError(f"{path}: the run folder does not name its vbbpk")
    return float(match[1])


def sweep(paths, start, stop, fbb):
    """Gain and weaker-sideband output power for each run, by baseband level."""
    points = []
    for path in paths:
        time, signals = read_wrdata(path)
        figures = measure(time, signals, start, stop, fbb)
        flo = float(signals["flo"][0])
        weaker = min(figures["usb_dbv"], figures["lsb_dbv"])
        frequency = 3 * flo + (fbb if figures["usb_dbv"] < figures["lsb_dbv"] else -fbb)
        points.append({
            "vbbpk_v": level_of(path),
            "cg_db": figures["cg_db"],
            "pout_dbm": sideband_power_dbm(10 ** (weaker / 20), frequency),
        })
    points.sort(key=lambda point: point["vbbpk_v"])
    if len({point["vbbpk_v"] for point in points}) != len(points):
        raise MeasurementError("two runs at the same baseband level")
    return points


def compression(points):
    """Output power where the gain has fallen 1 dB below that of the smallest level."""
    if len(points) < 3:
        raise MeasurementError("a compression sweep needs at least three levels")
    reference = points[0]["cg_db"]
    for before, after in zip(points, points[1:]):
        if after["cg_db"] <= reference - 1:
            fraction = (reference - 1 - before["cg_db"]) / (after["cg_db"] - before["cg_db"])
            return before["pout_dbm"] + fraction * (after["pout_dbm"] - before["pout_dbm"]), \
                before["vbbpk_v"] + fraction * (after["vbbpk_v"] - before["vbbpk_v"])
    raise MeasurementError(f"the gain falls only {reference - points[-1]['cg_db']:.2f} dB over the sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("windows", nargs="+", help="window.txt of each mixer run, its folder naming vbbpk")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    parser.add_argument("--fbb", type=float, default=125e6, help="baseband frequency, Hz")
    parser.add_argument("--expect", type=int, help="number of levels that the sweep must hold")
    parser.add_argument("--out", help="CSV of the sweep")
    args = parser.parse_args(argv)
    try:
        if args.expect is not None and len(args.windows) != args.expect:
            raise MeasurementError(f"{len(args.windows)} runs found, {args.expect} levels swept")
        points = sweep([pathlib.Path(path) for path in args.windows], args.start, args.stop, args.fbb)
        op1db, level = compression(points)
    except MeasurementError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    lines = ["vbbpk_v,cg_db,pout_dbm"] + [f"{p['vbbpk_v']:g},{p['cg_db']:.4f},{p['pout_dbm']:.4f}" for p in points]
    if args.out:
        pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"op1db_dbm = {op1db:.4f}")
    print(f"ip1db_vpk = {level:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
