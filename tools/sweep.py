#!/usr/bin/env python3
"""Efficiency of the timed model against N at 1, 2 and 4 uW, at every corner with a parameter file."""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import plots

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "rigtank_model.vvp"
PARAMS = ROOT / "model" / "params"
OUT = ROOT / "doc" / "sweep"
EVENTS = 10
N_RANGE = range(1, 13)
OSC_CODE = 8

# the charge decks' codes at each power
CODES = {1: {"zcd_code": 2, "delay_code": 2},
         2: {"zcd_code": 8, "delay_code": 2},
         4: {"zcd_code": 4, "delay_code": 2}}

FIELDS = ["power_uw", "corner", "n_reso", "efficiency_pct", "windows_ended_by_done", "timeouts", "status"]
CHOICE_FIELDS = ["power_uw", "n_reso", "worst_efficiency_pct", "worst_corner", "zcd_code", "osc_code",
                 "delay_code", "status"]


class SweepError(Exception):
    pass


def corner_files(folder):
    """Parameter file of each corner, CORNER.txt. example_tt.txt stands for tt while no tt file exists."""
    files = {path.stem: path for path in sorted(folder.glob("*.txt")) if not path.stem.startswith("example_")}
    if not any(name.startswith("tt") for name in files):
        example = folder / "example_tt.txt"
        if example.exists():
            files["tt"] = example
    if not files:
        raise SweepError(f"no parameter file in {folder}")
    return files


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def classify(returncode, output, n_reso):
    """Status of one model run: ok, timeouts, all_timeouts, not_n_cycles, no_event, calibration_failed
    or error."""
    if returncode != 0:
        if "no switch into charging" in output:
            return "no_event", None
        if "calibration failed" in output:
            return "calibration_failed", None
        return "error", None
    figures = parse_figures(output)
    for name in ("efficiency_pct", "windows_ended_by_done", "timeouts", "resonance_cycles_per_event"):
        if name not in figures:
            return "error", None
    if figures["windows_ended_by_done"] + figures["timeouts"] != EVENTS:
        return "error", None
    if figures["timeouts"] == EVENTS:
        return "all_timeouts", figures
    if figures["timeouts"] > 0:
        return "timeouts", figures
    # an event whose counted edge is not armed in time runs a cycle more than N
    if abs(figures["resonance_cycles_per_event"] - n_reso) > 0.25:
        return "not_n_cycles", figures
    return "ok", figures


def run_point(model, params, power_uw, n_reso):
    codes = CODES[power_uw]
    command = ["vvp", "-n", str(model), f"+params={params}", f"+power={power_uw}e-6", f"+n_reso={n_reso}",
               f"+zcd_code={codes['zcd_code']}", f"+osc_code={OSC_CODE}", f"+delay_code={codes['delay_code']}",
               f"+events={EVENTS}"]
    result = subprocess.run(command, capture_output=True, text=True)
    return classify(result.returncode, result.stdout + result.stderr, n_reso)


def sweep(model, corners, jobs):
    points = [(power, corner, n) for power in sorted(CODES) for corner in sorted(corners) for n in N_RANGE]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda p: run_point(model, corners[p[1]], p[0], p[2]), points))
    rows = []
    for (power, corner, n), (status, figures) in zip(points, results):
        rows.append({
            "power_uw": power, "corner": corner, "n_reso": n,
            "efficiency_pct": "" if figures is None else f"{figures['efficiency_pct']:.3f}",
            "windows_ended_by_done": "" if figures is None else int(figures["windows_ended_by_done"]),
            "timeouts": "" if figures is None else int(figures["timeouts"]),
            "status": status})
    return rows


