#!/usr/bin/env python3
"""Settings table of the timed model (N and the codes at each P_IN) and the tracker's table,
chosen at each field."""

import argparse
import csv
import math
import random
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

# fixed-field runs are shorter, because no calibration pass precedes them and the search needs
# only their ranking
FIELD_EVENTS = 6
# troughs at which a setting can run N cycles and meet the 80 mV limit at some zero-crossing code
TROUGH_RANGE_MV = (230.0, 950.0)

# limits of a qualifying setting
OPEN_CURRENT_UA = 30.0
VC_AT_SWITCH_MV = 80.0
SUPPLY_NA = 300.0
# at the power of the specification's abs(V_C) row, 80 mV less the comparator's 15 mV offset budget
ROW_POWER_UW = 2.0
VC_AT_SWITCH_ROW_MV = 65.0
# A window leaves up to V_BAT / L (T_clk + decision + opening) in the coil, 35.6 uA at ff and
# 3.0 V with ring code 6 and 30.5 uA with code 8, so slower ring codes are not searched.
LOWEST_RING_CODE = 8
# settings this close at the worst corner are ranked by the typical corner
TIE_POINTS = 0.1

# peak detector levels V_L(k) = 0.25 V x 2^(k/4), k = 0 to 7
LEVEL_BASE = 0.25
READINGS = range(8)
# least ratio between the field where N + 1 rises to N and the field where N falls to N + 1
HYSTERESIS = 1.12
# the peak detector's level error that the table must bear
LEVEL_ERROR = 0.1
# the generator's level cases: a common error, and each level moved on its own by up to 3%
LEVEL_MOVE = 0.03
LEVEL_DRAWS = (1, 2, 3)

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
FIELD_POINT_FIELDS = ["field_mv", *POINT_FIELDS[1:]]
SETTING_FIELDS = ["n_reso", "zcd_code", "osc_code", "delay_code"]
FIELD_CHOICE_FIELDS = ["field_mv", *SETTING_FIELDS, "worst_efficiency_pct", "worst_corner", "searched_n", "status"]
TABLE_FIELDS = ["n_reso", "own_field_mv", "own_trough_mv", "band", "reading", "reading_field_mv", "next_n",
                "zcd_code", "osc_code", "delay_code", "codes_for", "code_field_mv", "codes_from_mv"]
CHECK_FIELDS = ["corner", "levels", "power_uw", "emf_mv", "reversals", "settle_events", "settled", "timeouts",
                "not_done", "n_sequence", "status"]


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
    osc = {code for code in osc or () if code >= LOWEST_RING_CODE}
    if not zcd or not osc:
        raise SweepError("no zero-crossing or ring code has figures at every corner")
    return sorted(zcd), sorted(osc)


def typical(corner):
    return corner.startswith("tt")


def classify(returncode, output, n_reso, corner, events=EVENTS):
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
    if any(name not in figures for name in needed) or len(records) != events:
        return point
    if figures["windows_ended_by_done"] + figures["timeouts"] != events:
        return point
    point.update({name: figures[name] for name in needed})
    # the first event builds up from rest, so the troughs and cycle counts are read after it
    point["trough_mv"] = sum(record["trough_mv"] for record in records[1:]) / (events - 1)
    if figures["timeouts"] == events:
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
    if (power == ROW_POWER_UW and point.get("vc_at_switch_mv") is not None
            and point["vc_at_switch_mv"] > VC_AT_SWITCH_ROW_MV and "vc_at_switch" not in point["limits"]):
        point["limits"].append("vc_at_switch")
    return point


def run_field_point(model, params, field, corner, n_reso, zcd, osc, guess=None):
    """One window at a fixed field (EMF in mV), no calibration."""
    arguments = [f"+params={params}", f"+emf_mv={field:.6g}", f"+n_reso={n_reso}", f"+zcd_code={zcd}",
                 f"+osc_code={osc}", f"+delay_code={DELAY_CODE}", f"+events={FIELD_EVENTS}", "+records",
                 *tracker_check.STEPS]
    result = subprocess.run(["vvp", "-n", str(model), *arguments], capture_output=True, text=True)
    point = classify(result.returncode, result.stdout + result.stderr, n_reso, corner, FIELD_EVENTS)
    point.update(field_mv=field, corner=corner, n_reso=n_reso, zcd_code=zcd, osc_code=osc, delay_code=DELAY_CODE)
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


def by_setting(points, value, key="power_uw"):
    """The points at one power (or one field, key field_mv), by setting and corner."""
    settings = {}
    for point in points:
        if point.get(key) == value:
            settings.setdefault(setting_of(point), {})[point["corner"]] = point
    return settings


def typical_efficiency(at_corners):
    point = next((p for corner, p in at_corners.items() if typical(corner)), None)
    efficiency = None if point is None else point.get("efficiency_pct")
    return -math.inf if efficiency is None else efficiency


