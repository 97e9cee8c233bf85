#!/usr/bin/env python3
"""Settings table of the timed model: N and the codes at each P_IN, and the tracker's table."""

import argparse
import csv
import math
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import plots

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import tracker_check  # noqa: E402

MODEL = ROOT / "build" / "model" / "rigtank_model.vvp"
PARAMS = ROOT / "model" / "params"
OUT = ROOT / "doc" / "sweep"
TABLE = ROOT / "model" / "rigtank_table.svh"

POWERS = (0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6)
DEFAULT_POWER = 2.0
N_RANGE = range(1, 16)
DELAY_CODE = 2
EVENTS = 10
CANDIDATES = 3
CHECK_EVENTS = 30

# limits of a qualifying setting
OPEN_CURRENT_UA = 30.0
VC_AT_SWITCH_MV = 80.0
SUPPLY_NA = 300.0

# peak detector levels V_L(k) = 0.15 V x 2^(k/2), k = 0 to 7
LEVEL_BASE = 0.15
READINGS = range(8)

RUN_STATUSES = ("ok", "timeouts", "all_timeouts", "not_n_cycles")
FAILED_STATUSES = ("no_event", "calibration_failed", "error")
LIMITS = ("open_current", "vc_at_switch", "supply")
POINT_FIELDS = ["power_uw", "corner", "n_reso", "zcd_code", "osc_code", "delay_code", "status", "limits",
                "efficiency_pct", "p_in_uw", "emf_mv", "supply_current_na", "vc_at_switch_mv",
                "coil_current_at_open_min_ua", "coil_current_at_open_max_ua", "trough_mv",
                "windows_ended_by_done", "timeouts", "calibration_passes"]
FIGURE_FIELDS = ["efficiency_pct", "p_in_uw", "emf_mv", "supply_current_na", "vc_at_switch_mv",
                 "coil_current_at_open_min_ua", "coil_current_at_open_max_ua", "trough_mv"]
COUNT_FIELDS = ["windows_ended_by_done", "timeouts", "calibration_passes"]
N_FIELDS = ["power_uw", "corner", "n_reso", "zcd_code", "osc_code", "delay_code", "efficiency_pct",
            "windows_ended_by_done", "timeouts", "status", "limits"]
CHOICE_FIELDS = ["power_uw", "n_reso", "worst_efficiency_pct", "worst_corner", "zcd_code", "osc_code",
                 "delay_code", "status"]
TABLE_FIELDS = ["n_reso", "power_uw", "emf_mv", "trough_mv", "band", "zcd_code", "osc_code", "delay_code",
                *(f"next_{reading}" for reading in READINGS)]
CHECK_FIELDS = ["corner", "level", "power_uw", "emf_mv", "reversals", "settle_events", "settled", "timeouts",
                "n_sequence", "status"]


class SweepError(Exception):
    pass


def corner_files(folder):
    """Parameter file of each corner, CORNER.txt. example_tt.txt stands for tt while no tt file exists."""
    files = {path.stem: path for path in sorted(Path(folder).glob("*.txt")) if not path.stem.startswith("example_")}
    if not any(name.startswith("tt") for name in files):
        example = Path(folder) / "example_tt.txt"
        if example.exists():
            files["tt"] = example
    if not files:
        raise SweepError(f"no parameter file in {folder}")
    return files


def carried_codes(text):
    """Zero-crossing and ring codes whose figures a parameter file gives in full."""
    names = set(re.findall(r"^\s*([a-z_]+_code\d+)\s", text, re.M))
    zcd = {int(code) for code in range(16) if {f"zcd_delay_ns_code{code}", f"zcd_supply_na_code{code}"} <= names}
    osc = {int(code) for code in range(16)
           if {f"ring_freq_mhz_code{code}", f"ring_energy_pj_per_cycle_code{code}"} <= names}
    return zcd, osc


def codes_at_every_corner(corners):
    zcd, osc = None, None
    for corner, path in sorted(corners.items()):
        here_zcd, here_osc = carried_codes(Path(path).read_text())
        zcd = here_zcd if zcd is None else zcd & here_zcd
        osc = here_osc if osc is None else osc & here_osc
    if not zcd or not osc:
        raise SweepError("no zero-crossing or ring code has figures at every corner")
    return sorted(zcd), sorted(osc)


def typical(corner):
    return corner.startswith("tt")


