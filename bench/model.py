#!/usr/bin/env python3
"""The timed real-number model against the transistor receiver at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import op_fallbacks
import receiver
import waveforms as wf

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
MODEL = ROOT / "build" / "model" / "rigtank_model.vvp"

PARAMETERS = [
    "vdd_v", "vbat_v", "temp_c",
    "coil_inductance_h", "coil_resistance_ohm", "tank_capacitance_f", "pad_capacitance_f",
    "battery_resistance_ohm",
    "rsw1_ohm", "rsw2_ohm", "gate_energy_vbat_pj", "gate_energy_vdd_pj",
    "charge_to_sw2_on_ns", "close_delay_ns", "done_to_sw2_off_ns", "return_gap_ns",
    "arm_shallow_mv", "arm_deep_mv", "ring_vdd_static_na",
    "start_delay_ns_code0", "start_delay_ns_per_code",
    "det_decision_delay_ns", "det_offset_mv", "det_energy_pj_per_cycle",
    "timer_us", "sequencer_energy_pj", "sequencer_transition_pj", "sequencer_leakage_nw",
    "static_vdd_na", "static_vbat_na",
]

# figures held for each characterised code, zero-crossing and ring
CODED = {"zcd": ("zcd_delay_ns", "zcd_supply_na"), "osc": ("ring_freq_mhz", "ring_energy_pj_per_cycle")}
CODED_NAME = re.compile(r"^(zcd_delay_ns|zcd_supply_na|ring_freq_mhz|ring_energy_pj_per_cycle)_code(\d+)$")

MODEL_FIGURES = [
    "p_in_uw", "emf_mv", "received_energy_pj", "battery_energy_pj", "supply_energy_pj",
    "sequencer_energy_pj", "net_energy_pj", "efficiency_pct",
    "conduction_pj_per_event", "switching_pj_per_event", "control_pj_per_event",
    "windows_ended_by_done", "timeouts", "det_clk_cycles_per_event", "coil_current_at_open_ua",
    "calibration_passes",
]

EVENT_FIGURES = [
    "rsw1_ohm", "rsw2_ohm", "charge_to_sw2_on_ns", "close_delay_ns", "done_to_sw2_off_ns",
    "return_gap_ns", "start_delay_ns_code0", "start_delay_ns", "ring_freq_mhz",
    "ring_energy_pj_per_cycle", "det_energy_pj_per_cycle", "det_decision_delay_ns",
    "det_lx_minus_vbat_at_decision_mv", "det_clk_cycles_in_window", "timer_us",
    "driver_energy_vbat_pj", "driver_energy_vdd_pj", "timer_energy_pj", "ring_enable_energy_vdd_pj",
    "clocked_overhead_pj", "ring_vdd_static_na", "core_static_vdd_na", "driver_static_vbat_na",
    "ring_static_vbat_na", "det_static_vbat_na", "timer_static_vbat_na", "switch_static_vbat_na",
]
ZERO_CROSS_FIGURES = list(CODED["zcd"])
RING_FIGURES = list(CODED["osc"])
ARM_FIGURES = ["arm_shallow_mv", "arm_deep_mv"]

# unit of each name suffix: its symbols, the suffix's scale in that unit, and whether the
# symbol takes an SI prefix
UNITS = {
    "v": (("V",), 1.0, True), "mv": (("V",), 1e-3, True), "ns": (("s",), 1e-9, True),
    "us": (("s",), 1e-6, True), "pj": (("J",), 1e-12, True), "na": (("A",), 1e-9, True),
    "ua": (("A",), 1e-6, True), "ohm": (("ohm", "Ohm"), 1.0, True), "h": (("H",), 1.0, True),
    "f": (("F",), 1.0, True), "mhz": (("Hz",), 1e6, True), "uw": (("W",), 1e-6, True),
    "pc": (("C",), 1e-12, True), "c": (("C", "degC"), 1.0, False), "pct": (("%",), 1.0, False),
    "pp": (("pp",), 1.0, False),
}
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^({NUMBER})\s*([A-Za-z%]*)$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


def unit_of(name):
    """Unit that a figure's name gives its value, or None for a plain count."""
    stem = re.sub(r"_code\d+$", "", re.sub(r"_per_(event|cycle|code)$", "", name))
    return UNITS.get(stem.rsplit("_", 1)[-1].lower())