def outranks(candidate, best):
    """Whether (assessment, typical efficiency) candidate ranks above best."""
    (qualifies, shortcomings, worst, _), typical_here = candidate
    (best_qualifies, best_shortcomings, best_worst, _), best_typical = best
    if (qualifies, -shortcomings) != (best_qualifies, -best_shortcomings):
        return (qualifies, -shortcomings) > (best_qualifies, -best_shortcomings)
    if math.isfinite(worst) and math.isfinite(best_worst) and abs(worst - best_worst) <= TIE_POINTS:
        return typical_here > best_typical
    return worst > best_worst


def best_setting(settings, corners, only_qualifying):
    """Setting of the highest rank, the first in (N, codes) order among equals."""
    best = None
    for setting in sorted(settings):
        assessment = assess(settings[setting], corners)
        if only_qualifying and not assessment[0]:
            continue
        here = (assessment, typical_efficiency(settings[setting]))
        if best is None or outranks(here, best[2]):
            best = (setting, assessment, here)
    return None if best is None else best[:2]


def choose(points, key="power_uw"):
    """At each power (or field), the qualifying setting with the highest worst-corner efficiency, or None."""
    corners = sorted({point["corner"] for point in points})
    choices = {}
    for value in sorted({point[key] for point in points}):
        best = best_setting(by_setting(points, value, key), corners, only_qualifying=True)
        if best is None:
            choices[value] = None
            continue
        (n_reso, zcd, osc, delay), (_, _, worst, worst_corner) = best
        choices[value] = {"n_reso": n_reso, "zcd_code": zcd, "osc_code": osc, "delay_code": delay,
                          "worst_efficiency_pct": worst, "worst_corner": worst_corner}
    return choices


def closest(points, value, key="power_uw"):
    """The setting that misses the fewest limits, for a power (or field) where none meets them
    all, with what it misses."""
    corners = sorted({point["corner"] for point in points})
    best = best_setting(by_setting(points, value, key), corners, only_qualifying=False)
    if best is None:
        return None
    (n_reso, zcd, osc, delay), (_, _, worst, worst_corner) = best
    at_corners = by_setting(points, value, key)[best[0]]
    missed = [f"{point['status']} at {corner}" for corner, point in sorted(at_corners.items()) if point["status"] != "ok"]
    missed += [f"{limit} at {corner}" for corner, point in sorted(at_corners.items()) for limit in point["limits"]]
    missed += [f"no run at {corner}" for corner in corners if corner not in at_corners]
    return {"n_reso": n_reso, "zcd_code": zcd, "osc_code": osc, "delay_code": delay,
            "worst_efficiency_pct": worst, "worst_corner": worst_corner, "missed": missed}


def candidates(points, value, corners, count=CANDIDATES, key="power_uw"):
    """The N that run cleanly at every corner with the best worst-corner efficiency, whatever the
    limits that depend on the codes."""
    ranked = []
    for setting, at_corners in by_setting(points, value, key).items():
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
    """Runs of the model, each setting at every corner, kept by (power, corner, setting), or by
    (field, corner, setting) for fixed-field runs."""

    def __init__(self, model, corners, jobs, key="power_uw"):
        self.model, self.corners, self.jobs, self.key = model, corners, jobs, key
        self.points = {}

    def run(self, settings):
        todo = {}
        for value, n_reso, zcd, osc in settings:
            for corner in sorted(self.corners):
                key = (value, corner, n_reso, zcd, osc)
                if key not in self.points and key not in todo:
                    todo[key] = self.guess(value, corner, n_reso)
        runner = run_point if self.key == "power_uw" else run_field_point

        def one(key):
            value, corner, n_reso, zcd, osc = key
            return runner(self.model, self.corners[corner], value, corner, n_reso, zcd, osc, guess=todo[key])

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for key, point in zip(todo, pool.map(one, todo)):
                self.points[key] = point
        return len(todo)

    def guess(self, value, corner, n_reso):
        """EMF of an earlier run at the same power, corner and N, to start the calibration."""
        if self.key != "power_uw":
            return None
        for (p, c, n, *_), point in self.points.items():
            if (p, c, n) == (value, corner, n_reso) and point.get("emf_mv"):
                return point["emf_mv"]
        return None

    def best_code(self, value, n_reso, settings):
        at = {s: a for s, a in by_setting(self.points.values(), value, self.key).items() if s in settings}
        best = best_setting(at, sorted(self.corners), only_qualifying=False)
        return best[0]


