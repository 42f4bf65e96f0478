#!/usr/bin/env python3
"""Table of electrical characteristics for the datasheet, from one run of `make test`.

Usage: characteristics.py SPEC_DIR RUN OUT_RST
SPEC_DIR is build/signoff/sarzo/spec of that run, RUN names the run in the table's caption
(for example "CI run of commit 1234abc"), and OUT_RST is written (doc/characteristics.rst).
Rows, limits and units come from signoff/sarzo.toml and the limits file it includes; each
figure's source (model, schematic, schematic with the extracted array, RTL, routed netlist)
comes from the bench that made it. A row that the run did not measure is printed as such.
"""

import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "sarzo.toml")

# (row, parameter as the datasheet names it), in the datasheet's order
ROWS = [
    ("zmag_ref", "|Z| error, reference load (10 kOhm || 16.3 nF)"),
    ("phase_ref", "phase error, reference load"),
    ("zmag_6k", "|Z| error, 6 kOhm alone"),
    ("phase_6k", "phase error, 6 kOhm alone"),
    ("done_clock_ref", "clock edge of done after start"),
    ("supply_current", "analog supply current less the delivered current"),
    ("logic_current", "sequencer supply current during a measurement"),
    ("step_error", "largest sine step error, el at vmid +-0.4 V, each step's settled current"
                   " (read 0.2 us before the next step) against 10 uA sin((k + 1/2) pi/16)"),
    ("ratio_sigma", "peak-to-input current ratio, sigma/mean over mismatch"),
    ("ratio_sink", "peak-to-input current ratio while sinking, sigma/mean over mismatch"),
    ("gain_diff", "source less sink peak-to-input ratio, sigma over mismatch"),
    ("hold_error", "held peak error over its allowance (1.5% + 1.5 mV)"),
    ("zc_hyst", "comparator hysteresis, every mismatch sample"),
    ("zc_phase_ref", "comparator's phase error on the reference load's ramp, every mismatch sample"),
    ("zc_phase_6k", "comparator's phase error on the 6 kOhm staircase, every mismatch sample"),
    ("pm_peak", "phase margin, peak detector loop"),
    ("pm_v2i", "phase margin, V-to-I loop"),
    ("startup", "start-up, enable to biases within 2% and oscillator running"),
    ("powerdown_current", "supply current powered down"),
    ("osc_td", "oscillator delay that does not scale with the input"),
    ("osc_ratio50", "converter and oscillator ratio error at 50 mV"),
    ("osc_ratio400", "converter and oscillator ratio error at 400 mV"),
    ("electrode_charge", "el - vmid left by the sine as the return switch closes"),
    ("electrode_residual_corners", "el - vmid 50 us after the return switch opens"),
    ("return_leak", "open return switch leakage"),
    ("return_inject", "return switch charge injection"),
    ("guard_trip", "clock guard trip time, clock stuck"),
    ("model_char_zmag", "model |Z| error, reference load"),
    ("model_zmag", "model |Z| against the transistors, reference load"),
    ("logic_setup_slack", "sequencer worst setup slack, 5% derate"),
    ("logic_hold_slack", "sequencer worst hold slack, 5% derate"),
    ("logic_route", "sequencer detailed-route violations"),
]

CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_AGAINST_TRANSISTORS = ("zmag_diff_pct", "phase_diff_pirad")


class TableError(Exception):
    pass


def spec_rows():
    """Every [[spec]] row and [[goal]] of the configuration and its included files, by name."""
    rows = {}
    todo = [CONFIG]
    while todo:
        path = todo.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            todo.append(os.path.join(ROOT, include))
        for row in data.get("spec", []):
            rows[row["name"]] = row
        for goal in data.get("goal", []):
            rows[goal["figure"]] = dict(goal, unit="uA")
    return rows