def classify(returncode, output, n_reso, corner):
    """Status, limits missed and figures of one fixed-setting run."""
    point = {"status": "error", "limits": []}
    if returncode != 0:
        if "no switch into charging" in output:
            point["status"] = "no_event"
        elif "calibration failed" in output:
            point["status"] = "calibration_failed"
        return point
    try:
        figures, records = tracker_check.parse_output(output)
    except tracker_check.CheckError:
        return point
    needed = [name for name in FIGURE_FIELDS + COUNT_FIELDS if name != "trough_mv"]
    if any(name not in figures for name in needed) or len(records) != EVENTS:
        return point
    if figures["windows_ended_by_done"] + figures["timeouts"] != EVENTS:
        return point
    point.update({name: figures[name] for name in needed})
    # the first event builds up from rest, so the troughs and cycle counts are read after it
    point["trough_mv"] = sum(record["trough_mv"] for record in records[1:]) / (EVENTS - 1)
    if figures["timeouts"] == EVENTS:
        point["status"] = "all_timeouts"
    elif figures["timeouts"] > 0:
        point["status"] = "timeouts"
    elif any(abs(record["periods"] - n_reso) >= 0.5 for record in records[1:]):
        point["status"] = "not_n_cycles"
    else:
        point["status"] = "ok"
    if figures["coil_current_at_open_min_ua"] < -OPEN_CURRENT_UA or figures["coil_current_at_open_max_ua"] > OPEN_CURRENT_UA:
        point["limits"].append("open_current")
    if figures["vc_at_switch_mv"] > VC_AT_SWITCH_MV:
        point["limits"].append("vc_at_switch")
    if typical(corner) and figures["supply_current_na"] > SUPPLY_NA:
        point["limits"].append("supply")
    return point


def run_point(model, params, power, corner, n_reso, zcd, osc, guess=None):
    arguments = [f"+params={params}", f"+power={power:g}e-6", f"+n_reso={n_reso}", f"+zcd_code={zcd}",
                 f"+osc_code={osc}", f"+delay_code={DELAY_CODE}", f"+events={EVENTS}", "+records",
                 *tracker_check.STEPS]
    if guess:
        arguments.append(f"+emf_guess_mv={guess:.6g}")
    result = subprocess.run(["vvp", "-n", str(model), *arguments], capture_output=True, text=True)
    point = classify(result.returncode, result.stdout + result.stderr, n_reso, corner)
    point.update(power_uw=power, corner=corner, n_reso=n_reso, zcd_code=zcd, osc_code=osc, delay_code=DELAY_CODE)
    return point


def setting_of(point):
    return point["n_reso"], point["zcd_code"], point["osc_code"], point["delay_code"]


def assess(at_corners, corners):
    """(qualifies, shortcomings, worst efficiency, worst corner) of one setting over the corners.

    A shortcoming is a corner missing or not run cleanly, or a limit missed at a corner."""
    shortcomings = 0
    worst, worst_corner = math.inf, None
    for corner in corners:
        point = at_corners.get(corner)
        if point is None:
            shortcomings += 1
            worst, worst_corner = -math.inf, corner
            continue
        shortcomings += (point["status"] != "ok") + len(point["limits"])
        efficiency = point.get("efficiency_pct")
        if efficiency is None:
            worst, worst_corner = -math.inf, corner
        elif efficiency < worst:
            worst, worst_corner = efficiency, corner
    return shortcomings == 0, shortcomings, worst, worst_corner


def rank(assessment):
    qualifies, shortcomings, worst, _ = assessment
    return qualifies, -shortcomings, worst


def by_setting(points, power):
    settings = {}
    for point in points:
        if point["power_uw"] == power:
            settings.setdefault(setting_of(point), {})[point["corner"]] = point
    return settings


def best_setting(settings, corners, only_qualifying):
    """Setting of the highest rank, the first in (N, codes) order among equals."""
    best = None
    for setting in sorted(settings):
        assessment = assess(settings[setting], corners)
        if only_qualifying and not assessment[0]:
            continue
        if best is None or rank(assessment) > rank(best[1]):
            best = (setting, assessment)
    return best


def choose(points):
    """At each power, the qualifying setting with the highest worst-corner efficiency, or None."""
    corners = sorted({point["corner"] for point in points})
    choices = {}
    for power in sorted({point["power_uw"] for point in points}):
        best = best_setting(by_setting(points, power), corners, only_qualifying=True)
        if best is None:
            choices[power] = None
            continue
        (n_reso, zcd, osc, delay), (_, _, worst, worst_corner) = best
        choices[power] = {"n_reso": n_reso, "zcd_code": zcd, "osc_code": osc, "delay_code": delay,
                          "worst_efficiency_pct": worst, "worst_corner": worst_corner}
    return choices