def search(model, corners, jobs, report=print, key="power_uw", values=POWERS, n_lists=None):
    """Every N at middle codes, then the zero-crossing and ring codes of the best few N.

    The settings table searches at each power. The tracker's search runs the same stages at each
    field (key field_mv), over the N listed for it in n_lists."""
    zcd_codes, osc_codes = codes_at_every_corner(corners)
    zcd_middle = zcd_codes[len(zcd_codes) // 2]
    osc_middle = min(osc_codes, key=lambda code: (abs(code - 8), code))
    runs = Search(model, corners, jobs, key)
    started = time.monotonic()
    where = "power" if key == "power_uw" else "field"
    n_lists = n_lists or {v: list(N_RANGE) for v in values}

    count = runs.run([(v, n, zcd_middle, osc_middle) for v in values for n in n_lists[v]])
    report(f"every N at each {where}, zero-crossing code {zcd_middle}, ring code {osc_middle}: {count} runs, "
           f"{time.monotonic() - started:.0f} s")
    chosen_n = {v: candidates(runs.points.values(), v, sorted(corners), key=key) for v in values}

    # zero-crossing codes on a coarse grid, then beside the best
    grid = sorted(set(zcd_codes[::2]) | {zcd_codes[-1]})
    count = runs.run([(v, n, z, osc_middle) for v in values for n in chosen_n[v] for z in grid])
    best_zcd = {}
    for v in values:
        for n in chosen_n[v]:
            best_zcd[v, n] = runs.best_code(v, n, {(n, z, osc_middle, DELAY_CODE) for z in grid})[1]
    count += runs.run([(v, n, z, osc_middle) for (v, n), best in best_zcd.items() for z in neighbours(zcd_codes, best)])
    for (v, n) in best_zcd:
        best_zcd[v, n] = runs.best_code(v, n, {(n, z, osc_middle, DELAY_CODE) for z in zcd_codes})[1]
    report(f"zero-crossing codes at each {where}: {count} runs, {time.monotonic() - started:.0f} s")

    # ring codes at that zero-crossing code, then the zero-crossing codes beside it again
    count = runs.run([(v, n, best_zcd[v, n], o) for (v, n) in best_zcd for o in osc_codes])
    best_osc = {(v, n): runs.best_code(v, n, {(n, best_zcd[v, n], o, DELAY_CODE) for o in osc_codes})[2]
                for (v, n) in best_zcd}
    count += runs.run([(v, n, z, best_osc[v, n]) for (v, n) in best_zcd for z in neighbours(zcd_codes, best_zcd[v, n])])
    report(f"ring codes at each {where}: {count} runs, {time.monotonic() - started:.0f} s")
    return list(runs.points.values()), (zcd_codes, osc_codes), chosen_n


def level_mv(k):
    return 1e3 * LEVEL_BASE * 2 ** (k / 4)


def reading_of(trough_mv):
    """The search's reading of a trough at the nominal levels. Level 0 is never compared."""
    return max([k for k in READINGS if k > 0 and trough_mv >= level_mv(k)], default=0)


def hold_bands(fits, own, table_fields, default_n):
    """Hold band (lowest and highest reading held) of each N, and the field at which each N rises
    from N + 1.

    N falls to N + 1 below its fall field and N + 1 rises to N at or above its rise field, each a
    level's field at that N, and the rise field is at least HYSTERESIS times the fall field. At a
    given field V_N grows by about one level from N to N + 1, so bands of two readings throughout
    left no hysteresis between neighbours, and a field where both readings sent N away hunted.

    The strongest field where the settings table runs N + 1 must stay at N + 1 with the levels
    10% high or low, because at a fixed field one cycle fewer loses far more than one more. Above
    the default N that bounds the rise field, which leaves the search from reset free to reach the
    lower N of stronger fields; at and below it, the fall field."""
    margin = (1 + LEVEL_MOVE) / (1 - LEVEL_ERROR)
    levels = [k for k in READINGS if k > 0]

    def field(n, k):
        return field_at(fits[n], level_mv(k))

    def first(n, test, default):
        return next((k for k in levels if test(field(n, k))), default)

    fall, rise = {}, {}
    for n in N_RANGE[:-1]:
        strongest = max(table_fields.get(n + 1, [own[n + 1]])) * margin
        if n + 1 <= default_n:
            bound = field(n + 1, first(n + 1, lambda f: f > strongest, levels[-1]))
            fall[n] = max((k for k in levels if field(n, k) * HYSTERESIS <= bound), default=levels[0])
            least = max(bound, field(n, fall[n]) * HYSTERESIS)
        else:
            fall[n] = first(n, lambda f: f > strongest, levels[-1])
            least = field(n, fall[n]) * HYSTERESIS
        rise[n + 1] = first(n + 1, lambda f: f >= least, None)
    bands = {}
    for n in N_RANGE:
        low = fall.get(n, 0)
        high = READINGS[-1] if rise.get(n) is None else rise[n] - 1
        if low > high:
            raise SweepError(f"N = {n} holds no reading (band {low} to {high})")
        bands[n] = (low, high)
    return bands, {n: math.inf if k is None else field(n, k) for n, k in rise.items()}


def n_for_field(rise, field):
    """The highest N that holds a field from above: the largest N whose rise field exceeds it."""
    return max((n for n in N_RANGE if field < rise.get(n, math.inf)), default=N_RANGE[0])


def geometric_mean(values):
    values = list(values)
    return math.exp(sum(math.log(v) for v in values) / len(values))


def trough_fit(points, n_reso):
    """V_N against the field at N, a line in log-log through every clean run at N (both in mV).
    V_N follows the field, not the P_IN at that N, which grows with N at a given field."""
    pairs = [(math.log(p["emf_mv"]), math.log(p["trough_mv"])) for p in points
             if p["n_reso"] == n_reso and p["status"] == "ok" and p.get("emf_mv") and p.get("trough_mv")]
    if len({x for x, _ in pairs}) < 2:
        raise SweepError(f"fewer than two fields with a clean run at N = {n_reso} give its trough")
    mean_x = sum(x for x, _ in pairs) / len(pairs)
    mean_y = sum(y for _, y in pairs) / len(pairs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in pairs) / sum((x - mean_x) ** 2 for x, _ in pairs)
    if not slope > 0:
        raise SweepError(f"the trough at N = {n_reso} does not grow with the field")
    return mean_y - slope * mean_x, slope


def trough_at(fit, emf_mv):
    intercept, slope = fit
    return math.exp(intercept + slope * math.log(emf_mv))


def field_at(fit, trough_mv):
    intercept, slope = fit
    return math.exp((math.log(trough_mv) - intercept) / slope)


def setting(choice):
    return choice["n_reso"], choice["zcd_code"], choice["osc_code"], choice["delay_code"]


def row_fields(choices, points):
    """EMF of each table power's row setting at each corner, in mV."""
    fields = {}
    for power, choice in choices.items():
        for point in points:
            if point["power_uw"] == power and setting_of(point) == setting(choice) and point.get("emf_mv"):
                fields.setdefault(power, {})[point["corner"]] = point["emf_mv"]
        if power not in fields:
            raise SweepError(f"no field for the setting at {power:g} uW")
    return fields


def field_grid(choices, points):
    """The fields of the tracker's search in mV: each table power's own field (its row's setting,
    a geometric mean over the corners) and the geometric means between neighbouring powers."""
    own = [geometric_mean(at.values()) for _, at in sorted(row_fields(choices, points).items())]
    grid = own + [math.sqrt(a * b) for a, b in zip(own, own[1:])]
    return sorted(round(field, 3) for field in grid)


def plausible_n(fits, grid):
    """At each field, the N whose trough lets it run N cycles and meet the switch limit at some
    code. An N plausible nowhere is run at the field where its trough comes closest, so every N
    has codes of its own."""
    low, high = TROUGH_RANGE_MV
    lists = {field: [n for n in N_RANGE if low <= trough_at(fits[n], field) <= high] for field in grid}
    for n in N_RANGE:
        if not any(n in listed for listed in lists.values()):
            field = nearest(grid, field_at(fits[n], math.sqrt(low * high)))
            lists[field] = sorted(lists[field] + [n])
    return lists


def nearest(values, value):
    return min(values, key=lambda v: (abs(math.log(v / value)), v))


def field_choices(field_points, choices, points):
    """At each field, the settings table's row whose own field is nearest, the stronger of two
    equally near.

    The tracker aims at the setting that the settings table gives the power which that field
    delivers at it. A setting chosen afresh at each field by its worst corner took the longest N
    that ff favours, several points below the table at ss and tt, and N spans the tracker could
    not climb within 16 events."""
    own = {power: geometric_mean(at.values()) for power, at in row_fields(choices, points).items()}
    corners = sorted({p["corner"] for p in field_points})
    result = {}
    for field in sorted({p["field_mv"] for p in field_points}):
        power = min(own, key=lambda p: (abs(math.log(own[p] / field)), -p))
        choice = {name: choices[power][name] for name in ("n_reso", "zcd_code", "osc_code", "delay_code")}
        at_corners = by_setting(field_points, field, "field_mv").get(setting(choice), {})
        qualifies, _, worst, worst_corner = assess(at_corners, corners)
        choice.update(power_uw=power, worst_efficiency_pct=worst, worst_corner=worst_corner,
                      missed=[] if qualifies else [f"the {power:g} uW row's setting misses a limit or a corner at this field"])
        result[field] = choice
    return result


def own_fields(chosen):
    """The field where each N is chosen (a geometric mean over those fields), and log-linear in N
    between and beyond those, so that own fields fall as N rises."""
    own = {}
    for n in N_RANGE:
        fields = [f for f, m in chosen.items() if m == n]
        if fields:
            own[n] = geometric_mean(fields)
    anchors = sorted(own.items())
    if len(anchors) < 2:
        raise SweepError("fewer than two N have a field of their own")
    for n in N_RANGE:
        if n in own:
            continue
        pair = next(((a, b) for a, b in zip(anchors, anchors[1:]) if a[0] < n < b[0]), None)
        if pair is None:
            pair = anchors[:2] if n < anchors[0][0] else anchors[-2:]
        (n0, f0), (n1, f1) = pair
        own[n] = math.exp(math.log(f0) + (n - n0) * math.log(f1 / f0) / (n1 - n0))
    return own


def codes_at(field_points, searched, corners, n, field):
    """The best codes at N for a field: those of the nearest field that searched N's codes, or of
    the nearest field with any run at N."""
    fields = [f for f, listed in searched.items() if n in listed]
    if not fields:
        fields = sorted({p["field_mv"] for p in field_points if p["n_reso"] == n})
    if not fields:
        return None
    where = nearest(fields, field)
    best = best_setting({s: a for s, a in by_setting(field_points, where, "field_mv").items() if s[0] == n},
                        corners, False)
    return best[0][1:], where


def row_settings_at_fields(found, choices, corners, grid, jobs, model=MODEL):
    """Fixed-field runs of every settings-table row's setting at every field where the search did
    not run it, so that the setting a field is aimed at is judged on runs, not on runs missing."""
    have = {(p["field_mv"], setting_of(p), p["corner"]) for p in found}
    runs = sorted({(field, setting(choice), corner) for field in grid for choice in choices.values()
                   for corner in corners} - have)

    def run(item):
        field, (n_reso, zcd, osc, _), corner = item
        return run_field_point(model, corners[corner], field, corner, n_reso, zcd, osc)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, runs))


