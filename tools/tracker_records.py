#!/usr/bin/env python3
"""Records of the tracker check at every corner with a parameter file, from bench/tracker_check.py."""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import plots
import sweep

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import tracker_check  # noqa: E402

RUNS = ROOT / "build" / "tracker"
OUT = ROOT / "doc" / "tracker"
FIGURE = re.compile(r"([a-z_0-9]+) = (\S+)")


class RecordError(Exception):
    pass


def read_figures(text):
    """The bench's figures, each printed exactly once and readable."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise RecordError(f"{name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise RecordError(f"unreadable figure: {line}") from error
    missing = [name for name in tracker_check.FIGURES if name not in figures]
    if missing:
        raise RecordError(f"not printed: {', '.join(missing)}")
    return figures


def read_rows(path, fields):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != fields:
            raise RecordError(f"{path}: columns {reader.fieldnames}, expected {fields}")
        rows = list(reader)
    if not rows or any(None in row or None in row.values() for row in rows):
        raise RecordError(f"{path} is empty or has rows of the wrong length")
    return rows


def run_corner(corner, params, jobs):
    """The bench at one corner, in its own folder, as signoff would run it."""
    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(folder)}
    started = time.monotonic()
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "tracker_check.py"), "--params", str(params),
                             "--jobs", str(jobs)], capture_output=True, text=True, env=environment)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"the check failed at {corner}: {(result.stderr or result.stdout).strip()}")
    return read_figures(result.stdout), time.monotonic() - started


def step_plot(path, events, header):
    """N and each event's efficiency through the step from 1 to 4 uW and back, levels as built."""
    series = []
    for corner in sorted({row["corner"] for row in events}):
        rows = [row for row in events if row["corner"] == corner and row["run"] == "step" and float(row["level"]) == 0]
        if not rows:
            raise RecordError(f"no step run at {corner}")
        colour, dash = plots.corner_style(corner)
        x = [int(row["event"]) for row in rows]
        series.append(plots.Series(f"N, {corner}", x, [int(row["n_reso"]) for row in rows], colour=colour,
                                   line=dash, marker=None, step=True))
        series.append(plots.Series(f"efficiency, {corner}", x,
                                   [100 * float(row["net_pj"]) / float(row["received_pj"]) for row in rows],
                                   colour=colour, line="none", marker=".", axis="right"))
    plots.line_plot(path, series, "event (field 1 uW, 4 uW from event 31, 1 uW from event 61)", "N",
                    footer=sweep.wrapped(header), right_label="efficiency of the event (%)", size=(7, 4.5))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, default=sweep.PARAMS)
    parser.add_argument("--jobs", type=int, default=3, help="model runs at once, 1 to 4")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()

    corners = sweep.corner_files(args.params)
    table = tracker_check.built_table()
    header = [f"generator: tools/tracker_records.py (make tracker) running bench/tracker_check.py on commit "
              f"{sweep.commit_state()}, table {table['source']} ({table['digest']})",
              sweep.provenance(corners, "")[1]]
    figure_rows, segments, events = [], [], []
    for corner, path in sorted(corners.items()):
        if path.stem != corner:
            raise RecordError(f"{path} does not carry the corner's own name")
        figures, seconds = run_corner(corner, args.params, args.jobs)
        print(f"{corner}: " + ", ".join(f"{name} {value:g}" for name, value in figures.items())
              + f" ({seconds:.0f} s)")
        figure_rows.append({"corner": corner, **{name: f"{figures[name]:g}" for name in tracker_check.FIGURES},
                            "seconds": f"{seconds:.0f}"})
        folder = RUNS / corner
        segments += [{"corner": corner, **row}
                     for row in read_rows(folder / "tracker_segments.csv", tracker_check.SEGMENT_FIELDS)]
        events += [{"corner": corner, **row}
                   for row in read_rows(folder / "tracker_events.csv", tracker_check.EVENT_FIELDS)]

    args.out.mkdir(parents=True, exist_ok=True)
    sweep.write_csv(args.out / "figures.csv", ["corner", *tracker_check.FIGURES, "seconds"], figure_rows, header)
    sweep.write_csv(args.out / "segments.csv", ["corner", *tracker_check.SEGMENT_FIELDS], segments, header)
    sweep.write_csv(args.out / "events.csv", ["corner", *tracker_check.EVENT_FIELDS], events, header)
    step_plot(args.out / "step.png", events, header)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, sweep.SweepError, tracker_check.CheckError, OSError) as error:
        sys.exit(f"tracker_records: {error}")
