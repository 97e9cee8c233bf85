#!/usr/bin/env python3
"""The tracker on the timed model at one corner, from the default settings.

With the peak detector's levels at -10%, 0 and +10%, the model runs in auto mode at 1, 1.4, 2, 2.8
and 4 uW from reset, and through a step from 1 to 4 uW and back, whose first stretch is the run
from reset at 1 uW. The field's EMF is fixed at the value that gives each P_IN with the table's own
setting for that power, found by a calibrated fixed-setting run started from the table's EMF. The
reference efficiency at that power is that run's, over its event records after the first, taken as
the tracker's are.

A segment is a stretch of a run at one field, from reset or from the first event after a step.
It is settled at event s, the last of its events whose N differs from the N that the segment ends
at (s = 0 when N never moves), and s is its events to settle. A segment whose N still moves within
its last ten events is not settled and counts its whole length as its events to settle. A reversal
is a change of N within a segment whose direction is opposite to that of the segment's previous
change of N. The efficiency after settling is the net over the received energy of the ten events
after s (the last ten events of a segment that did not settle), never counting the first event from
reset, less the reference efficiency at that power, in points.

Each figure is the worst over the level cases. Within a case, settling and efficiency take the worst
segment, and reversals, time-outs and windows not ended by done are counted over its runs.
"""

import argparse
import csv
import hashlib
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "rigtank_model.vvp"
PARAMS = ROOT / "model" / "params"
TABLE = ROOT / "model" / "rigtank_table.svh"

# a 100 ns resonance step and a 2 ns switching step move the fixed-setting efficiency by under
# 0.1 point against the model's own 20 ns and 0.5 ns, at a fifth of the run time
STEPS = ("+coarse_step_ns=100", "+fine_step_ns=2")
LEVELS = (-0.1, 0.0, 0.1)
POWERS = (1.0, 1.4, 2.0, 2.8, 4.0)
STEP_POWERS = (1.0, 4.0)
SEGMENT_EVENTS = 30
AFTER_SETTLING = 10

RECORD_FIELDS = {
    "event": int, "n_reso": int, "zcd_code": int, "osc_code": int, "delay_code": int, "pk_code": int,
    "below": int, "reading": int, "timeout": int, "done": int, "periods": float, "trough_mv": float,
    "vc_switch_mv": float, "open_ua": float, "received_pj": float, "battery_pj": float, "net_pj": float,
}
EIGHT = r"(\d+(?:,\d+){7})"
TABLE_ROW = re.compile(rf"table_n n_reso=(\d+) band=(\d+) top=(\d+) next={EIGHT} zcd_code={EIGHT} osc_code={EIGHT} delay_code={EIGHT}")
TABLE_POWER = re.compile(r"table_power power_uw=(\S+) n_reso=(\d+) zcd_code=(\d+) osc_code=(\d+) delay_code=(\d+) "
                         r"emf_mv=(\S+)")
FIGURE = re.compile(r"([a-z_0-9]+) = (\S+)")
FIGURES = ["settle_reset_events", "settle_step_up_events", "settle_step_down_events", "step_timeouts",
           "reversals", "windows_not_done", "efficiency_shortfall_pp"]


class CheckError(Exception):
    pass


def parse_record(line):
    """One 'record name=value ...' line of the model, every field present and typed."""
    fields = line.split()
    if not fields or fields[0] != "record":
        raise CheckError(f"not a record: {line}")
    record = {}
    for field in fields[1:]:
        name, equals, value = field.partition("=")
        if not equals or name not in RECORD_FIELDS or name in record:
            raise CheckError(f"unexpected field '{field}' in: {line}")
        try:
            record[name] = RECORD_FIELDS[name](value)
        except ValueError as error:
            raise CheckError(f"unreadable {name} in: {line}") from error
        if isinstance(record[name], float) and not math.isfinite(record[name]):
            raise CheckError(f"{name} is not finite in: {line}")
    missing = [name for name in RECORD_FIELDS if name not in record]
    if missing:
        raise CheckError(f"record without {', '.join(missing)}: {line}")
    return record


