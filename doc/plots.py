#!/usr/bin/env python3
"""Datasheet plots from a run of `make test`: plots.py SPEC_DIR OUT_DIR [SWEEP_CSV].

SPEC_DIR is build/signoff/sarzo/spec of that run. The PNGs in doc/ are written by this script.
"""

import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.4, 3.4)
DPI = 90


def values(spec_dir):
    with open(os.path.join(spec_dir, "values.csv")) as handle:
        return list(csv.DictReader(handle))


def sine_steps(spec_dir, out_dir):
    folder = os.path.join(spec_dir, "sine_steps", "tt_vout_0.4")
    with open(os.path.join(folder, "run.log")) as handle:
        levels = [float(v) * 1e6 for v in re.findall(r"^ik\s+=\s+(\S+)", handle.read(), re.M)]
    if len(levels) != 33:
        raise SystemExit(f"sine_steps: {len(levels)} step levels in the log, not 33")
    ideal = [10 * math.sin((k + 0.5) * math.pi / 16) for k in range(32)]
    error = [(level - want) / 10 * 100 for level, want in zip(levels, ideal)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    steps = range(32)
    top.step([k * 32 for k in steps], levels[:32], where="post", label="el current, tt")
    top.plot([(k + 0.5) * 32 for k in steps], ideal, "k.", label="10 uA sin((k+1/2) pi/16)")
    top.set_ylabel("current (uA)")
    top.legend(loc="lower left", fontsize=8)
    top.grid(alpha=0.3)
    bottom.bar([(k + 0.5) * 32 for k in steps], error, width=20)
    bottom.axhline(2, color="r", lw=0.8)
    bottom.axhline(-2, color="r", lw=0.8)
    bottom.set_ylabel("error (% of peak)")
    bottom.set_xlabel("time from the first step (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Stepped sine into vmid + 0.4 V (sine_steps, tt, array extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out_dir, "sine_steps.png"), dpi=DPI)


def hold_error(rows, out_dir):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = []
        for row in rows:
            match = re.fullmatch(rf"{corner} vpeak=(\S+)", row["where"])
            if row["row"] == "hold_error" and match:
                peak = float(match.group(1))
                allowance = 0.015 * peak + 1.5e-3
                points.append((peak * 1e3, float(row["value"]) * allowance * 1e3))
        if len(points) < 4:
            raise SystemExit(f"hold_error: {len(points)} points at {corner}, not 4")
        points.sort()
        axis.plot(*zip(*points), "o-", label=corner)
    peaks = [50 + k for k in range(351)]
    axis.plot(peaks, [0.015 * p + 1.5 for p in peaks], "r", lw=0.8, label="limit")
    axis.plot(peaks, [-(0.015 * p + 1.5) for p in peaks], "r", lw=0.8)
    axis.set_xlabel("true peak (mV)")
    axis.set_ylabel("held less true peak (mV)")
    axis.set_title("Held voltage error (peak_hold, schematic)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out_dir, "hold_error.png"), dpi=DPI)


def supply(spec_dir, out_dir):
    path = os.path.join(spec_dir, "measure_ref", "tt", "supply_charge.txt")
    with open(path) as handle:
        samples = [tuple(float(v) for v in line.split()) for line in handle if line.strip()]
    if len(samples) < 1000:
        raise SystemExit(f"supply: {len(samples)} samples in {path}")
    window = 10
    times, currents = [], []
    for k in range(window, len(samples), window):
        (t0, q0), (t1, q1) = samples[k - window], samples[k]
        times.append((t0 + t1) / 2 * 1e3)
        currents.append((q1 - q0) / (t1 - t0) * 1e6)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(times, currents, lw=0.8)
    axis.axhline(12, color="r", lw=0.8, label="limit, 12 uA")
    axis.set_xlabel("time from reset (ms)")
    axis.set_ylabel("supply less delivered (uA)")
    axis.set_title("Analog supply current through one measurement, 10 us averages "
                   "(measure_ref, tt)", fontsize=9)
    axis.set_ylim(0, 13)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out_dir, "supply.png"), dpi=DPI)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    spec_dir, out_dir = argv[1], argv[2]
    sine_steps(spec_dir, out_dir)
    hold_error(values(spec_dir), out_dir)
    supply(spec_dir, out_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