def build_table(choices, points, field_points, searched):
    """The tracker's table: for each N its own field, its hold band and, for each reading, the
    next N and the codes.

    A reading implies a field at its N. Below the band N rises by one. Above it N falls to the N
    of the weakest field the reading allows, so a fall never overshoots by more than the levels'
    error, and one that stops short is finished by the next search. The codes are the best at N
    for the reading's own field while N holds, and for the fields of the readings that lead to N
    from another N otherwise."""
    if DEFAULT_POWER not in choices:
        raise SweepError(f"no row at {DEFAULT_POWER:g} uW for the defaults")
    corners = sorted({p["corner"] for p in field_points})
    fits = {n: trough_fit(points + field_points, n) for n in N_RANGE}
    fields = field_choices(field_points, choices, points)
    chosen = {f: c["n_reso"] for f, c in fields.items()}
    own = own_fields(chosen)
    table_fields = {}
    for power, at in row_fields(choices, points).items():
        table_fields.setdefault(choices[power]["n_reso"], []).append(geometric_mean(at.values()))
    bands, rise = hold_bands(fits, own, table_fields, choices[DEFAULT_POWER]["n_reso"])

    rows = {}
    for n in N_RANGE:
        low, high = bands[n]
        entries = []
        for reading in READINGS:
            implied = field_at(fits[n], level_mv(reading + 0.5))
            if low <= reading <= high:
                following = n
            elif reading < low:
                following = min(15, n + 1)
            else:
                following = max(1, min(n_for_field(rise, field_at(fits[n], level_mv(reading))), n - 1))
            entries.append({"reading": reading, "field_mv": implied, "next": following})
        rows[n] = {"n_reso": n, "emf_mv": own[n], "trough_mv": trough_at(fits[n], own[n]), "band": low,
                   "top": high, "entries": entries}

    # readings that lead to each N from another, with the field each implies there
    arrivals = {}
    for n, row in rows.items():
        for entry in row["entries"]:
            if entry["next"] != n:
                reading = entry["reading"]
                weakest = field_at(fits[n], level_mv(reading)) if reading > row["top"] else entry["field_mv"]
                arrivals.setdefault((entry["next"], reading), []).append(weakest)
    # where the nearest settings-table row has this N, its own codes, so that the tracker settles on
    # exactly the table's setting; elsewhere the best codes at N for the field
    row_own = {power: geometric_mean(at.values()) for power, at in row_fields(choices, points).items()}
    for n, row in rows.items():
        for entry in row["entries"]:
            held = row["band"] <= entry["reading"] <= row["top"]
            origin = arrivals.get((n, entry["reading"]))
            entry["codes_for"] = "held" if held or not origin else "arrival"
            entry["code_field_mv"] = entry["field_mv"] if held or not origin else geometric_mean(origin)
            power = min(row_own, key=lambda p: (abs(math.log(row_own[p] / entry["code_field_mv"])), -p))
            if choices[power]["n_reso"] == n:
                entry["zcd_code"], entry["osc_code"], entry["delay_code"] = (
                    choices[power]["zcd_code"], choices[power]["osc_code"], choices[power]["delay_code"])
                entry["codes_from_mv"] = row_own[power]
                entry["codes_for"] = "row"
                continue
            found = codes_at(field_points, searched, corners, n, entry["code_field_mv"])
            if found is None:
                raise SweepError(f"no fixed-field run at N = {n}")
            (entry["zcd_code"], entry["osc_code"], entry["delay_code"]), entry["codes_from_mv"] = found

    # reset holds the 2 uW row, read at its own field
    default = choices[DEFAULT_POWER]
    default_field = geometric_mean(row_fields(choices, points)[DEFAULT_POWER].values())
    default_reading = reading_of(trough_at(fits[default["n_reso"]], default_field))
    entry = rows[default["n_reso"]]["entries"][default_reading]
    entry.update(zcd_code=default["zcd_code"], osc_code=default["osc_code"], delay_code=default["delay_code"],
                 codes_for="reset", code_field_mv=default_field, codes_from_mv=default_field)
    return {"default": default["n_reso"], "default_reading": default_reading, "rows": rows, "fields": fields,
            "powers": {p: {**choices[p], "emf_mv": geometric_mean(row_fields(choices, points)[p].values())}
                       for p in sorted(choices)}}


