#!/usr/bin/env python3
"""Figures of one flow run, printed as "name = number".

Usage: figures.py TIMING_LOG ROUTE_METRICS POWER_LOG [FINISH_METRICS]
"""

import json
import math
import re
import sys

VDD = 1.8
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def corner_slacks(text):
    """Worst slack in ns for each check and corner, from the lines timing.tcl prints."""
    found = {}
    for check, corner, value in re.findall(rf"^slack (setup|hold) (\w+) ({NUMBER}) ns$", text, re.MULTILINE):
        if (check, corner) in found:
            raise ReportError(f"two {check} slacks for corner {corner}")
        found[check, corner] = float(value)
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in found:
                raise ReportError(f"no {check} slack for corner {corner}")
            # an empty timing graph reads as a huge slack, which must not pass
            if not math.isfinite(found[check, corner]) or abs(found[check, corner]) > 1e6:
                raise ReportError(f"{check} slack at {corner} is {found[check, corner]}")
    return found


def route_violations(metrics):
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise ReportError("the route metrics hold no count of detailed-route violations")
    return value


def total_power(text):
    """Total power in W from the Total row of report_power."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                      text, re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"the power report has {len(rows)} Total rows, not one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"the power report's Total row does not add up: {rows[0]}")
    unannotated = unannotated_pins(text)
    others = [pin for pin in unannotated if not pin.endswith("/DIODE")]
    if others:
        raise ReportError(f"pins without activity from the VCD: {' '.join(others[:5])}")
    return total


def unannotated_pins(text):
    """Pins that the VCD left without activity, from report_activity_annotation."""
    count = re.findall(r"^unannotated\s+(\d+)$", text, re.MULTILINE)
    if len(count) != 1:
        raise ReportError("the power log has no activity annotation summary")
    listing = re.search(r"^Unannotated pins:\n((?: \S+\n)*)", text, re.MULTILINE)
    pins = listing.group(1).split() if listing else []
    if len(pins) != int(count[0]):
        raise ReportError(f"{count[0]} pins unannotated, {len(pins)} listed")
    return pins


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(str(error)) from None


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        slacks = corner_slacks(read(argv[1]))
        violations = route_violations(read_json(argv[2]))
        current_ua = total_power(read(argv[3])) / VDD * 1e6
        finish = read_json(argv[4]) if len(argv) == 5 else {}
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks['setup', corner]:.3f} ns, "
              f"hold slack {slacks['hold', corner]:.3f} ns")
    counts = {name: finish.get(f"finish__design__instance__count__{key}") for name, key in (
        ("cells", "stdcell"), ("taps", "class:tap_cell"), ("flops", "class:sequential_cell"),
        ("gates", "class:clock_gate_cell"), ("clock buffers", "class:clock_buffer"))}
    if None not in counts.values():
        print(", ".join(f"{name} {value}" for name, value in counts.items()))
    print(f"setup_slack_ns = {min(slacks['setup', corner] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold', corner] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_ua = {current_ua:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
