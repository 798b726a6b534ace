#!/usr/bin/env python3
"""Wall time of each bench run in a signoff spec folder, from the times its files were written."""
import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first file that signoff wrote in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def bench_times(spec):
    """Per bench: the longest single run (one corner or sample) and the number of runs."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ValueError(f"no folder {spec}")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no runs")
        table[bench.name] = (max(runs), len(runs), sum(runs))
    if not table:
        raise ValueError(f"{spec} holds no benches")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default="build/signoff/spreadtrim/spec")
    args = parser.parse_args()
    try:
        table = bench_times(args.spec)
    except ValueError as error:
        print(f"benchtimes: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Longest run (s) | Sum of runs (s) |")
    print("|---|---|---|---|")
    for bench, (longest, count, total) in table.items():
        print(f"| {bench} | {count} | {longest:.0f} | {total:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