def entry_codes(table, corners, jobs, model=MODEL, report=print):
    """The codes of every entry that no settings-table row gives: the best at N for the entry's
    own field over the corners, from fixed-field runs at each zero-crossing code with the settings
    table's ring code.

    Codes taken from the nearest field that had searched N's codes came from fields far from the
    entry's own where N is rarely chosen, and ran N = 8 at 1 uW with zero-crossing code 11, seven
    points below the settings table."""
    zcd_codes, _ = codes_at_every_corner(corners)
    rings = [row["osc_code"] for row in table["powers"].values()]
    ring = max(set(rings), key=rings.count)
    work = {}
    for n, row in table["rows"].items():
        for entry in row["entries"]:
            if entry["codes_for"] not in ("row", "reset"):
                work.setdefault((n, round(entry["code_field_mv"], 3)), []).append(entry)
    runs = [(n, field, zcd, corner) for (n, field) in sorted(work) for zcd in zcd_codes for corner in sorted(corners)]
    started = time.monotonic()

    def run(item):
        n, field, zcd, corner = item
        return item, run_field_point(model, corners[corner], field, corner, n, zcd, ring)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(pool.map(run, runs))
    for (n, field), entries in work.items():
        settings = {}
        for zcd in zcd_codes:
            for corner in corners:
                point = done[n, field, zcd, corner]
                settings.setdefault(setting_of(point), {})[corner] = point
        best = best_setting(settings, sorted(corners), False)
        if best is None:
            raise SweepError(f"no run at N = {n} and {field:g} mV")
        for entry in entries:
            _, entry["zcd_code"], entry["osc_code"], entry["delay_code"] = best[0]
            entry["codes_from_mv"] = field
            entry["codes_for"] += " searched"
    report(f"codes of {len(work)} table entries: {len(runs)} runs, {time.monotonic() - started:.0f} s")


