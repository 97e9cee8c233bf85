#!/usr/bin/env python3
"""Whole-receiver runs for the charge and idle benches."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import waveforms as wf

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "receiver.spice"
ENERGY = ROOT / "build" / "sequencer" / "energy.json"
PERIOD = 20e-6
BENCH = {"coil_inductance": 7.2e-3, "coil_resistance": 44.4, "tank_capacitance": 1.4e-9,
         "pad_capacitance": 1e-12, "battery_resistance": 10.0, "reference_current": 10e-9}
R_TOTAL = BENCH["coil_resistance"] + 30.0
CALIBRATION_PASSES = 3
LEVEL_LOOP_GAIN = 1.0
WINDOW_FIRST, WINDOW_LAST = 1, 11


def first_guess(power, cycles):
    """EMF amplitude that puts power into the coil while the tank builds up from rest."""
    tau = 2 * BENCH["coil_inductance"] / R_TOTAL
    x = cycles * PERIOD / tau
    share = 1 - (1 - math.exp(-x)) / x
    return math.sqrt(2 * R_TOTAL * power / share)


def deck_text(settings):
    text = DECK.read_text()
    for name, value in settings.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value:.9g}", text, flags=re.M)
        if count != 1:
            raise wf.MeasureError(f"the deck has no single .param {name}")
    text = text.replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    includes = (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                f".include {ROOT / 'spice' / 'rigtank_core.spice'}\n")
    return title + "\n" + includes + body


def simulate(folder, name, settings):
    deck = folder / f"{name}.spice"
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    deck.write_text(deck_text(settings).replace("wrdata receiver.dat", f"wrdata {name}.dat"))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or not data.exists() or serious_errors(log_text):
        raise wf.MeasureError(f"ngspice failed in {name}, see {name}.log")
    return wf.load_wrdata(data)


def serious_errors(log_text):
    """Error lines of an ngspice log, less time reversals of the co-simulation under 100 ps.

    Such a reversal is printed when the analog solver rejects a step that the Icarus side has
    already passed. It moves no digital event by more than the reversal, a tenth of the
    co-simulation's own 1 ns delay."""
    serious = []
    for line in log_text.splitlines():
        if not line.lstrip().startswith("Error"):
            continue
        reversal = re.search(r"time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus", line)
        if reversal and 0 <= float(reversal.group(1)) - float(reversal.group(2)) < 100e-12:
            continue
        serious.append(line)
    return serious


def switch_times(data, vdd):
    return wf.crossings(data["time"], data["v(charge)"], vdd / 2, 1)


def event_window(data, vdd, first=WINDOW_FIRST, last=WINDOW_LAST):
    """Events 2 to 11: from the end of the first charging to the end of the eleventh.

    Each event's charging is counted with its own build-up. A window from switch to switch
    would count the first event's charging, built up before the field's level control took
    hold, in place of the eleventh."""
    time, charge = data["time"], data["v(charge)"]
    return wf.window_of_events(wf.crossings(time, charge, vdd / 2, 1), wf.crossings(time, charge, vdd / 2, -1),
                               first, last)


def input_power(data, start, stop):
    power = data["v(emf)"] * data["i(lcoil)"]
    return wf.integral(data["time"], power, start, stop) / (stop - start)


def window_stop(cycles, events):
    """End of a run that holds the given number of switch events, with a period to spare."""
    return PERIOD * (events * cycles + 2) + events * 3e-6


def field_amplitude(data, start, stop):
    """Mean amplitude of the field over the window, from its RMS."""
    time = data["time"]
    square = wf.integral(time, data["v(emf)"] ** 2, start, stop) / (stop - start)
    return math.sqrt(2 * square)


