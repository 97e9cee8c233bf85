#!/usr/bin/env python3
"""Efficiency against received power, transistors from a sign-off run and the model from the sweep."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"charge_1u": 1.0, "charge_2u": 2.0, "charge_4u": 4.0}
CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_70C_1v98"]
COLOURS = {"tt": "#1f77b4", "ss": "#ff7f0e", "ff": "#2ca02c"}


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
    """(power, corner, efficiency) of the model at the N chosen for each power."""
    chosen = {}
    with open(choice) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row["status"] == "ok":
                chosen[float(row["power_uw"])] = int(row["n_reso"])
    points = []
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            power = float(row["power_uw"])
            if chosen.get(power) == int(row["n_reso"]) and row["efficiency_pct"]:
                points.append((power, row["corner"], float(row["efficiency_pct"])))
    return points


def draw(path, transistors, model, header):
    magick = shutil.which("magick")
    if magick is None:
        raise PlotError("ImageMagick's magick is needed to draw the plot")
    width, height = 640, 440
    left, right, top, bottom = 60, 200, 30, 90
    values = [e for *_, e in transistors] + [e for *_, e in model]
    low, high = 0, 10 * (int(max(values) // 10) + 1)

    def x_of(power):
        return left + (power - 0.5) / 4.0 * (width - left - right)

    def y_of(efficiency):
        return top + (high - efficiency) / (high - low) * (height - top - bottom)

    font = ["-font", "DejaVu-Sans"]
    command = [magick, "-size", f"{width}x{height}", "xc:white", "-fill", "none", "-stroke", "gray80"]
    for power in (1, 2, 3, 4):
        command += ["-draw", f"line {x_of(power):.1f},{top} {x_of(power):.1f},{height - bottom}"]
    for efficiency in range(low, high + 1, 10):
        command += ["-draw", f"line {left},{y_of(efficiency):.1f} {width - right},{y_of(efficiency):.1f}"]
    command += ["-stroke", "black", "-draw", f"rectangle {left},{top} {width - right},{height - bottom}"]
    command += ["-stroke", "none", "-fill", "black"] + font + ["-pointsize", "11"]
    for power in (1, 2, 3, 4):
        command += ["-annotate", f"+{x_of(power) - 4:.0f}+{height - bottom + 16}", str(power)]
    for efficiency in range(low, high + 1, 10):
        command += ["-annotate", f"+{left - 26}+{y_of(efficiency) + 4:.0f}", str(efficiency)]
    command += ["-annotate", f"+{left + 110}+{height - bottom + 34}", "P_IN (uW)"]
    command += ["-annotate", f"+{left}+{top - 10}", "efficiency (%%)"]

    legend = top + 10
    for corner in CORNERS:
        short = corner[:2]
        colour = COLOURS[short]
        curve = sorted((p, e) for p, c, e in model if c.startswith(short))
        if len(curve) > 1:
            command += ["-fill", "none", "-stroke", colour, "-strokewidth", "2", "-draw",
                        "polyline " + " ".join(f"{x_of(p):.1f},{y_of(e):.1f}" for p, e in curve)]
        for power, c, vbat, efficiency in transistors:
            if c != corner:
                continue
            x, y = x_of(power), y_of(efficiency)
            if vbat is None:
                command += ["-fill", colour, "-stroke", colour, "-draw", f"circle {x:.1f},{y:.1f} {x + 4:.1f},{y:.1f}"]
            else:
                command += ["-fill", "none", "-stroke", colour, "-strokewidth", "2",
                            "-draw", f"rectangle {x - 4:.1f},{y - 4:.1f} {x + 4:.1f},{y + 4:.1f}"]
        command += ["-fill", "none", "-stroke", colour, "-strokewidth", "2",
                    "-draw", f"line {width - right + 12},{legend} {width - right + 40},{legend}",
                    "-stroke", "none", "-fill", "black"] + font + ["-pointsize", "11",
                    "-annotate", f"+{width - right + 46}+{legend + 4}", corner]
        legend += 18
    notes = ["line: model, N of the table", "dot: transistors, sign-off N,", "      corner's V_BAT", "square: the same at V_BAT 2.5 V"]
    for line in notes:
        command += ["-stroke", "none", "-fill", "black"] + font + ["-pointsize", "10",
                    "-annotate", f"+{width - right + 12}+{legend + 12}", line]
        legend += 16
    for index, line in enumerate(header):
        command += ["-stroke", "none", "-fill", "gray30"] + font + ["-pointsize", "9",
                    "-annotate", f"+8+{height - 42 + 13 * index}", line]
    command.append(str(path))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(path).exists():
        raise PlotError(f"magick failed: {result.stderr.strip()}")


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
