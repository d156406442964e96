"""Sweeps of the behavioural model from one parameter file: mismatch, load capacitance and LO band."""

import argparse
import csv
import math
import pathlib
import re
import sys

import numpy as np

from ibamix3 import model

SEED = 1
DRAWS = 2000


class SpreadError(Exception):
    pass


def sample_logs(folder, bench):
    """The run logs of every mismatch sample of one bench in a signoff sim folder."""
    logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise SpreadError(f"{folder}: fewer than two mismatch samples of {bench}")
    return logs


def read_figures(log, names):
    text = log.read_text(errors="replace")
    values = []
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise SpreadError(f"{log}: {name} printed {len(found)} times, not once")
        value = float(found[0])
        if not math.isfinite(value):
            raise SpreadError(f"{log}: {name} is not finite")
        values.append(value)
    return np.array(values)


def pooled_sigma(groups, relative):
    """Standard deviation of one device about its own sample's mean, pooled over samples."""
    squares, freedom = 0.0, 0
    for values in groups:
        deviations = values - values.mean()
        if relative:
            deviations = deviations / values.mean()
        squares += float(np.sum(deviations ** 2))
        freedom += len(values) - 1
    return math.sqrt(squares / freedom)


def spreads(folder):
    """Mismatch spreads from the fixed-seed block runs of make model-mismatch."""
    folder = pathlib.Path(folder)
    filter_logs = sample_logs(folder / "filter", "model_spread")
    resistors = [read_figures(log, [f"r{index}_ohm" for index in range(12)]) for log in filter_logs]
    stage1 = [read_figures(log, [f"ca{index}_ff" for index in range(12)]) for log in filter_logs]
    stage2 = [read_figures(log, [f"cb{index}_ff" for index in range(12)]) for log in filter_logs]
    delays = [read_figures(log, ["delay0_ps", "delay1_ps", "delay2_ps"]) for log in sample_logs(folder / "skew", "skew")]
    gm = np.concatenate([read_figures(log, ["gm_ms"]) for log in sample_logs(folder / "submix", "submix")])
    return {
        "resistor": pooled_sigma(resistors, relative=True),
        "stage1_capacitor": pooled_sigma(stage1, relative=True),
        "stage2_capacitor": pooled_sigma(stage2, relative=True),
        "delay_s": pooled_sigma(delays, relative=False) * 1e-12,
        "gm": float(np.std(gm, ddof=1) / np.mean(gm)),
        "samples": len(filter_logs),
    }


def draw(generator, spread):
    """One set of mismatch scales and offsets."""
    capacitor = np.empty((2, 6, 2))
    capacitor[0] = 1 + spread["stage1_capacitor"] * generator.standard_normal((6, 2))
    capacitor[1] = 1 + spread["stage2_capacitor"] * generator.standard_normal((6, 2))
    return {
        "elements": {"resistor": 1 + spread["resistor"] * generator.standard_normal((2, 6)), "capacitor": capacitor},
        "delay_offsets": spread["delay_s"] * generator.standard_normal(3),
        "gm_scales": 1 + spread["gm"] * generator.standard_normal(3),
    }


def mismatch(parameters, spread, draws=DRAWS, seed=SEED):
    generator = np.random.default_rng(seed)
    rows = []
    for number in range(1, draws + 1):
        result = model.evaluate(parameters, **draw(generator, spread))
        rows.append({"draw": number, "cg_db": result["cg_db"], "supp_dbc": result["supp_dbc"],
                     "beta_db": result["beta_db"], "phase_err_deg": result["phase_err_deg"]})
    return rows


def load_sweep(parameters):
    rows = []
    for next_ff in (25.0, 37.5, 50.0, 62.5, 75.0, 87.5, 100.0):
        for route_ff in (0.0, 10.0, 20.0, 30.0):
            result = model.evaluate(parameters, next_capacitance=next_ff * 1e-15, extra_route=route_ff * 1e-15)
            rows.append({"next_ff": next_ff, "route_ff": route_ff, "cg_db": result["cg_db"], "supp_dbc": result["supp_dbc"],
                         "beta_db": result["beta_db"], "amp_mv": result["amp_mv"]})
    return rows


def band_sweep(parameters):
    rows = []
    for f_lo in np.linspace(8.0e9, 8.0833e9, 11):
        result = model.evaluate(parameters, f_lo=f_lo)
        rows.append({"f_lo_ghz": f_lo / 1e9, "cg_db": result["cg_db"], "cg_lsb_db": result["cg_lsb_db"],
                     "cg_usb_db": result["cg_usb_db"], "supp_dbc": result["supp_dbc"], "beta_db": result["beta_db"],
                     "phase_err_deg": result["phase_err_deg"]})
    return rows


def write_csv(path, rows):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" for name, value in row.items()})


def summary(rows, spread):
    suppression = np.array([row["supp_dbc"] for row in rows])
    gain = np.array([row["cg_db"] for row in rows])
    first = suppression[:20]
    lines = [
        f"Mismatch spreads from {spread['samples']} fixed-seed samples at typical: "
        f"filter rppd {100 * spread['resistor']:.3f} %, cap_cmim {100 * spread['stage1_capacitor']:.3f} % (54 fF) and "
        f"{100 * spread['stage2_capacitor']:.3f} % (38.6 fF), buffer delay {spread['delay_s'] * 1e12:.3f} ps, "
        f"sub-mixer Gm {100 * spread['gm']:.3f} % (one sigma each).",
        f"Model, {len(rows)} draws of seed {SEED}: suppression {suppression.min():.1f} to {suppression.max():.1f} dBc, "
        f"1 % point {np.percentile(suppression, 1):.1f} dBc, median {np.median(suppression):.1f} dBc, "
        f"{np.sum(suppression < 30)} draws under 30 dBc; conversion gain {gain.min():.2f} to {gain.max():.2f} dB.",
        f"Model, first 20 draws: suppression {first.min():.1f} to {first.max():.1f} dBc.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["mismatch", "load", "band"])
    parser.add_argument("--parameters", required=True, help="model_parameters.json of a model run at typical")
    parser.add_argument("--spreads", help="folder of the mismatch block runs (mismatch only)")
    parser.add_argument("--out", required=True, help="CSV to write")
    args = parser.parse_args(argv)
    try:
        parameters = model.load(args.parameters)
        if parameters["corner"] != "typical":
            raise model.ParameterError(f"{args.parameters}: the sweeps run at typical, not at {parameters['corner']}")
        if args.sweep == "mismatch":
            if not args.spreads:
                raise SpreadError("the mismatch sweep needs --spreads")
            spread = spreads(args.spreads)
            rows = mismatch(parameters, spread)
            text = summary(rows, spread)
            pathlib.Path(args.out).with_suffix(".txt").write_text(text)
            print(text, end="")
        else:
            rows = load_sweep(parameters) if args.sweep == "load" else band_sweep(parameters)
    except (model.ParameterError, SpreadError, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    write_csv(args.out, rows)
    print(f"{len(rows)} rows in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