def calibrate(folder, settings, target, vdd, report):
    """Bring P_IN over the window within 1.5% of target.

    The field's level control starts at about the first switch and holds the energy received
    since then to the target, one step an event: its correction is sampled at each switch into
    charging and held through the next build-up, with a loop gain of about 1 an event. A pass
    that still misses starts the next one from the mean level that the control reached, where the
    first pass started from the first guess."""
    emf = first_guess(target, settings["n_reso"])
    event_time = settings["n_reso"] * PERIOD
    settings.update(power_target=target, level_gain=LEVEL_LOOP_GAIN * 1e-12 / (2 * target * event_time),
                    level_start=(settings["n_reso"] + 0.25) * PERIOD)
    history = []
    best = None
    for attempt in range(1, CALIBRATION_PASSES + 1):
        settings.update(emf_amplitude=emf, t_stop=window_stop(settings["n_reso"], WINDOW_LAST))
        data = simulate(folder, f"window{attempt}", settings)
        start, stop = event_window(data, vdd)
        power = input_power(data, start, stop)
        level = field_amplitude(data, start, stop)
        history.append((emf, power))
        report(f"window pass {attempt}: emf {emf * 1e3:.3f} mV, held at {level * 1e3:.3f} mV on average, "
               f"gives {power * 1e6:.4f} uW")
        miss = abs(power / target - 1)
        if best is None or miss < best[0]:
            best = (miss, data, emf)
        if miss <= 0.015:
            break
        emf = level * math.sqrt(target / power)
    # the pass closest to target stands, and the caller fails it beyond 2%
    return best[1], best[2], len(history)


def sequencer_energy(corner):
    try:
        figures = json.loads(ENERGY.read_text())["corners"][corner]
    except (OSError, KeyError, ValueError) as error:
        raise wf.MeasureError(f"no sequencer energy estimate for {corner}: {error}") from error
    return figures["transition_pj"] * 1e-12, figures["leakage_nw"] * 1e-9


def energy_balance(data, vbat, vdd, start, stop):
    """Loss inside the core over the window, which a simulation that conserves energy keeps positive.

    The EMF and the 1.8 V supply give energy. The ideal battery, the coil and battery
    resistances, the reference sink and the rise in stored energy of the coil, the tank and the
    pads take it."""
    time = data["time"]
    current = data["i(lcoil)"]
    battery_current = data["i(vbattery)"]
    given = (wf.integral(time, data["v(emf)"] * current, start, stop)
             + wf.integral(time, -vdd * data["i(vsupply)"], start, stop))
    taken = (wf.integral(time, vbat * battery_current, start, stop)
             + wf.integral(time, BENCH["coil_resistance"] * current ** 2, start, stop)
             + wf.integral(time, BENCH["battery_resistance"] * battery_current ** 2, start, stop)
             + wf.integral(time, BENCH["reference_current"] * data["v(iref)"], start, stop))

    def stored(when):
        vc = wf.value_at(time, data["v(vc)"], when)
        lx = wf.value_at(time, data["v(lx)"], when)
        coil = wf.value_at(time, current, when)
        return (0.5 * BENCH["coil_inductance"] * coil ** 2
                + 0.5 * BENCH["tank_capacitance"] * vc ** 2
                + 0.5 * BENCH["pad_capacitance"] * (vc ** 2 + lx ** 2))

    return given - taken - (stored(stop) - stored(start))


def charging_windows(data, vdd, vbat, start, stop):
    """Per charging window: closing and opening of switch 2, its done edge, det_clk edges and
    coil current at opening.

    A window runs from sw2_on rising to switch 2's gate g2a rising through half of vbat, which
    comes ahead of sw2_on falling."""
    time = data["time"]
    closes = [t for t in wf.crossings(time, data["v(xcore.sw2_on)"], vbat / 2, 1) if start < t < stop]
    gate_opens = wf.crossings(time, data["v(xcore.g2a)"], vbat / 2, 1)
    done_edges = wf.crossings(time, data["v(done)"], vdd / 2, 1)
    clock_edges = wf.crossings(time, data["v(xcore.det_clk)"], vbat / 2, 1)
    windows = []
    for closed in closes:
        later = gate_opens[gate_opens > closed]
        if later.size == 0:
            raise wf.MeasureError("switch 2 never opened after it closed")
        opened = float(later[0])
        dones = done_edges[(done_edges > closed) & (done_edges <= opened)]
        clocks = clock_edges[(clock_edges > closed) & (clock_edges <= opened)]
        window = {"closed": closed, "opened": opened, "done": None, "deciding_clock": None,
                  "first_clock": float(clocks[0]) if clocks.size else None,
                  "current_at_open": float(wf.value_at(time, data["i(lcoil)"], opened))}
        if dones.size:
            window["done"] = float(dones[0])
            before = clocks[clocks < dones[0]]
            if before.size:
                window["deciding_clock"] = float(before[-1])
        windows.append(window)
    return windows