def closest(points, power):
    """The setting that misses the fewest limits, for a power where none meets them all, with
    what it misses."""
    corners = sorted({point["corner"] for point in points})
    best = best_setting(by_setting(points, power), corners, only_qualifying=False)
    if best is None:
        return None
    (n_reso, zcd, osc, delay), (_, _, worst, worst_corner) = best
    at_corners = by_setting(points, power)[best[0]]
    missed = [f"{point['status']} at {corner}" for corner, point in sorted(at_corners.items()) if point["status"] != "ok"]
    missed += [f"{limit} at {corner}" for corner, point in sorted(at_corners.items()) for limit in point["limits"]]
    missed += [f"no run at {corner}" for corner in corners if corner not in at_corners]
    return {"n_reso": n_reso, "zcd_code": zcd, "osc_code": osc, "delay_code": delay,
            "worst_efficiency_pct": worst, "worst_corner": worst_corner, "missed": missed}


def candidates(points, power, corners, count=CANDIDATES):
    """The N that run cleanly at every corner with the best worst-corner efficiency, whatever the
    limits that depend on the codes."""
    ranked = []
    for setting, at_corners in by_setting(points, power).items():
        clean = all(at_corners.get(c, {}).get("status") == "ok" for c in corners)
        worst = min((at_corners[c].get("efficiency_pct") for c in corners if c in at_corners
                     and at_corners[c].get("efficiency_pct") is not None), default=-math.inf)
        ranked.append(((clean, worst), setting[0]))
    ranked.sort(key=lambda item: (item[0], -item[1]), reverse=True)
    chosen = []
    for _, n_reso in ranked:
        if n_reso not in chosen:
            chosen.append(n_reso)
    return chosen[:count]


def neighbours(codes, code):
    index = codes.index(code)
    return [codes[k] for k in (index - 1, index + 1) if 0 <= k < len(codes)]


class Search:
    """Runs of the model, each setting at every corner, kept by (power, corner, setting)."""

    def __init__(self, model, corners, jobs):
        self.model, self.corners, self.jobs = model, corners, jobs
        self.points = {}

    def run(self, settings):
        todo = {}
        for power, n_reso, zcd, osc in settings:
            for corner in sorted(self.corners):
                key = (power, corner, n_reso, zcd, osc)
                if key not in self.points and key not in todo:
                    todo[key] = self.guess(power, corner, n_reso)

        def one(key):
            power, corner, n_reso, zcd, osc = key
            return run_point(self.model, self.corners[corner], power, corner, n_reso, zcd, osc, guess=todo[key])

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for key, point in zip(todo, pool.map(one, todo)):
                self.points[key] = point
        return len(todo)

    def guess(self, power, corner, n_reso):
        """EMF of an earlier run at the same power, corner and N, to start the calibration."""
        for (p, c, n, *_), point in self.points.items():
            if (p, c, n) == (power, corner, n_reso) and point.get("emf_mv"):
                return point["emf_mv"]
        return None

    def best_code(self, power, n_reso, settings):
        at = {s: a for s, a in by_setting(self.points.values(), power).items() if s in settings}
        best = best_setting(at, sorted(self.corners), only_qualifying=False)
        return best[0]


