"""Sequencer testbench and reset test in Icarus: build, run and read their logs."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

RTL = "rtl/ibamix3_seq.sv"

# testbench source, the figures that its log must hold, and the one it ends with
TESTS = {
    "seq_tb": ("rtl/ibamix3_seq_tb.sv", ("cases", "checks", "failures")),
    "seq_reset_tb": ("rtl/ibamix3_seq_reset_tb.sv", ("scenarios", "samples", "failures", "unknown_outputs")),
}

FIGURE = re.compile(r"^(\w+) = (.*)$")


class LogError(Exception):
    pass


def read_log(path, names):
    """The integer figures printed as 'name = N' by a testbench; the last name must be its last figure."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror or error}") from error

    printed = [FIGURE.match(line.strip()) for line in text.splitlines()]
    printed = [match for match in printed if match]
    figures = {}
    for name in names:
        values = [match.group(2).strip() for match in printed if match.group(1) == name]
        if not values:
            raise LogError(f"{path}: no '{name} = N' line, so the testbench did not finish")
        if len(values) > 1:
            raise LogError(f"{path}: '{name}' is printed {len(values)} times")
        if not re.fullmatch(r"\d+", values[0]):
            raise LogError(f"{path}: '{name} = {values[0]}' is not a count")
        figures[name] = int(values[0])
    if printed[-1].group(1) != names[-1]:
        raise LogError(f"{path}: the last figure is '{printed[-1].group(1)}', not '{names[-1]}'")
    return figures


def simulate(folder, name, sources, options=(), allowed=None):
    """Compile one testbench with its design into folder and run it there; its log's path.

    Any compiler message fails the run, except those that the pattern allowed matches whole.
    """
    binary = folder / name
    log = folder / f"{name}.log"
    compiled = subprocess.run(
        ["iverilog", "-g2012", *options, "-o", str(binary), *map(str, sources)],
        capture_output=True, text=True)
    messages = compiled.stdout + compiled.stderr
    (folder / f"{name}.compile.log").write_text(messages)
    if compiled.returncode != 0:
        raise LogError(f"{name} does not compile:\n{compiled.stderr.strip()}")
    unexpected = [line.strip() for line in messages.splitlines()
                  if line.strip() and not (allowed and allowed.fullmatch(line.strip()))]
    if unexpected:
        raise LogError(f"{name} compiles with {len(unexpected)} messages, the first: {unexpected[0]}")

    with open(log, "w") as output:
        simulated = subprocess.run(["vvp", "-n", binary.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
    if simulated.returncode != 0:
        raise LogError(f"vvp {name} exited with {simulated.returncode}, see {log}")
    return log


def run(folder, name, sources, names, options=(), allowed=None):
    return read_log(simulate(folder, name, sources, options, allowed), names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="where the testbenches are built and run")
    parser.add_argument("--strict", action="store_true", help="exit 1 on any failure or unknown output too")
    args = parser.parse_args(argv)

    root = pathlib.Path.cwd().resolve()
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        source, names = TESTS["seq_tb"]
        bench = run(folder, "seq_tb", [root / RTL, root / source], names)
        source, names = TESTS["seq_reset_tb"]
        reset = run(folder, "seq_reset_tb", [root / RTL, root / source], names)
        if bench["checks"] == 0 or reset["samples"] == 0:
            raise LogError("a testbench finished without checking anything")
    except (LogError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    print(f"cases = {bench['cases']}")
    print(f"checks = {bench['checks']}")
    print(f"samples = {reset['samples']}")
    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    if args.strict and (bench["failures"] + reset["failures"] + reset["unknown_outputs"]) > 0:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