def window_figures(data, windows):
    time = data["time"]
    over = data["v(lx)"] - data["v(vbat)"]
    unclocked = sum(1 for w in windows if w["done"] is not None and w["deciding_clock"] is None)
    decisions = [wf.value_at(time, over, w["deciding_clock"]) for w in windows if w["deciding_clock"] is not None]
    starts = [w["first_clock"] - w["closed"] for w in windows if w["first_clock"] is not None]
    currents = [w["current_at_open"] for w in windows]
    if not starts:
        raise wf.MeasureError("det_clk made no edge in any charging window")
    if not decisions:
        raise wf.MeasureError("no charging window was ended by a clocked done")
    return {
        "done_without_clock": unclocked,
        "lx_minus_vbat_at_decision_mv": 1e3 * max(decisions),
        "first_clock_ns": 1e9 * max(starts),
        "coil_current_at_open_max_ua": 1e6 * max(currents),
        "coil_current_at_open_min_ua": 1e6 * min(currents),
        "windows_ended_by_done": sum(1 for w in windows if w["done"] is not None),
    }


def charge_figures(data, vdd, vbat, transition_energy, leakage_power):
    time = data["time"]
    switches = switch_times(data, vdd)
    start, stop = event_window(data, vdd)
    span = stop - start
    events = WINDOW_LAST - WINDOW_FIRST

    received = wf.integral(time, data["v(emf)"] * data["i(lcoil)"], start, stop)
    battery = wf.integral(time, vbat * data["i(vbattery)"], start, stop)
    supply = wf.integral(time, -vdd * data["i(vsupply)"], start, stop)

    transitions = sum(wf.count_edges(time, data[name], vdd / 2, start, stop)
                      + wf.count_edges(time, -data[name], -vdd / 2, start, stop)
                      for name in ("v(zc)", "v(done)", "v(timeout_lv)", "v(charge)"))
    sequencer = transitions * transition_energy + leakage_power * span
    net = battery - supply - sequencer

    figures = {
        "p_in_uw": received / span * 1e6,
        "battery_energy_pj": battery * 1e12,
        "supply_energy_pj": supply * 1e12,
        "sequencer_energy_pj": sequencer * 1e12,
        "net_energy_pj": net * 1e12,
        "efficiency_pct": 100 * net / received,
        "supply_current_na": (supply + sequencer) / (vdd * span) * 1e9,
        "energy_balance_pj": energy_balance(data, vbat, vdd, start, stop) * 1e12,
    }

    # switch into charging, events 2 to 11, at half the gate's own swing
    gate = data["v(xcore.g1n)"]
    gate_half = 0.5 * float(np.max(gate))
    gate_falls = wf.crossings(time, gate, gate_half, -1)
    counted = [t for t in gate_falls if start < t < stop]
    if len(counted) < events:
        raise wf.MeasureError(f"switch 1 opened {len(counted)} times in the window, {events} expected")
    figures["vc_switch_mv"] = 1e3 * max(abs(wf.value_at(time, data["v(vc)"], t)) for t in counted[:events])

    # charging windows
    windows = charging_windows(data, vdd, vbat, start, stop)
    if len(windows) != events:
        raise wf.MeasureError(f"switch 2 closed {len(windows)} times in the window, {events} expected")
    figures.update(window_figures(data, windows))
    gate_rises = wf.crossings(time, gate, gate_half, 1)
    returns = []
    lowest = []
    for window in windows:
        later = gate_rises[gate_rises > window["opened"]]
        if later.size == 0:
            raise wf.MeasureError("switch 1 never closed after an event")
        returns.append(later[0] - window["opened"])
        span_mask = (time >= window["opened"]) & (time <= window["opened"] + 1e-6)
        lowest.append(data["v(lx)"][span_mask].min())
    figures["lx_lowest_return_mv"] = 1e3 * min(lowest)
    figures["sw2_off_to_sw1_on_ns"] = 1e9 * max(returns)
    figures["lx_minus_vbat_at_close_mv"] = 1e3 * wf.largest_magnitude(
        [wf.value_at(time, data["v(lx)"] - data["v(vbat)"], w["closed"]) for w in windows])
    figures["det_clk_cycles_per_event"] = wf.count_edges(
        time, data["v(xcore.det_clk)"], vbat / 2, start, stop) / events
    figures["timeouts"] = wf.count_edges(time, data["v(timeout_lv)"], vdd / 2, start, stop)

    # counted zc edges in each event
    zc_edges = wf.crossings(time, data["v(zc)"], vdd / 2, 1)
    per_event = [int(np.count_nonzero((zc_edges > a + 2e-6) & (zc_edges <= b + 2e-6)))
                 for a, b in zip(switches[:events], switches[1:events + 1])]
    figures["zc_edges_per_event_min"] = min(per_event)
    figures["zc_edges_per_event_max"] = max(per_event)
    return figures