def table_rows(table):
    """table.csv, a row for each N and reading."""
    rows = []
    for n, row in sorted(table["rows"].items()):
        for entry in row["entries"]:
            rows.append({"n_reso": n, "own_field_mv": f"{row['emf_mv']:.2f}", "own_trough_mv": f"{row['trough_mv']:.1f}",
                         "band": f"{row['band']}-{row['top']}", "reading": entry["reading"],
                         "reading_field_mv": f"{entry['field_mv']:.2f}", "next_n": entry["next"],
                         **{name: entry[name] for name in ("zcd_code", "osc_code", "delay_code", "codes_for")},
                         "code_field_mv": f"{entry['code_field_mv']:.2f}", "codes_from_mv": f"{entry['codes_from_mv']:.2f}"})
    return rows


def field_rises(fields):
    """Each step up in field at which the chosen N rises."""
    rows = sorted((field, choice["n_reso"]) for field, choice in fields.items())
    return [f"the chosen N rises from {n0} at {f0:g} mV to {n1} at {f1:g} mV"
            for (f0, n0), (f1, n1) in zip(rows, rows[1:]) if n1 > n0]


def joined(values):
    return ",".join(str(v) for v in values)


def listing(table):
    """The table as the model lists it with +table, the digest's input."""
    lines = []
    for n, row in sorted(table["rows"].items()):
        entries = row["entries"]
        lines.append(f"table_n n_reso={n} band={row['band']} top={row['top']} next={joined(e['next'] for e in entries)} "
                     f"zcd_code={joined(e['zcd_code'] for e in entries)} osc_code={joined(e['osc_code'] for e in entries)} "
                     f"delay_code={joined(e['delay_code'] for e in entries)}")
    lines += [f"table_power power_uw={power:.4g} n_reso={row['n_reso']} zcd_code={row['zcd_code']} "
              f"osc_code={row['osc_code']} delay_code={row['delay_code']} emf_mv={row['emf_mv']:.4g}"
              for power, row in table["powers"].items()]
    return lines


def case_function(name, kind, argument, arms):
    lines = [f"function automatic {kind} {name}(input int {argument});", f"    case ({argument})"]
    lines += [f"        {key:2}: return {value};" for key, value in arms]
    lines += [f"        default: return 0;", "    endcase", "endfunction", ""]
    return lines


