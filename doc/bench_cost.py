#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  bench_cost.py   time taken by each bench of a signoff run
# ----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path


def corners_in(folder):
    """Corner names of every configuration and limits file in folder."""
    names = set()
    for path in Path(folder).glob("*.toml"):
        names.update(corner["name"] for corner in tomllib.loads(path.read_text()).get("corner", []))
    if not names:
        raise ValueError(f"{folder}: no corners in its configurations")
    return names


def corner_of(run, corners):
    """The corner that the run folder's name begins with (tt, tt_sample_3, ss_cold_cdet_10p)."""
    matches = [corner for corner in corners if run.name == corner or run.name.startswith(corner + "_")]
    if not matches:
        raise ValueError(f"{run}: its name begins with no corner")
    return max(matches, key=len)


def seconds_of(run):
    """Elapsed seconds of one run. ngspice 45 here has no CPU clock: its rusage reports elapsed time too."""

    # Each tool's command line is written as it starts, and its log is last touched as it ends.
    files = [path for path in run.iterdir() if path.is_file() and not path.is_symlink()]
    starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
    if not starts:
        raise ValueError(f"{run}: no command line, so no start time")
    return max(path.stat().st_mtime for path in files) - min(starts)


def collect(spec, corners):
    """{bench: {corner: [seconds, runs]}}"""
    costs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = seconds_of(run)
            cell = costs.setdefault(bench.name, {}).setdefault(corner_of(run, corners), [0.0, 0])
            cell[0] += seconds
            cell[1] += 1
    if not costs:
        raise ValueError(f"{spec}: no bench runs")
    return costs


def table(costs):
    corners = sorted({corner for row in costs.values() for corner in row}, key=lambda name: (name != "tt", name))
    header = ["bench", *corners, "runs", "total"]
    rows = []
    for bench, row in sorted(costs.items(), key=lambda item: -sum(cell[0] for cell in item[1].values())):
        cells = [f"{row[corner][0]:.0f}" if corner in row else "" for corner in corners]
        rows.append([bench, *cells, str(sum(cell[1] for cell in row.values())), f"{sum(cell[0] for cell in row.values()):.0f}"])
    every = [cell for row in costs.values() for cell in row.values()]
    total = ["total", *[""] * len(corners), str(sum(cell[1] for cell in every)), f"{sum(cell[0] for cell in every):.0f}"]

    widths = [max(len(line[column]) for line in [header, *rows, total]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(words):
        return "  ".join(word.ljust(width) for word, width in zip(words, widths)).rstrip()

    title = "Elapsed seconds of each bench, equal to CPU seconds where each run had its own core"
    return "\n".join([title, "-" * len(title), "", rule, line(header), rule, *map(line, rows), rule, line(total), rule, ""])


def main(argv):
    if len(argv) != 2:
        print("usage: bench_cost.py build/signoff/NAME (from the project root)", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    spec = folder / "spec" if (folder / "spec").is_dir() else folder
    try:
        print(table(collect(spec, corners_in("signoff"))), end="")
    except (OSError, ValueError) as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