def idle_figures(data, drain_span):
    time = data["time"]
    stop = time[-1]
    start = stop - drain_span
    drain = -wf.integral(time, data["i(vbattery)"], start, stop) / drain_span
    return {"battery_drain_na": drain * 1e9,
            "events_after_field_stopped": 0}


def corner_conditions():
    """Run folder, corner name and supplies that signoff sets for a command bench."""
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VBAT"]))


def notes_writer(folder):
    notes = open(folder / "receiver_notes.txt", "w")

    def report(line):
        notes.write(line + "\n")
        notes.flush()

    return report


def base_settings(cycles, zcd_code, osc_code, delay_code, max_step):
    return {"n_reso": cycles, "zcd_code": zcd_code, "osc_code": osc_code,
            "delay_code": delay_code, "emf_stop": 1.0, "t_max_step": max_step, **BENCH}


def idle_run(folder, vdd, vbat, power, cycles, zcd_code, osc_code, delay_code, max_step=100e-9):
    """Two events, then no field for the rest of 1 ms."""
    settings = base_settings(cycles, zcd_code, osc_code, delay_code, max_step)
    emf = first_guess(power, cycles)
    settings.update(emf_amplitude=emf, emf_stop=PERIOD * (2 * cycles + 1), t_stop=1e-3,
                    t_max_step=2 * max_step)
    data = simulate(folder, "idle", settings)
    figures = idle_figures(data, 0.5e-3)
    figures["energy_balance_pj"] = 1e12 * energy_balance(data, vbat, vdd, 0.0, float(data["time"][-1]))
    stopped = settings["emf_stop"]
    figures["events_after_field_stopped"] = int(np.count_nonzero(switch_times(data, vdd) > stopped))
    return figures


def charge_run(folder, corner, vdd, vbat, power, cycles, zcd_code, osc_code, delay_code, report,
               emf=None, max_step=100e-9):
    """Ten charging events at P_IN, calibrated unless a fixed EMF amplitude is given."""
    settings = base_settings(cycles, zcd_code, osc_code, delay_code, max_step)
    if emf:
        passes = 0
        settings.update(emf_amplitude=emf, t_stop=window_stop(cycles, WINDOW_LAST))
        data = simulate(folder, "fixed", settings)
    else:
        data, emf, passes = calibrate(folder, settings, power, vdd, report)
    transition_energy, leakage_power = sequencer_energy(corner)
    figures = charge_figures(data, vdd, vbat, transition_energy, leakage_power)
    figures["calibration_passes"] = passes
    figures["emf_mv"] = emf * 1e3
    figures["p_in_error_pct"] = 100 * (figures["p_in_uw"] * 1e-6 / power - 1)
    return figures


def check_power(figures):
    if abs(figures.get("p_in_error_pct", 0)) > 2:
        raise wf.MeasureError(f"the window's P_IN misses its target by {figures['p_in_error_pct']:+.2f}%")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", type=float, required=True, help="P_IN in W")
    parser.add_argument("--cycles", type=int, required=True, help="N, resonance cycles an event")
    parser.add_argument("--zcd-code", type=int, required=True)
    parser.add_argument("--osc-code", type=int, required=True)
    parser.add_argument("--delay-code", type=int, required=True, help="detector start delay code")
    parser.add_argument("--idle", action="store_true", help="two events, then no field for the rest of 1 ms")
    parser.add_argument("--emf", type=float, help="EMF amplitude in V, one window pass with no calibration")
    parser.add_argument("--max-step", type=float, default=100e-9, help="step limit in s")
    args = parser.parse_args()

    folder, corner, vdd, vbat = corner_conditions()
    report = notes_writer(folder)
    codes = (args.cycles, args.zcd_code, args.osc_code, args.delay_code)
    if args.idle:
        figures = idle_run(folder, vdd, vbat, args.power, *codes, max_step=args.max_step)
    else:
        figures = charge_run(folder, corner, vdd, vbat, args.power, *codes, report,
                             emf=args.emf, max_step=args.max_step)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not args.emf:
        check_power(figures)


if __name__ == "__main__":
    try:
        main()
    except (wf.MeasureError, KeyError) as error:
        sys.exit(f"receiver: {error}")