def goal_figure(spec_dir, name):
    """A goal's figure from the run's report, or None where the run made none."""
    path = os.path.join(os.path.dirname(os.path.normpath(spec_dir)), "report.json")
    if not os.path.isfile(path):
        raise TableError(f"no report.json beside {spec_dir}")
    with open(path) as handle:
        try:
            figures = json.load(handle)["figures"]
        except (ValueError, KeyError):
            raise TableError(f"{path}: no figures")
    value = figures.get(name)
    if value is not None and not isinstance(value, (int, float)):
        raise TableError(f"{path}: {name} is not a number")
    return value


def read_values(spec_dir):
    path = os.path.join(spec_dir, "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"no values.csv in {spec_dir}")
    values = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            if set(line) != {"row", "where", "value", "unit", "netlist"}:
                raise TableError(f"values.csv: unexpected columns {sorted(line)}")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"values.csv: {line['row']} at {line['where']}: no number in {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def corner_of(where):
    corner = where.replace(",", " ").split()[0]
    if corner not in CORNERS:
        raise TableError(f"values.csv: unknown corner in {where!r}")
    return corner


def source(spec_dir, figure):
    bench, name = figure.split(".", 1)
    if bench == "model_char":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed netlist"
    # measure_ref runs its whole-circuit deck in a folder of its own
    decks = glob.glob(os.path.join(spec_dir, bench, "*", "run.sp"))
    decks += glob.glob(os.path.join(spec_dir, bench, "*", "whole", "run.sp"))
    if not decks:
        raise TableError(f"no deck of bench {bench} under {spec_dir}")
    with open(sorted(decks)[0]) as handle:
        text = handle.read()
    drawn = re.search(r"^x\S*\s.*\s(sine_array|sine_gen|sarzo_core)\s*$", text, re.M | re.I)
    origin = "schematic, array extracted" if drawn else "schematic"
    if name.startswith("model_") or name in MODEL_AGAINST_TRANSISTORS:
        return "model against " + origin
    return origin


def number(value):
    if value == 0:
        return "0"
    digits = max(3 - int(math.floor(math.log10(abs(value)))) - 1, 0)
    return f"{value:.{digits}f}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return "none"


def table(spec_dir, run):
    rows = spec_rows()
    values = read_values(spec_dir)
    lines = [".. Generated by doc/characteristics.py from values.csv of the run named below; do not edit.",
             "",
             ".. list-table:: Electrical characteristics, " + run,
             "   :header-rows: 1",
             "",
             "   * - Parameter", "     - Min", "     - Typ (tt)", "     - Max", "     - Limit",
             "     - Unit", "     - Where", "     - Source"]
    for name, label in ROWS:
        if name not in rows:
            raise TableError(f"no [[spec]] row {name} in the configuration")
        row = rows[name]
        found = values.get(name)
        if not found:
            cells = ["not measured in this run"] * 3
            where = origin = ""
        else:
            nums = [value for _, value in found]
            typical = [value for place, value in found if corner_of(place) == "tt"]
            typ = max(typical, key=abs) if typical else None
            cells = [number(min(nums)), number(typ) if typ is not None else "", number(max(nums))]
            corners = sorted({corner_of(place) for place, _ in found}, key=CORNERS.index)
            where = ", ".join(corners)
            if len(found) > len(corners):
                where += f" ({len(found)} cases)"
            origin = source(spec_dir, row["figure"])
        lines += [f"   * - {label}"] + [f"     - {cell}" for cell in cells]
        lines += [f"     - {limit(row)}", f"     - {row.get('unit', '') or ''}", f"     - {where}",
                  f"     - {origin}"]
    total = goal_figure(spec_dir, "supply_total_ua")
    goal = rows["supply_total_ua"]
    cells = ["", number(total), ""] if total is not None else ["", "not measured in this run", ""]
    lines += ["   * - supply current in all, analog and sequencer"] + [f"     - {cell}" for cell in cells]
    lines += [f"     - {limit(goal)}", "     - uA", "     - tt",
              "     - schematic, array extracted, and routed netlist"]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    spec_dir, run, out = argv[1:]
    try:
        text = table(spec_dir, run)
    except TableError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