def reading_function(name, rows, field):
    lines = [f"function automatic int {name}(input int n, input int reading);", "    int value [8];", "    case (n)"]
    lines += [f"        {n:2}: value = '{{{', '.join(f'{e[field]:2}' for e in row['entries'])}}};"
              for n, row in sorted(rows.items())]
    lines += ["        default: value = '{0, 0, 0, 0, 0, 0, 0, 0};", "    endcase", "    return value[reading];",
              "endfunction", ""]
    return lines


def table_text(table, header, source):
    rows = table["rows"]
    powers = list(table["powers"].items())
    lines = [f"// {line}" for line in header]
    lines += ["//", "// N  field mV  V_N mV  band  next N, zero-crossing and ring codes for readings 0 to 7"]
    for n, row in sorted(rows.items()):
        entries = row["entries"]
        columns = ["   ".join(" ".join(f"{e[name]:2}" for e in entries) for name in ("next", "zcd_code", "osc_code"))]
        lines.append(f"// {n:2}  {row['emf_mv']:7.2f}  {row['trough_mv']:6.1f}  {row['band']}-{row['top']}   "
                     + columns[0])
    lines += ["", f'localparam string TABLE_SOURCE = "{source}";',
              f'localparam string TABLE_DIGEST = "{tracker_check.table_digest(listing(table))}";',
              f"localparam int TABLE_DEFAULT_N = {table['default']};",
              f"localparam int TABLE_DEFAULT_READING = {table['default_reading']};",
              f"localparam int TABLE_POWERS = {len(powers)};", ""]
    lines += ["// lowest and highest reading of the hold band"]
    lines += case_function("table_band", "int", "n", [(n, row["band"]) for n, row in sorted(rows.items())])
    lines += case_function("table_top", "int", "n", [(n, row["top"]) for n, row in sorted(rows.items())])
    lines += ["// by N and reading, readings 0 to 7 from the left"]
    for field, name in (("next", "table_next"), ("zcd_code", "table_zcd"), ("osc_code", "table_osc"),
                        ("delay_code", "table_delay")):
        lines += reading_function(name, rows, field)
    lines += ["// the rows chosen at each power"]
    lines += case_function("table_power_uw", "real", "row", [(k, f"{p:g}") for k, (p, _) in enumerate(powers)])
    for field, name in (("n_reso", "table_power_n"), ("zcd_code", "table_power_zcd"), ("osc_code", "table_power_osc"),
                        ("delay_code", "table_power_delay")):
        lines += case_function(name, "int", "row", [(k, row[field]) for k, (_, row) in enumerate(powers)])
    lines += case_function("table_power_emf_mv", "real", "row",
                           [(k, f"{row['emf_mv']:.4g}") for k, (_, row) in enumerate(powers)])
    return "\n".join(lines).rstrip("\n") + "\n"


def level_cases():
    """(common error, each level's own error or None, name) of the generator's check."""
    cases = [(level, None, f"{level:g}") for level in tracker_check.LEVELS]
    for index, seed in enumerate(LEVEL_DRAWS):
        draw = random.Random(seed)
        moves = [round(draw.uniform(-LEVEL_MOVE, LEVEL_MOVE), 4) for _ in READINGS]
        level = tracker_check.LEVELS[index % len(tracker_check.LEVELS)]
        cases.append((level, moves, f"{level:g} draw {seed}"))
    return cases


