#!/usr/bin/env python3
"""Liberty estimate of the sequencer's energy per input transition and its leakage."""

import argparse
import json
import math
import re
import statistics
import sys
from collections import Counter


class LibertyError(Exception):
    pass


def cell_block(text, name):
    match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
    if not match:
        raise LibertyError(f"cell {name} is not in the library")
    depth = 0
    for index in range(match.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[match.end():index]
    raise LibertyError(f"cell {name} has no closing brace")


def table_numbers(block, kind):
    numbers = []
    for body in re.findall(kind + r'\s*\([^)]*\)\s*\{(.*?)\}', block, flags=re.S):
        values = re.search(r'values\s*\((.*?)\)\s*;', body, flags=re.S)
        if values:
            numbers += [float(x) for x in re.findall(r'[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?', values.group(1))]
    return numbers


def cell_figures(text, name):
    block = cell_block(text, name)
    leakage = re.search(r'cell_leakage_power\s*:\s*([-+\d.eE]+)', block)
    if not leakage:
        raise LibertyError(f"cell {name} has no cell_leakage_power")
    rise = table_numbers(block, "rise_power")
    fall = table_numbers(block, "fall_power")
    if not rise or not fall:
        raise LibertyError(f"cell {name} has no internal power tables")
    # one output or clock-pin toggle: half a rise-and-fall pair
    energy = 0.5 * (statistics.median(rise) + statistics.median(fall))
    return float(leakage.group(1)), energy


def estimate(liberty_text, cell_counts, volts, net_capacitance_ff):
    units = re.search(r'leakage_power_unit\s*:\s*"1nW"', liberty_text)
    if not units:
        raise LibertyError("the library's leakage unit is not 1nW")
    leakage_nw = 0.0
    energy_pj = 0.0
    for name, count in cell_counts.items():
        leakage, energy = cell_figures(liberty_text, name)
        leakage_nw += count * leakage
        energy_pj += count * energy
    cells = sum(cell_counts.values())
    # every cell output is taken to toggle on every input transition
    energy_pj += 0.5 * cells * net_capacitance_ff * 1e-3 * volts ** 2
    return energy_pj, leakage_nw


def mapped_cells(netlist_json):
    design = json.load(netlist_json)
    counts = Counter()
    for module in design["modules"].values():
        for cell in module["cells"].values():
            if not cell["type"].startswith("sky130_fd_sc_hd__"):
                raise LibertyError(f"unmapped cell {cell['type']}")
            counts[cell["type"]] += 1
    if not counts:
        raise LibertyError("the netlist has no cells")
    return counts


def log_interpolate(cold, hot, cold_temp, hot_temp, temp):
    """Leakage between two library temperatures, taken as exponential in temperature."""
    share = (temp - cold_temp) / (hot_temp - cold_temp)
    return math.exp(math.log(cold) + share * (math.log(hot) - math.log(cold)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--corner", nargs=7, action="append", required=True,
                        metavar=("NAME", "TEMP", "VOLTS", "COLD_LIB", "COLD_TEMP", "HOT_LIB", "HOT_TEMP"))
    parser.add_argument("--net-ff", type=float, default=3.0)
    args = parser.parse_args()
    with open(args.netlist) as handle:
        counts = mapped_cells(handle)
    result = {"cells": dict(counts), "net_capacitance_ff": args.net_ff, "corners": {}}
    for name, temp, volts, cold_lib, cold_temp, hot_lib, hot_temp in args.corner:
        figures = []
        for liberty in (cold_lib, hot_lib):
            with open(liberty) as handle:
                figures.append(estimate(handle.read(), counts, float(volts), args.net_ff))
        (cold_energy, cold_leak), (hot_energy, hot_leak) = figures
        leakage = log_interpolate(cold_leak, hot_leak, float(cold_temp), float(hot_temp), float(temp))
        result["corners"][name] = {"liberty": [cold_lib.rsplit("/", 1)[-1], hot_lib.rsplit("/", 1)[-1]],
                                   "transition_pj": max(cold_energy, hot_energy), "leakage_nw": leakage}
    json.dump(result, sys.stdout, indent=1)
    print()


if __name__ == "__main__":
    try:
        main()
    except (LibertyError, OSError, KeyError, ValueError) as error:
        sys.exit(f"sequencer_energy: {error}")
