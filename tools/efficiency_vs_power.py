#!/usr/bin/env python3
"""Efficiency against received power, transistors from a sign-off run and the model from the sweep."""

import argparse
import csv
import re
import sys
from pathlib import Path

import plots

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"charge_1u": 1.0, "charge_2u": 2.0, "charge_4u": 4.0}
CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98"]


class PlotError(Exception):
    pass


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise PlotError(f"{path}: unreadable value in '{line}'") from error
    return figures


def transistor_points(spec):
    """(power, corner, vbat, efficiency) from each charge run folder of a sign-off run."""
    points = []
    for bench, power in BENCHES.items():
        for folder in sorted((spec / bench).glob("*")):
            log = folder / "command.log"
            if not log.exists():
                raise PlotError(f"{log} is missing")
            corner = next((c for c in CORNERS if folder.name.startswith(c)), None)
            if corner is None:
                raise PlotError(f"{folder.name} names no sign-off corner")
            vbat = re.search(r"_vbat_([0-9.]+)$", folder.name)
            figures = read_figures(log)
            if "efficiency_pct" not in figures:
                raise PlotError(f"{log} has no efficiency_pct")
            points.append((power, corner, float(vbat.group(1)) if vbat else None, figures["efficiency_pct"]))
    if not points:
        raise PlotError(f"no charge run under {spec}")
    return points


def model_points(path, choice):
    """(power, corner, efficiency) of the model at the setting chosen for each power."""
    chosen = {}
    with open(choice) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row["status"] == "ok":
                chosen[float(row["power_uw"])] = (int(row["n_reso"]), row["zcd_code"], row["osc_code"])
    points = []
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            power = float(row["power_uw"])
            if power not in chosen or not row["efficiency_pct"]:
                continue
            n_reso, zcd, osc = chosen[power]
            if int(row["n_reso"]) == n_reso and row.get("zcd_code", zcd) == zcd and row.get("osc_code", osc) == osc:
                points.append((power, row["corner"], float(row["efficiency_pct"])))
    return points


def draw(path, transistors, model, header):
    """Model curve at the table's N and transistor points, one colour a corner."""
    series = []
    for corner in CORNERS:
        colour, _ = plots.corner_style(corner)
        curve = sorted((p, e) for p, c, e in model if c == corner)
        if curve:
            series.append(plots.Series(f"model, {corner}", [p for p, _ in curve], [e for _, e in curve],
                                       colour=colour, marker=None))
        for vbat, marker, label in ((None, "o", "corner's V_BAT"), (2.5, "s", "V_BAT 2.5 V")):
            points = sorted((p, e) for p, c, v, e in transistors if c == corner and v == vbat)
            if points:
                series.append(plots.Series(f"transistors, {corner}, {label}", [p for p, _ in points],
                                           [e for _, e in points], colour=colour, line="none", marker=marker))
    plots.line_plot(path, series, "P_IN (uW)", "efficiency (%)", footer=header)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="spec folder of a sign-off run, build/signoff/rigtank/spec")
    parser.add_argument("--run", required=True, help="the run's name for the records, such as its commit")
    parser.add_argument("--sweep", type=Path, default=ROOT / "doc" / "sweep")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet")
    args = parser.parse_args()

    transistors = transistor_points(args.spec)
    model = model_points(args.sweep / "efficiency_vs_n.csv", args.sweep / "choice.csv")
    header = [f"generator: tools/efficiency_vs_power.py; transistors from the sign-off run {args.run}",
              "(extracted drawn blocks), model from doc/sweep at the N of doc/sweep/choice.csv"]
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "efficiency_vs_power.csv", "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle)
        writer.writerow(["source", "power_uw", "corner", "vbat_v", "efficiency_pct"])
        for power, corner, vbat, efficiency in sorted(transistors, key=lambda p: (p[0], p[1], p[2] or 0)):
            writer.writerow(["transistors", power, corner, vbat if vbat is not None else "corner", f"{efficiency:.3f}"])
        for power, corner, efficiency in sorted(model):
            writer.writerow(["model", power, corner, "corner", f"{efficiency:.3f}"])
    draw(args.out / "efficiency_vs_power.png", transistors, model, header)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, KeyError, ValueError) as error:
        sys.exit(f"efficiency_vs_power: {error}")