def check_table(choices, points, corners, jobs, model=MODEL):
    """Auto runs from reset at every table power and between them, at every corner with the
    levels at -10%, 0 and +10% and with each level moved on its own. Any change of N that
    reverses the one before fails the table."""
    runs = []
    for corner in sorted(corners):
        emf = {power: at[corner] for power, at in row_fields(choices, points).items() if corner in at}
        fields = [(power, emf[power]) for power in sorted(emf)]
        fields += [(math.sqrt(a * b), math.sqrt(emf[a] * emf[b])) for a, b in zip(sorted(emf), sorted(emf)[1:])]
        runs += [(corner, case, power, value) for case in level_cases() for power, value in sorted(fields)]

    def run(item):
        corner, (level, moves, name), power, emf = item
        row = {"corner": corner, "levels": name, "power_uw": f"{power:.3g}", "emf_mv": f"{emf:.5g}"}
        arguments = [f"+params={corners[corner]}", "+auto", f"+emf_mv={emf:.6g}", f"+level_error={level:g}",
                     f"+events={CHECK_EVENTS}", *tracker_check.STEPS]
        if moves:
            arguments.append(f"+level_moves={joined(moves)}")
        try:
            _, records = tracker_check.run_model(arguments, model=model)
            if len(records) != CHECK_EVENTS:
                raise tracker_check.CheckError(f"{len(records)} records")
        except tracker_check.CheckError as error:
            row.update(reversals="", settle_events="", settled="", timeouts="", not_done="", n_sequence="",
                       status=f"error: {error}")
            return row
        settle, settled = tracker_check.settling(records)
        count = tracker_check.reversals(records)
        row.update(reversals=count, settle_events=settle, settled=int(settled),
                   timeouts=sum(r["timeout"] for r in records), not_done=sum(1 - r["done"] for r in records),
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


def point_row(point, fields=POINT_FIELDS):
    row = {name: point.get(name, "") for name in fields}
    row["limits"] = ";".join(point["limits"])
    for name in FIGURE_FIELDS:
        if point.get(name) is not None:
            row[name] = f"{point[name]:.4f}"
    for name in COUNT_FIELDS:
        if point.get(name) is not None:
            row[name] = int(point[name])
    return row


def read_points(path, fields=POINT_FIELDS):
    """Rows of a points.csv (or field_points.csv, fields FIELD_POINT_FIELDS), every field present
    and typed."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != fields:
        raise SweepError(f"{path}: columns {reader.fieldnames}, expected {fields}")
    points = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(row[name] is None for name in fields):
            raise SweepError(f"{path} row {number}: wrong number of fields")
        try:
            point = {fields[0]: float(row[fields[0]]), "corner": row["corner"], "status": row["status"],
                     "limits": [limit for limit in row["limits"].split(";") if limit]}
            if fields[0] == "field_mv":
                point["power_uw"] = None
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
    parser.add_argument("--jobs", type=int, default=3, help="model runs at once, 1 to 8")
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args()
    if not 1 <= args.jobs <= 8:
        raise SweepError("--jobs is 1 to 8")
    if not MODEL.exists():
        raise SweepError(f"{MODEL} is missing, run make model")

    started = time.monotonic()
    corners = corner_files(args.params)
    commit = commit_state()
    header = provenance(corners, commit)
    points, codes, _ = search(MODEL, corners, args.jobs)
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

    # the tracker's table, chosen per field
    fits = {n: trough_fit(points, n) for n in N_RANGE}
    grid = field_grid(choices, points)
    found, _, searched = search(MODEL, corners, args.jobs, key="field_mv", values=grid,
                                n_lists=plausible_n(fits, grid))
    found += row_settings_at_fields(found, choices, corners, grid, args.jobs)
    field_path = args.out / "field_points.csv"
    write_csv(field_path, FIELD_POINT_FIELDS, [point_row(p, FIELD_POINT_FIELDS) for p in sorted(
        found, key=lambda p: (p["field_mv"], p["corner"], setting_of(p)))], header)
    field_points = read_points(field_path, FIELD_POINT_FIELDS)
    table = build_table(choices, points, field_points, searched)
    entry_codes(table, corners, args.jobs)
    field_rows = []
    for field, choice in sorted(table["fields"].items()):
        status = "ok" if not choice["missed"] else "no setting meets every limit, closest: " + "; ".join(choice["missed"])
        if choice["missed"]:
            problems.append(f"no setting meets every limit at {field:g} mV")
        field_rows.append({"field_mv": f"{field:g}", **{name: choice[name] for name in SETTING_FIELDS},
                           "worst_efficiency_pct": f"{choice['worst_efficiency_pct']:.3f}",
                           "worst_corner": choice["worst_corner"], "searched_n": " ".join(map(str, searched[field])),
                           "status": status})
    write_csv(args.out / "field_choice.csv", FIELD_CHOICE_FIELDS, field_rows, header)
    for row in field_rows:
        print(f"{row['field_mv']} mV: N = {row['n_reso']}, zero-crossing code {row['zcd_code']}, "
              f"ring code {row['osc_code']} ({row['status']})")
    problems += field_rises(table["fields"])
    write_csv(args.out / "table.csv", TABLE_FIELDS, table_rows(table), header)
    TABLE.write_text(table_text(table, ["generated by tools/sweep.py (make sweep), do not edit", *header,
                                        f"codes searched: zero-crossing {codes[0]}, ring {codes[1]}, delay {DELAY_CODE}",
                                        "levels V_L(k) = 250 mV x 2^(k/4); N holds the readings of its band"],
                                f"tools/sweep.py on commit {commit}"))
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    built = tracker_check.built_table(MODEL, TABLE)
    if built["digest"] != tracker_check.table_digest(listing(table)):
        raise SweepError("the rebuilt model lists another table than the one written")

    checks = check_table(choices, points, corners, args.jobs)
    write_csv(args.out / "table_check.csv", CHECK_FIELDS, checks, header)
    print(f"sweep and table check: {time.monotonic() - started:.0f} s with {args.jobs} jobs")
    failed = [row for row in checks if row["status"] != "ok"]
    if failed:
        problems.append(f"{len(failed)} of {len(checks)} table checks failed, first: {failed[0]['corner']} levels "
                        f"{failed[0]['levels']} at {failed[0]['power_uw']} uW ({failed[0]['status']}), "
                        "see doc/sweep/table_check.csv")
    if problems:
        raise SweepError(", ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (SweepError, tracker_check.CheckError) as error:
        sys.exit(f"sweep: {error}")
