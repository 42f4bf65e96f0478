#!/usr/bin/env python3
"""Datasheet plots from a run of `make test` and the model sweep's record.

Usage: plots.py SPEC_DIR OUT_DIR SWEEP_CSV
SPEC_DIR is build/signoff/sarzo/spec of that run, and SWEEP_CSV is doc/model_sweep.csv.
The PNGs in doc/ are written by this script.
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
    path = os.path.join(spec_dir, "measure_ref", "tt", "whole", "supply_charge.txt")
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


def sweep(path, out_dir):
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle)]
    if not rows:
        raise SystemExit(f"sweep: no points in {path}")

    # |Z| error map at tt
    points = [row for row in rows if row["corner"] == "tt"]
    zmags = sorted({float(row["zmag_kohm"]) for row in points})
    lags = sorted({float(row["lag_pirad"]) for row in points})
    grid = [[math.nan] * len(zmags) for _ in lags]
    for row in points:
        grid[lags.index(float(row["lag_pirad"]))][zmags.index(float(row["zmag_kohm"]))] = \
            float(row["zmag_err_pct"])
    figure, axis = plt.subplots(figsize=SIZE)
    image = axis.imshow(grid, origin="lower", aspect="auto", cmap="RdBu_r", vmin=-8, vmax=8)
    axis.set_xticks(range(len(zmags)), [f"{z:g}" for z in zmags])
    axis.set_yticks(range(len(lags)), [f"{lag:.3g}" for lag in lags])
    for j, lag_row in enumerate(grid):
        for i, value in enumerate(lag_row):
            axis.text(i, j, f"{value:+.1f}", ha="center", va="center", fontsize=6)
    axis.set_xlabel("|Z| (kOhm)")
    axis.set_ylabel("lag (pi rad)")
    axis.set_title("Model |Z| error (%) over the sweep, tt (limit 8%)", fontsize=9)
    figure.colorbar(image)
    figure.tight_layout()
    figure.savefig(os.path.join(out_dir, "model_zmag_map.png"), dpi=DPI)

    # phase error against lag at every corner, worst over the magnitudes
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        by_lag = {}
        for row in rows:
            if row["corner"] == corner:
                lag = float(row["lag_pirad"])
                error = float(row["phase_err_pirad"])
                by_lag.setdefault(lag, []).append(error)
        if not by_lag:
            raise SystemExit(f"sweep: no points at {corner}")
        lags = sorted(by_lag)
        axis.plot(lags, [max(by_lag[lag]) for lag in lags], "o-", label=f"{corner}, highest")
        axis.plot(lags, [min(by_lag[lag]) for lag in lags], "o--", label=f"{corner}, lowest")
    axis.axhline(0.02, color="r", lw=0.8, label="limit")
    axis.axhline(-0.02, color="r", lw=0.8)
    axis.set_xlabel("lag (pi rad)")
    axis.set_ylabel("phase error (pi rad)")
    axis.set_title("Model phase error over 5 to 40 kOhm, against lag", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out_dir, "model_phase.png"), dpi=DPI)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    spec_dir, out_dir, sweep_csv = argv[1:]
    sine_steps(spec_dir, out_dir)
    hold_error(values(spec_dir), out_dir)
    supply(spec_dir, out_dir)
    sweep(sweep_csv, out_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