def search(model, corners, jobs, report=print):
    """Every N at middle codes, then the zero-crossing and ring codes of the best few N."""
    zcd_codes, osc_codes = codes_at_every_corner(corners)
    zcd_middle = zcd_codes[len(zcd_codes) // 2]
    osc_middle = min(osc_codes, key=lambda code: (abs(code - 8), code))
    runs = Search(model, corners, jobs)
    started = time.monotonic()

    count = runs.run([(p, n, zcd_middle, osc_middle) for p in POWERS for n in N_RANGE])
    report(f"every N at zero-crossing code {zcd_middle}, ring code {osc_middle}: {count} runs, "
           f"{time.monotonic() - started:.0f} s")
    chosen_n = {p: candidates(runs.points.values(), p, sorted(corners)) for p in POWERS}

    # zero-crossing codes on a coarse grid, then beside the best
    grid = sorted(set(zcd_codes[::2]) | {zcd_codes[-1]})
    count = runs.run([(p, n, z, osc_middle) for p in POWERS for n in chosen_n[p] for z in grid])
    best_zcd = {}
    for p in POWERS:
        for n in chosen_n[p]:
            best_zcd[p, n] = runs.best_code(p, n, {(n, z, osc_middle, DELAY_CODE) for z in grid})[1]
    count += runs.run([(p, n, z, osc_middle) for (p, n), best in best_zcd.items() for z in neighbours(zcd_codes, best)])
    for (p, n) in best_zcd:
        best_zcd[p, n] = runs.best_code(p, n, {(n, z, osc_middle, DELAY_CODE) for z in zcd_codes})[1]
    report(f"zero-crossing codes: {count} runs, {time.monotonic() - started:.0f} s")

    # ring codes at that zero-crossing code, then the zero-crossing codes beside it again
    count = runs.run([(p, n, best_zcd[p, n], o) for (p, n) in best_zcd for o in osc_codes])
    best_osc = {(p, n): runs.best_code(p, n, {(n, best_zcd[p, n], o, DELAY_CODE) for o in osc_codes})[2]
                for (p, n) in best_zcd}
    count += runs.run([(p, n, z, best_osc[p, n]) for (p, n) in best_zcd for z in neighbours(zcd_codes, best_zcd[p, n])])
    report(f"ring codes: {count} runs, {time.monotonic() - started:.0f} s")
    return list(runs.points.values()), (zcd_codes, osc_codes)


def trough_curve(points, n_reso):
    """(EMF, V_N) in mV at N, from every run at N that ran cleanly. V_N follows the field, not the
    P_IN at that N, which grows with N at a given field."""
    pairs = sorted((point["emf_mv"], point["trough_mv"]) for point in points
                   if point["n_reso"] == n_reso and point["status"] == "ok" and point.get("trough_mv"))
    return pairs


def trough_at(curve, emf):
    """V_N at a field, log-log between the runs' fields and in proportion to the field beyond them."""
    if not curve:
        raise SweepError("no trough measured")
    if emf <= curve[0][0]:
        return curve[0][1] * emf / curve[0][0]
    if emf >= curve[-1][0]:
        return curve[-1][1] * emf / curve[-1][0]
    for (e0, v0), (e1, v1) in zip(curve, curve[1:]):
        if e0 <= emf <= e1:
            share = math.log(emf / e0) / math.log(e1 / e0) if e1 > e0 else 0.0
            return math.exp(math.log(v0) + share * math.log(v1 / v0))
    raise SweepError(f"no trough at {emf} mV")


def field_at(curve, trough_mv):
    """The field at which V_N reaches a depth, by bisection in log EMF."""
    low, high = math.log(1e-2), math.log(1e4)
    for _ in range(100):
        middle = (low + high) / 2
        if trough_at(curve, math.exp(middle)) < trough_mv:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def level_mv(k):
    return 1e3 * LEVEL_BASE * 2 ** (k / 2)


def band_of(trough_mv):
    """Lower reading of the two-reading band centred on V_N."""
    return min(6, max(0, round(2 * math.log2(trough_mv / level_mv(0))) - 1))


def geometric_mean(values):
    values = list(values)
    return math.exp(sum(math.log(v) for v in values) / len(values))


def log_linear(anchors, name):
    """A quantity given at some N, log-linear in N between them and beyond them, for N = 1 to 15.
    It must fall as N rises."""
    anchors = sorted(anchors.items())
    if len(anchors) < 2:
        raise SweepError(f"the table gives fewer than two N, so the {name} of the others is unknown")
    for (n0, v0), (n1, v1) in zip(anchors, anchors[1:]):
        if not v1 < v0:
            raise SweepError(f"the table's {name} does not fall as N rises (N = {n0} at {v0:.4g}, N = {n1} at {v1:.4g})")
    result = {}
    for n in N_RANGE:
        pair = next(((a, b) for a, b in zip(anchors, anchors[1:]) if a[0] <= n <= b[0]), None)
        if pair is None:
            pair = anchors[:2] if n < anchors[0][0] else anchors[-2:]
        (n0, v0), (n1, v1) = pair
        result[n] = math.exp(math.log(v0) + (n - n0) * math.log(v1 / v0) / (n1 - n0))
    return result


def anchors_of(choices, value):
    """Per N that the table gives, the geometric mean of a value over the powers that give it."""
    grouped = {}
    for power, choice in choices.items():
        grouped.setdefault(choice["n_reso"], []).append(value(power, choice))
    return {n: geometric_mean(values) for n, values in grouped.items()}


def powers_of_n(choices):
    """P_IN that the table gives each N from 1 to 15."""
    return log_linear(anchors_of(choices, lambda power, choice: power), "P_IN")


def fields_of_n(choices, points):
    """Field (EMF in mV) at which the table gives each N from 1 to 15: that of its rows' own
    settings, over the corners."""
    def field(power, choice):
        setting = (choice["n_reso"], choice["zcd_code"], choice["osc_code"], choice["delay_code"])
        values = [p["emf_mv"] for p in points if p["power_uw"] == power and setting_of(p) == setting
                  and p.get("emf_mv")]
        if not values:
            raise SweepError(f"no field for the setting at {power:g} uW")
        return geometric_mean(values)
    return log_linear(anchors_of(choices, field), "field")


def rises(choices):
    """Each step up in P_IN at which the chosen N rises, which leaves the tracker's table without
    one N for each field."""
    rows = sorted((power, choice["n_reso"]) for power, choice in choices.items())
    return [f"the chosen N rises from {n0} at {p0:g} uW to {n1} at {p1:g} uW"
            for (p0, n0), (p1, n1) in zip(rows, rows[1:]) if n1 > n0]


def codes_of_n(choices):
    """Codes at each N: the row's own, the larger of the two neighbouring rows' between them
    (the faster comparator and clock of the higher power), the nearest row's beyond."""
    rows = {}
    for power, choice in sorted(choices.items()):
        codes = (choice["zcd_code"], choice["osc_code"], choice["delay_code"])
        rows[choice["n_reso"]] = tuple(max(a, b) for a, b in zip(rows.get(choice["n_reso"], codes), codes))
    result = {}
    for n in N_RANGE:
        if n in rows:
            result[n] = rows[n]
            continue
        below = [m for m in rows if m < n]
        above = [m for m in rows if m > n]
        if below and above:
            result[n] = tuple(max(a, b) for a, b in zip(rows[max(below)], rows[min(above)]))
        else:
            result[n] = rows[max(below)] if below else rows[min(above)]
    return result


def build_table(choices, points):
    """The tracker's table: for each N its field, V_N there, band, codes and the next N of each
    reading, the N whose field is nearest the one the reading implies.

    A reading above the band implies the weakest field it allows (its lower level), and one below
    the band the strongest (its upper level), so a fall never overshoots by more than the levels'
    error, and a fall that stops short is finished by the next search."""
    if DEFAULT_POWER not in choices:
        raise SweepError(f"no row at {DEFAULT_POWER:g} uW for the defaults")
    power = powers_of_n(choices)
    field = fields_of_n(choices, points)
    codes = codes_of_n(choices)
    rows = {}
    for n in N_RANGE:
        curve = trough_curve(points, n)
        if not curve:
            raise SweepError(f"no clean run at N = {n} gives its trough")
        trough = trough_at(curve, field[n])
        band = band_of(trough)
        following = []
        for reading in READINGS:
            if band <= reading <= band + 1:
                following.append(n)
                continue
            implied = field_at(curve, level_mv(reading if reading > band + 1 else reading + 1))
            nearest = min(N_RANGE, key=lambda m: (abs(math.log(field[m] / implied)), m))
            following.append(max(1, min(nearest, n - 1)) if reading > band + 1 else min(15, max(nearest, n + 1)))
        zcd, osc, delay = codes[n]
        rows[n] = {"n_reso": n, "power_uw": power[n], "emf_mv": field[n], "trough_mv": trough, "band": band,
                   "zcd_code": zcd, "osc_code": osc, "delay_code": delay, "next": following}
    return {"default": choices[DEFAULT_POWER]["n_reso"], "rows": rows,
            "powers": {p: choices[p] for p in sorted(choices)}}


def listing(table):
    """The table as the model lists it with +table, the digest's input."""
    lines = [f"table_n n_reso={n} band={row['band']} zcd_code={row['zcd_code']} osc_code={row['osc_code']} "
             f"delay_code={row['delay_code']} next={','.join(str(k) for k in row['next'])}"
             for n, row in sorted(table["rows"].items())]
    lines += [f"table_power power_uw={power:.4g} n_reso={row['n_reso']} zcd_code={row['zcd_code']} "
              f"osc_code={row['osc_code']} delay_code={row['delay_code']}" for power, row in table["powers"].items()]
    return lines


def case_function(name, kind, argument, arms):
    lines = [f"function automatic {kind} {name}(input int {argument});", f"    case ({argument})"]
    lines += [f"        {key:2}: return {value};" for key, value in arms]
    lines += [f"        default: return 0;", "    endcase", "endfunction", ""]
    return lines


def table_text(table, header, source):
    rows = table["rows"]
    powers = list(table["powers"].items())
    lines = [f"// {line}" for line in header]
    lines += ["//", "// N   P_IN uW  EMF mV  V_N mV  band  zcd  osc  delay  next N for readings 0 to 7"]
    lines += [f"// {n:2}  {row['power_uw']:7.3f}  {row['emf_mv']:6.1f}  {row['trough_mv']:6.1f}  {row['band']:2}-{row['band'] + 1}  "
              f"{row['zcd_code']:3}  {row['osc_code']:3}  {row['delay_code']:5}  "
              + " ".join(f"{k:2}" for k in row["next"]) for n, row in sorted(rows.items())]
    lines += ["", f'localparam string TABLE_SOURCE = "{source}";',
              f'localparam string TABLE_DIGEST = "{tracker_check.table_digest(listing(table))}";',
              f"localparam int TABLE_DEFAULT_N = {table['default']};",
              f"localparam int TABLE_POWERS = {len(powers)};", ""]
    lines += ["// lower reading of the hold band"]
    lines += case_function("table_band", "int", "n", [(n, row["band"]) for n, row in sorted(rows.items())])
    for field, name in (("zcd_code", "table_zcd"), ("osc_code", "table_osc"), ("delay_code", "table_delay")):
        lines += case_function(name, "int", "n", [(n, row[field]) for n, row in sorted(rows.items())])
    lines += ["function automatic int table_next(input int n, input int reading);", "    int next [8];",
              "    case (n)"]
    lines += [f"        {n:2}: next = '{{{', '.join(f'{k:2}' for k in row['next'])}}};" for n, row in sorted(rows.items())]
    lines += ["        default: next = '{0, 0, 0, 0, 0, 0, 0, 0};", "    endcase", "    return next[reading];",
              "endfunction", "", "// the rows chosen at each power"]
    lines += case_function("table_power_uw", "real", "row", [(k, f"{p:g}") for k, (p, _) in enumerate(powers)])
    for field, name in (("n_reso", "table_power_n"), ("zcd_code", "table_power_zcd"), ("osc_code", "table_power_osc"),
                        ("delay_code", "table_power_delay")):
        lines += case_function(name, "int", "row", [(k, row[field]) for k, (_, row) in enumerate(powers)])
    return "\n".join(lines).rstrip("\n") + "\n"


def check_table(table, choices, points, corners, jobs, model=MODEL):
    """Auto runs from reset at every table power and between them, at every corner with the
    levels at -10%, 0 and +10%. Any change of N that reverses the one before fails the table."""
    runs = []
    for corner in sorted(corners):
        emf = {}
        for power, choice in choices.items():
            point = next(p for p in points if p["power_uw"] == power and p["corner"] == corner
                         and setting_of(p) == (choice["n_reso"], choice["zcd_code"], choice["osc_code"],
                                               choice["delay_code"]))
            emf[power] = point["emf_mv"]
        fields = [(power, emf[power]) for power in sorted(emf)]
        fields += [(math.sqrt(a * b), math.sqrt(emf[a] * emf[b])) for a, b in zip(sorted(emf), sorted(emf)[1:])]
        runs += [(corner, level, power, value) for level in tracker_check.LEVELS for power, value in sorted(fields)]

    def run(item):
        corner, level, power, emf = item
        row = {"corner": corner, "level": f"{level:g}", "power_uw": f"{power:.3g}", "emf_mv": f"{emf:.5g}"}
        try:
            _, records = tracker_check.run_model([f"+params={corners[corner]}", "+auto", f"+emf_mv={emf:.6g}",
                                                  f"+level_error={level:g}", f"+events={CHECK_EVENTS}",
                                                  *tracker_check.STEPS], model=model)
            if len(records) != CHECK_EVENTS:
                raise tracker_check.CheckError(f"{len(records)} records")
        except tracker_check.CheckError as error:
            row.update(reversals="", settle_events="", settled="", timeouts="", n_sequence="", status=f"error: {error}")
            return row
        settle, settled = tracker_check.settling(records)
        count = tracker_check.reversals(records)
        row.update(reversals=count, settle_events=settle, settled=int(settled),
                   timeouts=sum(r["timeout"] for r in records),
                   n_sequence=" ".join(str(r["n_reso"]) for r in records),
                   status="ok" if count == 0 else "reverses")
        return row

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, runs))