def parse_value(name, text):
    """A printed value in the unit of its name. A value that carries its own unit is converted."""
    match = VALUE.match(text.strip())
    if not match:
        raise wf.MeasureError(f"{name}: cannot read '{text}' as a number")
    number, written = float(match.group(1)), match.group(2)
    if not math.isfinite(number):
        raise wf.MeasureError(f"{name}: {text} is not finite")
    if not written:
        return number
    unit = unit_of(name)
    if unit is None:
        raise wf.MeasureError(f"{name}: a count printed with the unit '{written}'")
    symbols, scale, prefixed = unit
    for symbol in symbols:
        prefix = written[:-len(symbol)] if written.endswith(symbol) else None
        if prefix == "" or (prefixed and prefix in PREFIXES):
            return number * PREFIXES[prefix] / scale
    raise wf.MeasureError(f"{name}: unit '{written}' where {symbols[0]} is expected")


def parse_figures(text, names=None):
    """name = value lines of a log. With names, only those are read, each exactly once, and
    every other line is passed over; without, every such line must read as a figure."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or (names is not None and match.group(1) not in names):
            continue
        name, value = match.groups()
        if name in figures:
            raise wf.MeasureError(f"{name} is printed twice")
        figures[name] = parse_value(name, value)
    missing = [name for name in names or () if name not in figures]
    if missing:
        raise wf.MeasureError(f"not printed: {', '.join(missing)}")
    return figures


def codes_in(names):
    """Codes characterised for each coded figure, {"zcd": [...], "osc": [...]}, every code with both of
    its figures."""
    found = {"zcd": set(), "osc": set()}
    figures = {}
    for name in names:
        match = CODED_NAME.match(name)
        if match:
            figures.setdefault(int(match.group(2)), set()).add(match.group(1))
    for code, held in figures.items():
        for kind, pair in CODED.items():
            if held & set(pair):
                if not set(pair) <= held:
                    raise wf.MeasureError(f"code {code} has {sorted(held & set(pair))} without the rest of {pair}")
                found[kind].add(code)
    for kind in found:
        if not found[kind]:
            raise wf.MeasureError(f"no {kind} code is characterised")
    return {kind: sorted(codes) for kind, codes in found.items()}


def parameter_names(codes):
    """The parameter file's names in order: the fixed ones, then each coded figure by code."""
    names = list(PARAMETERS)
    for kind in ("zcd", "osc"):
        for figure in CODED[kind]:
            names += [f"{figure}_code{code}" for code in codes[kind]]
    return names


def format_parameters(values, comments=()):
    """The model's parameter file, one 'name value' a line in the interface's order."""
    names = parameter_names(codes_in(values))
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise wf.MeasureError(f"parameters missing: {missing}, unknown: {unknown}")
    lines = [f"# {line}" for line in comments]
    for name in names:
        value = float(values[name])
        if not math.isfinite(value):
            raise wf.MeasureError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


def read_parameters(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] in values:
            raise wf.MeasureError(f"parameter line {number} is not a single new 'name value': {line}")
        values[fields[0]] = parse_value(fields[0], fields[1])
    names = parameter_names(codes_in(values))
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise wf.MeasureError(f"parameters missing: {', '.join(missing)}; unknown: {', '.join(unknown)}")
    return values


def sequencer_energy_per_event(corner, cycles):
    """Liberty estimate for one event: zc rises and falls N times, charge and done once each,
    and the cells leak over N resonance periods."""
    transition_energy, leakage_power = receiver.sequencer_energy(corner)
    return (2 * cycles + 4) * transition_energy + leakage_power * cycles * receiver.PERIOD


def deck_text(deck, settings):
    text = deck.read_text()
    for name, value in settings.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.M)
        if count != 1:
            raise wf.MeasureError(f"{deck.name} has no single .param {name}")
    title, body = text.split("\n", 1)
    return f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n" \
           f".include {os.environ['SIGNOFF_NETLIST']}\n{body}"