def parse_output(text):
    """Figures and event records of a model run. Other lines pass, except a failure."""
    figures, records = {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.upper().startswith(("FATAL", "ERROR")):
            raise CheckError(f"the model failed: {line}")
        if line.startswith("record "):
            records.append(parse_record(line))
            continue
        match = FIGURE.fullmatch(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise CheckError(f"unreadable figure: {line}") from error
    for number, record in enumerate(records, start=1):
        if record["event"] != number:
            raise CheckError(f"record {number} is numbered {record['event']}")
    return figures, records


def run_model(arguments, log=None, model=MODEL):
    """One model run, its figures and records. A failed or unparsed run raises CheckError."""
    if not Path(model).exists():
        raise CheckError(f"{model} is missing, build it with 'make model'")
    command = ["vvp", "-n", str(model), *arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log is not None:
        Path(log).write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        failure = next((line for line in text.splitlines() if "FATAL" in line or "rror" in line), "")
        raise CheckError(f"the model exited with {result.returncode}: {failure.strip() or 'no message'}")
    return parse_output(text)


def table_lines(text):
    """The table lines of a '+table' listing, in order."""
    return [line.strip() for line in text.splitlines() if line.startswith(("table_n ", "table_power "))]


def table_digest(lines):
    return hashlib.sha1("\n".join(lines).encode()).hexdigest()[:16]


def read_table(text):
    """The tracker's table from the model's '+table' listing, checked against its own digest."""
    source = re.search(r"^table_source (.+)$", text, re.M)
    digest = re.search(r"^table_digest (\S+)$", text, re.M)
    default = re.search(r"^table_default n_reso=(\d+) reading=(\d+)$", text, re.M)
    if not (source and digest and default):
        raise CheckError("the model's table listing has no source, digest or default")
    lines = table_lines(text)
    if table_digest(lines) != digest.group(1):
        raise CheckError("the model's table listing does not match its digest")
    rows, powers = {}, {}
    for line in lines:
        match = TABLE_ROW.fullmatch(line)
        if match:
            n, band, top = int(match.group(1)), int(match.group(2)), int(match.group(3))
            rows[n] = {"band": band, "top": top, **{name: [int(value) for value in match.group(k).split(",")]
                                                    for k, name in enumerate(("next", "zcd_code", "osc_code",
                                                                              "delay_code"), start=4)}}
            continue
        match = TABLE_POWER.fullmatch(line)
        if not match:
            raise CheckError(f"unreadable table line: {line}")
        try:
            power, emf = float(match.group(1)), float(match.group(6))
        except ValueError as error:
            raise CheckError(f"unreadable table line: {line}") from error
        powers[power] = {"n_reso": int(match.group(2)), "zcd_code": int(match.group(3)),
                         "osc_code": int(match.group(4)), "delay_code": int(match.group(5)), "emf_mv": emf}
    if sorted(rows) != list(range(1, 16)):
        raise CheckError(f"the table holds N = {sorted(rows)}, not 1 to 15")
    return {"source": source.group(1), "digest": digest.group(1), "default": int(default.group(1)),
            "default_reading": int(default.group(2)), "rows": rows, "powers": powers}


def built_table(model=MODEL, table_file=TABLE):
    """The table compiled into the model, which must be the one in the include file."""
    if not Path(model).exists():
        raise CheckError(f"{model} is missing, build it with 'make model'")
    result = subprocess.run(["vvp", "-n", str(model), "+table"], capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"the model did not list its table ({result.returncode})")
    table = read_table(result.stdout)
    written = re.search(r'localparam string TABLE_DIGEST = "(\w+)";', Path(table_file).read_text())
    if not written:
        raise CheckError(f"{table_file} has no TABLE_DIGEST")
    if written.group(1) != table["digest"]:
        raise CheckError(f"the model was built with another table than {table_file}, run 'make model'")
    return table


def changes(segment):
    """Signed changes of N between successive events of a segment."""
    return [b["n_reso"] - a["n_reso"] for a, b in zip(segment, segment[1:]) if b["n_reso"] != a["n_reso"]]


def reversals(segment):
    steps = changes(segment)
    return sum(1 for a, b in zip(steps, steps[1:]) if (a > 0) != (b > 0))


def settling(segment):
    """Events to settle and whether the segment settled, as the module docstring defines them."""
    if not segment:
        raise CheckError("an empty segment")
    final = segment[-1]["n_reso"]
    moved = [index for index, record in enumerate(segment, start=1) if record["n_reso"] != final]
    settle = moved[-1] if moved else 0
    if len(segment) - settle < AFTER_SETTLING:
        return len(segment), False
    return settle, True


def efficiency(records):
    received = sum(record["received_pj"] for record in records)
    if not records or received <= 0.0:
        raise CheckError("no received energy to take an efficiency over")
    return 100.0 * sum(record["net_pj"] for record in records) / received


def assess(segment, reference, first_from_reset):
    """Settling, reversals and the efficiency after settling of one segment."""
    settle, settled = settling(segment)
    start = settle if settled else len(segment) - AFTER_SETTLING
    if first_from_reset:
        start = max(start, 1)
    after = segment[start:start + AFTER_SETTLING]
    if len(after) < AFTER_SETTLING:
        raise CheckError(f"a segment of {len(segment)} events is too short to judge")
    measured = efficiency(after)
    return {"settle_events": settle, "settled": settled, "reversals": reversals(segment),
            "timeouts": sum(record["timeout"] for record in segment),
            "not_done": sum(1 for record in segment if not record["done"]),
            "final_n": segment[-1]["n_reso"], "efficiency_pct": measured, "reference_pct": reference,
            "shortfall_pp": measured - reference}


def worst(cases):
    """The figures, each the worst over the level cases."""
    figures = {}
    per_case = []
    for case in cases.values():
        reset = [s for s in case if s["kind"] == "reset"]
        up = [s for s in case if s["kind"] == "step_up"]
        down = [s for s in case if s["kind"] == "step_down"]
        if not (reset and up and down):
            raise CheckError("a level case lacks its reset runs or a step segment")
        per_case.append({
            "settle_reset_events": max(s["settle_events"] for s in reset),
            "settle_step_up_events": max(s["settle_events"] for s in up),
            "settle_step_down_events": max(s["settle_events"] for s in down),
            "step_timeouts": sum(s["timeouts"] for s in case if s["run"] == "step"),
            "reversals": sum(s["reversals"] for s in case),
            "windows_not_done": sum(s["not_done"] for s in case),
            "efficiency_shortfall_pp": min(s["shortfall_pp"] for s in case),
        })
    for name in FIGURES:
        pick = min if name == "efficiency_shortfall_pp" else max
        figures[name] = pick(case[name] for case in per_case)
    return figures


def level_name(level):
    return f"{level * 100:+.0f}pct" if level else "0pct"


def power_name(power):
    text = f"{power:g}"
    return text.replace(".", "u") if "." in text else text + "u"


def reference_runs(table, params, folder, jobs):
    """EMF and efficiency of the table's own setting at each power, calibrated."""
    def run(power):
        row = table["powers"].get(power)
        if row is None:
            raise CheckError(f"the table has no row at {power:g} uW")
        figures, records = run_model([f"+params={params}", f"+power={power:g}e-6", f"+n_reso={row['n_reso']}",
                                      f"+zcd_code={row['zcd_code']}", f"+osc_code={row['osc_code']}",
                                      f"+delay_code={row['delay_code']}", f"+emf_guess_mv={row['emf_mv']:g}",
                                      f"+events={AFTER_SETTLING + 1}", "+records", *STEPS],
                                     folder / f"reference_{power_name(power)}.log")
        for name in ("emf_mv", "efficiency_pct", "p_in_uw"):
            if name not in figures:
                raise CheckError(f"the reference run at {power:g} uW printed no {name}")
        if len(records) != AFTER_SETTLING + 1:
            raise CheckError(f"the reference run at {power:g} uW gave {len(records)} records")
        figures["window_efficiency_pct"] = figures["efficiency_pct"]
        figures["efficiency_pct"] = efficiency(records[1:])
        return power, figures

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(run, sorted(set(POWERS) | set(STEP_POWERS))))


def auto_runs(params, references, folder, jobs):
    """Every auto run at every level, from reset at each power and through the step, as
    (level, name, segments, records), each segment (kind, power, first event, events)."""
    runs = []
    low, high = STEP_POWERS
    for level in LEVELS:
        # the step run starts from reset at its low power, so that power has no run of its own
        for power in (p for p in POWERS if p != low):
            runs.append((level, f"reset_{power_name(power)}", [("reset", power, 1, SEGMENT_EVENTS)],
                         [f"+emf_mv={references[power]['emf_mv']:.6g}", f"+events={SEGMENT_EVENTS}"]))
        runs.append((level, "step", [("reset", low, 1, SEGMENT_EVENTS),
                                     ("step_up", high, SEGMENT_EVENTS + 1, SEGMENT_EVENTS),
                                     ("step_down", low, 2 * SEGMENT_EVENTS + 1, SEGMENT_EVENTS)],
                     [f"+emf_mv={references[low]['emf_mv']:.6g}", f"+step_event={SEGMENT_EVENTS}",
                      f"+step_emf_mv={references[high]['emf_mv']:.6g}", f"+return_event={2 * SEGMENT_EVENTS}",
                      f"+events={3 * SEGMENT_EVENTS}"]))

    def run(item):
        level, name, segments, arguments = item
        _, records = run_model([f"+params={params}", "+auto", f"+level_error={level:g}", *arguments, *STEPS],
                               folder / f"{name}_{level_name(level)}.log")
        expected = sum(count for *_, count in segments)
        if len(records) != expected:
            raise CheckError(f"{name} at level {level:+g} gave {len(records)} records, not {expected}")
        return level, name, segments, records

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, runs))