def commit_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        # the table is the sweep's own output, so it never counts as a change
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "model", "rtl", "tools", "bench",
                                ":!model/rigtank_table.svh"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the commit: {error}") from error
    return commit + (" with uncommitted changes to model, rtl, tools or bench" if dirty else "")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def provenance(corners, commit):
    files = []
    for corner, path in sorted(corners.items()):
        first = Path(path).read_text().splitlines()[:1]
        copied = re.fullmatch(r"# copy of (\S+), ring figures named by code", first[0]) if first else None
        note = f" (copy of {copied.group(1)}, ring figures named by code)" if copied else ""
        files.append(f"{corner} {shown(path)}{note}")
    return [f"generator: tools/sweep.py (make sweep) on commit {commit}, model build/model/rigtank_model.vvp",
            f"parameters: {', '.join(files)}"]


def wrapped(lines, width=140):
    """Header lines broken to fit under a plot."""
    return [part for line in lines for part in textwrap.wrap(line, width, subsequent_indent="    ")]


def write_csv(path, fields, rows, header):
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def point_row(point):
    row = {name: point.get(name, "") for name in POINT_FIELDS}
    row["limits"] = ";".join(point["limits"])
    for name in FIGURE_FIELDS:
        if point.get(name) is not None:
            row[name] = f"{point[name]:.4f}"
    for name in COUNT_FIELDS:
        if point.get(name) is not None:
            row[name] = int(point[name])
    return row


