"""Runs and run times of each bench in a sign-off run's folder, from its log files' times."""

import argparse
import collections
import pathlib
import sys


def run_minutes(folder):
    """Minutes from the first command's start to the last log's end in one run folder."""
    starts = [path.stat().st_mtime for path in folder.glob("*.log.cmd")]
    ends = [path.stat().st_mtime for path in folder.glob("*.log")]
    if not starts or not ends:
        raise ValueError(f"{folder}: no command or log file")
    return (max(ends) - min(starts)) / 60


def table(top):
    """Bench (or fault) name, number of runs, their minutes added up and the longest run."""
    groups = collections.OrderedDict()
    for folder in sorted({command.parent for command in top.rglob("*.log.cmd")}):
        parts = folder.relative_to(top).parts
        name = "/".join(parts[:-1]) if len(parts) > 1 else parts[0]
        groups.setdefault(name, []).append(folder)
    rows = []
    for name, folders in groups.items():
        minutes = [run_minutes(folder) for folder in folders]
        rows.append((name, len(minutes), sum(minutes), max(minutes)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a sign-off run's folder, such as build/signoff/ibamix3")
    args = parser.parse_args(argv)
    top = pathlib.Path(args.folder)
    if not top.is_dir():
        print(f"runtimes: {top} is not a folder", file=sys.stderr)
        return 1
    try:
        rows = table(top)
    except ValueError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"runtimes: no run folders under {top}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Minutes, added up | Longest run, min |")
    print("|---|---|---|---|")
    for name, count, total, longest in rows:
        print(f"| {name} | {count} | {total:.1f} | {longest:.1f} |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