def segments_of(level, name, segments, records, references):
    """The run's segments, each assessed against the reference at its power."""
    result = []
    for kind, power, first, count in segments:
        assessed = assess(records[first - 1:first - 1 + count], references[power]["efficiency_pct"], first == 1)
        assessed.update(level=level, run=name, kind=kind, power_uw=power)
        result.append(assessed)
    return result


EVENT_FIELDS = ["level", "run", "power_uw", *RECORD_FIELDS]
SEGMENT_FIELDS = ["level", "run", "kind", "power_uw", "settle_events", "settled", "reversals", "timeouts",
                  "not_done", "final_n", "efficiency_pct", "reference_pct", "shortfall_pp"]


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.4g}" if isinstance(row[name], float) else row[name]
                             for name in fields})


def event_rows(runs):
    """Every record of every run, with the power of its segment."""
    for level, name, segments, records in runs:
        for kind, power, first, count in segments:
            for record in records[first - 1:first - 1 + count]:
                yield {"level": level, "run": name, "power_uw": power, **record}


def check(corner, folder, params_dir, jobs):
    params = Path(params_dir) / f"{corner}.txt"
    if not params.exists():
        raise CheckError(f"{params} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    logs = folder / "logs"
    logs.mkdir(exist_ok=True)
    started = time.monotonic()
    table = built_table()
    references = reference_runs(table, params, logs, jobs)
    runs = auto_runs(params, references, logs, jobs)
    segments = [segment for level, name, parts, records in runs
                for segment in segments_of(level, name, parts, records, references)]
    cases = {}
    for segment in segments:
        cases.setdefault(segment["level"], []).append(segment)
    figures = worst(cases)
    write_csv(folder / "tracker_events.csv", EVENT_FIELDS, event_rows(runs))
    write_csv(folder / "tracker_segments.csv", SEGMENT_FIELDS, segments)
    with open(folder / "tracker_notes.txt", "w") as notes:
        notes.write(f"corner {corner}, parameters {params}, table {table['source']} ({table['digest']})\n")
        for power, figures_at in sorted(references.items()):
            notes.write(f"reference at {power:g} uW: {table['powers'][power]}, emf {figures_at['emf_mv']:.6g} mV, "
                        f"P_IN {figures_at['p_in_uw']:.4g} uW, efficiency {figures_at['efficiency_pct']:.3f}% "
                        f"over its records, {figures_at['window_efficiency_pct']:.3f}% over its window\n")
        notes.write(f"run time {time.monotonic() - started:.1f} s with {jobs} jobs\n")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, default=PARAMS, help="folder of the corners' parameter files")
    parser.add_argument("--jobs", type=int, default=1, help="model runs at once, 1 to 4")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 4:
        raise CheckError("--jobs is 1 to 4")
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = check(corner, folder, args.params, args.jobs)
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, KeyError, OSError) as error:
        sys.exit(f"tracker_check: {error}")