def read_points(path):
    """Rows of an efficiency_vs_n.csv, every field present and typed."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != FIELDS:
        raise SweepError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
    points = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(row[name] is None for name in FIELDS):
            raise SweepError(f"{path} row {number}: wrong number of fields")
        try:
            point = {"power_uw": int(row["power_uw"]), "corner": row["corner"], "n_reso": int(row["n_reso"]),
                     "status": row["status"]}
            if row["status"] in ("ok", "timeouts", "all_timeouts", "not_n_cycles"):
                point["efficiency_pct"] = float(row["efficiency_pct"])
                point["windows_ended_by_done"] = int(row["windows_ended_by_done"])
                point["timeouts"] = int(row["timeouts"])
            elif row["status"] in ("no_event", "calibration_failed", "error"):
                point["efficiency_pct"] = None
            else:
                raise ValueError(f"unknown status {row['status']}")
        except ValueError as error:
            raise SweepError(f"{path} row {number}: {error}") from error
        if not point["corner"]:
            raise SweepError(f"{path} row {number}: no corner")
        points.append(point)
    if not points:
        raise SweepError(f"{path} holds no point")
    return points


def choose(points):
    """Best N at each power: highest worst-corner efficiency, every window ended by done at every corner."""
    corners = sorted({p["corner"] for p in points})
    choices = {}
    for power in sorted({p["power_uw"] for p in points}):
        best = None
        for n in sorted({p["n_reso"] for p in points if p["power_uw"] == power}):
            at_n = {p["corner"]: p for p in points if p["power_uw"] == power and p["n_reso"] == n}
            if set(at_n) != set(corners):
                continue
            if any(p["status"] != "ok" or p["windows_ended_by_done"] != EVENTS for p in at_n.values()):
                continue
            worst = min(at_n.values(), key=lambda p: p["efficiency_pct"])
            if best is None or worst["efficiency_pct"] > best[1]["efficiency_pct"]:
                best = (n, worst)
        choices[power] = None if best is None else {"n_reso": best[0], "worst_efficiency_pct": best[1]["efficiency_pct"],
                                                    "worst_corner": best[1]["corner"]}
    return choices


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def provenance(corners):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "model", "rtl", "tools"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the commit: {error}") from error
    files = ", ".join(f"{corner} {shown(path)}"
                      + (" (the example typed by hand, no block-run file for tt yet)" if path.stem.startswith("example_") else "")
                      for corner, path in sorted(corners.items()))
    state = " with uncommitted changes to model, rtl or tools" if dirty else ""
    return [f"generator: tools/sweep.py on commit {commit}{state}, model build/model/rigtank_model.vvp",
            f"parameters: {files}"]


def write_csv(path, fields, rows, header):
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def plot(path, points, header):
    """Efficiency against N, one curve a power and corner; o where every window ended by done."""
    curves = {}
    for p in points:
        curves.setdefault((p["power_uw"], p["corner"]), []).append((p["n_reso"], p["efficiency_pct"], p["status"]))
    colours = {1: "tab:blue", 2: "tab:orange", 4: "tab:green"}
    series = []
    for (power, corner), curve in sorted(curves.items()):
        drawn = [(n, e, status) for n, e, status in sorted(curve) if e is not None]
        series.append(plots.Series(f"{power} uW, {corner}", [n for n, _, _ in drawn], [e for _, e, _ in drawn],
                                   colour=colours.get(power), line=plots.corner_style(corner)[1],
                                   markers=["o" if status == "ok" else "x" for *_, status in drawn]))
    plots.line_plot(path, series, "N, resonance cycles an event", "efficiency, model (%)", footer=header,
                    title="o: every window ended by done, x: timeouts or more cycles than N")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="model runs at once, at most 2")
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    if not 1 <= args.jobs <= 2:
        raise SweepError("--jobs is 1 or 2")
    if not MODEL.exists():
        raise SweepError(f"{MODEL} is missing, run make model")

    corners = corner_files(args.params)
    header = provenance(corners)
    rows = sweep(MODEL, corners, args.jobs)
    args.out.mkdir(parents=True, exist_ok=True)
    points_path = args.out / "efficiency_vs_n.csv"
    write_csv(points_path, FIELDS, rows, header)

    points = read_points(points_path)
    choices = choose(points)
    choice_rows = []
    for power, choice in choices.items():
        codes = CODES[power]
        row = {"power_uw": power, "zcd_code": codes["zcd_code"], "osc_code": OSC_CODE, "delay_code": codes["delay_code"]}
        if choice is None:
            row.update(n_reso="", worst_efficiency_pct="", worst_corner="", status="no N with every window ended by done")
        else:
            row.update(n_reso=choice["n_reso"], worst_efficiency_pct=f"{choice['worst_efficiency_pct']:.3f}",
                       worst_corner=choice["worst_corner"], status="ok")
        choice_rows.append(row)
    write_csv(args.out / "choice.csv", CHOICE_FIELDS, choice_rows, header)
    plot(args.out / "efficiency_vs_n.png", points, header)

    for row in choice_rows:
        print(f"{row['power_uw']} uW: N = {row['n_reso'] or 'none'} ({row['status']})")
    missing = [row["power_uw"] for row in choice_rows if row["status"] != "ok"]
    if missing:
        raise SweepError(f"no N qualifies at {', '.join(f'{p} uW' for p in missing)}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"sweep: {error}")