def run_deck(folder, name, settings, names, timing, run_name=None):
    run_name = run_name or name
    deck = folder / f"{run_name}.spice"
    deck.write_text(deck_text(DECKS / f"{name}.spice", settings))
    started = time.monotonic()
    with open(folder / f"{run_name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    timing[run_name] = time.monotonic() - started
    log_text = (folder / f"{run_name}.log").read_text(errors="replace")
    errors = [line for line in log_text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise wf.MeasureError(f"ngspice failed in {run_name} ({errors[:1] or result.returncode}), see {run_name}.log")
    # idle currents are read right after the operating point, so it must be a converged one
    if op_fallbacks.fallbacks(log_text):
        raise wf.MeasureError(f"{run_name} reached its operating point only through the transient fallback")
    return parse_figures(log_text, names)


def coded_runs(folder, deck, code_name, codes, names, timing):
    """One run of a one-code deck for each code, its figures renamed NAME_codeK."""
    figures = {}
    for code in codes:
        printed = run_deck(folder, deck, {code_name: code}, names, timing, run_name=f"{deck}_code{code}")
        figures.update({f"{name}_code{code}": value for name, value in printed.items()})
    return figures


def block_parameters(folder, corner, vdd, vbat, temp, args, timing):
    """Block parameters at the run's codes, and at the further codes that args asks for."""
    event = run_deck(folder, "charge_event", {"delay_code": args.delay_code, "osc_code": args.osc_code},
                     EVENT_FIGURES, timing)
    zcd_codes = sorted({args.zcd_code, *args.zcd_codes})
    osc_codes = sorted({args.osc_code, *args.osc_codes})
    zero_cross = coded_runs(folder, "zero_cross", "zcd_code", zcd_codes, ZERO_CROSS_FIGURES, timing)
    # the run's own ring code is read in the charging event, under its real load
    rings = coded_runs(folder, "ring_codes", "osc_code", [c for c in osc_codes if c != args.osc_code],
                       RING_FIGURES, timing)
    rings[f"ring_freq_mhz_code{args.osc_code}"] = event["ring_freq_mhz"]
    rings[f"ring_energy_pj_per_cycle_code{args.osc_code}"] = event["ring_energy_pj_per_cycle"]
    arm = run_deck(folder, "arm_levels", {"zcd_code": args.zcd_code}, ARM_FIGURES, timing)

    bench = receiver.BENCH
    values = {
        "vdd_v": vdd, "vbat_v": vbat, "temp_c": temp,
        "coil_inductance_h": bench["coil_inductance"], "coil_resistance_ohm": bench["coil_resistance"],
        "tank_capacitance_f": bench["tank_capacitance"], "pad_capacitance_f": bench["pad_capacitance"],
        "battery_resistance_ohm": bench["battery_resistance"],
        "det_offset_mv": 0.0,
        "sequencer_energy_pj": 1e12 * sequencer_energy_per_event(corner, args.cycles),
    }
    # the settings search runs other N, whose events differ in edges and in leaking time
    transition_energy, leakage_power = receiver.sequencer_energy(corner)
    values["sequencer_transition_pj"] = 1e12 * transition_energy
    values["sequencer_leakage_nw"] = 1e9 * leakage_power
    for name in ("rsw1_ohm", "rsw2_ohm", "charge_to_sw2_on_ns", "close_delay_ns", "done_to_sw2_off_ns",
                 "return_gap_ns", "ring_vdd_static_na", "start_delay_ns_code0", "det_decision_delay_ns",
                 "det_energy_pj_per_cycle", "timer_us"):
        values[name] = event[name]
    values.update(zero_cross)
    values.update(rings)
    values.update(arm)

    # per-event energy of the charge timer and of starting and stopping the ring and detector
    # has no term of its own, so it is counted with the gates
    values["gate_energy_vbat_pj"] = (event["driver_energy_vbat_pj"] + event["timer_energy_pj"]
                                     + event["clocked_overhead_pj"])
    values["gate_energy_vdd_pj"] = event["driver_energy_vdd_pj"] + event["ring_enable_energy_vdd_pj"]
    values["start_delay_ns_per_code"] = (event["start_delay_ns"] - event["start_delay_ns_code0"]) / args.delay_code
    values["static_vdd_na"] = event["core_static_vdd_na"]
    values["static_vbat_na"] = sum(event[name] for name in (
        "driver_static_vbat_na", "ring_static_vbat_na", "det_static_vbat_na", "timer_static_vbat_na",
        "switch_static_vbat_na"))

    extra = {name: event[name] for name in (
        "det_lx_minus_vbat_at_decision_mv", "det_clk_cycles_in_window", "driver_energy_vbat_pj",
        "driver_energy_vdd_pj", "timer_energy_pj", "ring_enable_energy_vdd_pj", "clocked_overhead_pj")}
    extra[f"start_delay_ns_code{args.delay_code}"] = event["start_delay_ns"]
    return values, extra


def check_model_built():
    if not MODEL.exists():
        raise wf.MeasureError(f"{MODEL} does not exist, build it with 'make model'")


def run_model(folder, parameter_file, args):
    check_model_built()
    command = ["vvp", "-n", str(MODEL), f"+params={parameter_file}", f"+power={args.power:g}",
               f"+n_reso={args.cycles}", f"+zcd_code={args.zcd_code}", f"+osc_code={args.osc_code}",
               f"+delay_code={args.delay_code}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    failures = [line for line in (result.stdout + result.stderr).splitlines()
                if line.lstrip().upper().startswith(("FATAL", "ERROR"))]
    if result.returncode != 0 or failures:
        raise wf.MeasureError(f"the model run failed ({failures[:1] or result.returncode}), see model.log")
    figures = parse_figures(result.stdout)
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise wf.MeasureError(f"the model did not print {', '.join(missing)}, see model.log")
    return figures


def code_list(text):
    try:
        codes = [int(field) for field in text.split(",") if field]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"not a list of codes: {text}") from error
    if any(not 1 <= code <= 15 for code in codes):
        raise argparse.ArgumentTypeError(f"codes run from 1 to 15: {text}")
    return codes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", type=float, required=True, help="P_IN in W")
    parser.add_argument("--cycles", type=int, required=True, help="N, resonance cycles an event")
    parser.add_argument("--zcd-code", type=int, required=True)
    parser.add_argument("--osc-code", type=int, required=True)
    parser.add_argument("--delay-code", type=int, required=True, help="detector start delay code")
    parser.add_argument("--zcd-codes", type=code_list, default=[], help="further zero-crossing codes, 1,2,4")
    parser.add_argument("--osc-codes", type=code_list, default=[], help="further ring codes")
    parser.add_argument("--parameters-only", action="store_true",
                        help="block runs and the parameter file alone, for the settings search")
    args = parser.parse_args()
    if args.delay_code < 1:
        raise wf.MeasureError("the start delay's step per code needs a delay code of 1 or more")
    if not args.parameters_only:
        check_model_built()

    folder, corner, vdd, vbat = receiver.corner_conditions()
    temp = float(os.environ["SIGNOFF_TEMP"])
    notes = open(folder / "model_notes.txt", "w")
    timing = {}

    # block runs, one ngspice process after the other
    values, extra = block_parameters(folder, corner, vdd, vbat, temp, args, timing)
    for name, seconds in timing.items():
        notes.write(f"block run {name}: {seconds:.1f} s\n")
    notes.write(f"block runs in all: {sum(timing.values()):.1f} s\n")
    notes.flush()
    parameter_file = folder / "model_params.txt"
    parameter_file.write_text(format_parameters(values, [
        f"model parameters at {corner}, from the block runs of bench/model.py",
        f"N = {args.cycles}, zero-crossing code {args.zcd_code}, ring code {args.osc_code}, "
        f"delay code {args.delay_code}"]))
    read_parameters(parameter_file.read_text())
    if args.parameters_only:
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        return

    # model, then transistors
    started = time.monotonic()
    model = run_model(folder, parameter_file, args)
    notes.write(f"model run: {time.monotonic() - started:.1f} s\n")
    notes.flush()
    started = time.monotonic()
    transistor = receiver.charge_run(folder, corner, vdd, vbat, args.power, args.cycles, args.zcd_code,
                                     args.osc_code, args.delay_code, receiver.notes_writer(folder))
    notes.write(f"transistor receiver: {time.monotonic() - started:.1f} s\n")
    notes.close()

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    for name, value in model.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in transistor.items():
        print(f"transistor_{name} = {value:.6g}")
    print(f"efficiency_error_pp = {model['efficiency_pct'] - transistor['efficiency_pct']:.6g}")
    receiver.check_power(transistor)


if __name__ == "__main__":
    try:
        main()
    except (wf.MeasureError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