def read_points(path):
    """Rows of a points.csv, every field present and typed."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != POINT_FIELDS:
        raise SweepError(f"{path}: columns {reader.fieldnames}, expected {POINT_FIELDS}")
    points = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(row[name] is None for name in POINT_FIELDS):
            raise SweepError(f"{path} row {number}: wrong number of fields")
        try:
            point = {"power_uw": float(row["power_uw"]), "corner": row["corner"], "status": row["status"],
                     "limits": [limit for limit in row["limits"].split(";") if limit]}
            for name in ("n_reso", "zcd_code", "osc_code", "delay_code"):
                point[name] = int(row[name])
            if row["status"] in RUN_STATUSES:
                for name in FIGURE_FIELDS:
                    point[name] = float(row[name])
                for name in COUNT_FIELDS:
                    point[name] = int(row[name])
            elif row["status"] in FAILED_STATUSES:
                if any(row[name] for name in FIGURE_FIELDS + COUNT_FIELDS) or point["limits"]:
                    raise ValueError(f"a {row['status']} run with figures")
            else:
                raise ValueError(f"unknown status {row['status']}")
            unknown = [limit for limit in point["limits"] if limit not in LIMITS]
            if unknown:
                raise ValueError(f"unknown limit {unknown[0]}")
        except ValueError as error:
            raise SweepError(f"{path} row {number}: {error}") from error
        if not point["corner"]:
            raise SweepError(f"{path} row {number}: no corner")
        points.append(point)
    if not points:
        raise SweepError(f"{path} holds no point")
    return points


def best_at_each_n(points):
    """Per power, corner and N, the point of the setting ranked best at that N."""
    corners = sorted({p["corner"] for p in points})
    rows = []
    for power in sorted({p["power_uw"] for p in points}):
        settings = by_setting(points, power)
        for n_reso in sorted({s[0] for s in settings}):
            setting, _ = best_setting({s: a for s, a in settings.items() if s[0] == n_reso}, corners, False)
            for corner in corners:
                point = settings[setting].get(corner)
                if point is not None:
                    rows.append(point)
    return rows


def plot(path, points, choices, header):
    """Worst-corner efficiency against N at each power, the best codes found at each N."""
    corners = sorted({p["corner"] for p in points})
    series = []
    for power in sorted({p["power_uw"] for p in points}):
        settings = by_setting(points, power)
        curve = []
        for n_reso in sorted({s[0] for s in settings}):
            setting, (qualifies, _, worst, _) = best_setting({s: a for s, a in settings.items() if s[0] == n_reso},
                                                             corners, False)
            if math.isfinite(worst):
                chosen = choices.get(power) and choices[power]["n_reso"] == n_reso
                curve.append((n_reso, worst, "s" if chosen else "o" if qualifies else "x"))
        if curve:
            series.append(plots.Series(f"{power:g} uW", [n for n, _, _ in curve], [e for _, e, _ in curve],
                                       markers=[m for *_, m in curve]))
    plots.line_plot(path, series, "N, resonance cycles an event", "worst-corner efficiency, model (%)",
                    footer=wrapped(header), title="s: chosen, o: every limit met at every corner, x: a limit missed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="model runs at once, 1 to 4")
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    if not 1 <= args.jobs <= 4:
        raise SweepError("--jobs is 1 to 4")
    if not MODEL.exists():
        raise SweepError(f"{MODEL} is missing, run make model")

    started = time.monotonic()
    corners = corner_files(args.params)
    commit = commit_state()
    header = provenance(corners, commit)
    points, codes = search(MODEL, corners, args.jobs)
    args.out.mkdir(parents=True, exist_ok=True)
    points_path = args.out / "points.csv"
    write_csv(points_path, POINT_FIELDS, [point_row(p) for p in sorted(
        points, key=lambda p: (p["power_uw"], p["corner"], setting_of(p)))], header)

    points = read_points(points_path)
    write_csv(args.out / "efficiency_vs_n.csv", N_FIELDS, [{name: point_row(p)[name] for name in N_FIELDS}
                                                             for p in best_at_each_n(points)], header)
    # a power where no setting meets every limit keeps its closest setting in the table, marked,
    # so that the tracker has a row there, and the sweep fails once its records are written
    choices = choose(points)
    problems = []
    choice_rows = []
    for power, choice in choices.items():
        if choice is None:
            choice = closest(points, power)
            if choice is None:
                raise SweepError(f"no run at {power:g} uW")
            choices[power] = choice
            status = "no setting meets every limit, closest: " + "; ".join(choice["missed"])
            problems.append(f"no setting meets every limit at {power:g} uW")
        else:
            status = "ok"
        choice_rows.append({**{name: choice[name] for name in CHOICE_FIELDS if name in choice},
                            "power_uw": f"{power:g}", "status": status,
                            "worst_efficiency_pct": f"{choice['worst_efficiency_pct']:.3f}"})
    write_csv(args.out / "choice.csv", CHOICE_FIELDS, choice_rows, header)
    plot(args.out / "efficiency_vs_n.png", points, choices, header)
    for row in choice_rows:
        print(f"{row['power_uw']} uW: N = {row['n_reso']}, zero-crossing code {row['zcd_code']}, "
              f"ring code {row['osc_code']} ({row['status']})")

    problems += rises(choices)
    table = build_table(choices, points)
    write_csv(args.out / "table.csv", TABLE_FIELDS,
              [{**{name: row[name] for name in TABLE_FIELDS if not name.startswith("next_")},
                "power_uw": f"{row['power_uw']:.4g}", "emf_mv": f"{row['emf_mv']:.2f}",
                "trough_mv": f"{row['trough_mv']:.1f}",
                **{f"next_{k}": row["next"][k] for k in READINGS}} for row in table["rows"].values()], header)
    TABLE.write_text(table_text(table, ["generated by tools/sweep.py (make sweep), do not edit", *header,
                                        f"codes searched: zero-crossing {codes[0]}, ring {codes[1]}, delay {DELAY_CODE}",
                                        "levels V_L(k) = 150 mV x 2^(k/2); band b holds readings b and b + 1"],
                                f"tools/sweep.py on commit {commit}"))
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    built = tracker_check.built_table(MODEL, TABLE)
    if built["digest"] != tracker_check.table_digest(listing(table)):
        raise SweepError("the rebuilt model lists another table than the one written")

    checks = check_table(table, choices, points, corners, args.jobs)
    write_csv(args.out / "table_check.csv", CHECK_FIELDS, checks, header)
    print(f"sweep and table check: {time.monotonic() - started:.0f} s with {args.jobs} jobs")
    failed = [row for row in checks if row["status"] != "ok"]
    if failed:
        problems.append(f"{len(failed)} of {len(checks)} table checks failed, first: {failed[0]['corner']} level "
                        f"{failed[0]['level']} at {failed[0]['power_uw']} uW ({failed[0]['status']}), "
                        "see doc/sweep/table_check.csv")
    if problems:
        raise SweepError(", ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (SweepError, tracker_check.CheckError) as error:
        sys.exit(f"sweep: {error}")
