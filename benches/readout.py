#!/usr/bin/env python3
"""Turn a whole-circuit run's result bits and supply averages into |Z|, phase and supply figures.

The deck writes readout.txt (one "name value" line each) into its run folder, $SIGNOFF_DIR,
and ngspice's rusage report into run.log beside it.
Usage: readout.py R_OHM C_FARAD [FILE [LOG]]   (C = 0 for a resistor alone)
"""

import math
import os
import re
import sys

CLOCK_HZ = 1e6
SINE_HZ = CLOCK_HZ / 1024
FULL_SCALE_OHM = 10e3
WIDTHS = {"zratio": 13, "phase": 12, "np": 13, "nref": 13}
FLAGS = ("done", "ovr", "nozc")
CURRENTS = ("idd_sine", "iel_sine", "idd_tail", "iel_tail", "idd_count", "iel_count")
FIRST_EDGE_S = 1e-6
MIN_FOSC_EDGES = 100


class ReadoutError(Exception):
    pass


def parse(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ReadoutError(f"line {number}: expected 'name value', got {line!r}")
        name, value = fields
        if name in values:
            raise ReadoutError(f"line {number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ReadoutError(f"line {number}: {value!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ReadoutError(f"line {number}: {name} is {value}")
    return values


def bit(values, name, vdd):
    if name not in values:
        raise ReadoutError(f"{name} is missing")
    level = values[name] / vdd
    if level < 0.1:
        return 0
    if level > 0.9:
        return 1
    raise ReadoutError(f"{name} sits at {values[name]:.3f} V, between the logic levels")


def word(values, name, width, vdd):
    return sum(bit(values, f"{name}{k}", vdd) << k for k in range(width))


def signed(value, width):
    return value - (1 << width) if value >> (width - 1) else value


def load(r_ohm, c_farad):
    """|Z| in ohms and the voltage lag in pi rad of R parallel with C at the sine frequency."""
    wrc = 2 * math.pi * SINE_HZ * r_ohm * c_farad
    return r_ohm / math.hypot(1, wrc), math.atan(wrc) / math.pi


def figures(values, r_ohm, c_farad):
    vdd = values.get("vdd")
    if vdd is None or vdd <= 0:
        raise ReadoutError("vdd is missing or not positive")
    out = {name: word(values, name, width, vdd) for name, width in WIDTHS.items()}
    out["phase"] = signed(out["phase"], WIDTHS["phase"])
    for name in FLAGS:
        out[name] = bit(values, name, vdd)

    # |Z| and phase only from a finished, valid measurement
    if out["done"] and not out["ovr"] and not out["nozc"]:
        zmag, lag = load(r_ohm, c_farad)
        out["zmag_kohm"] = out["zratio"] / 1024 * FULL_SCALE_OHM / 1e3
        out["zmag_err_pct"] = (out["zratio"] / 1024 * FULL_SCALE_OHM / zmag - 1) * 100
        out["phase_err_pirad"] = out["phase"] / 2048 - lag

    # Np against the fosc edges counted on the analog side in its window; the two edge
    # synchronisers leave each polarity one edge of slack
    if "np_analog" not in values:
        raise ReadoutError("np_analog is missing")
    out["np_edge_diff"] = out["np"] - round(values["np_analog"])

    # fosc edges closer than 1 us over the whole run, as the deck counted them
    for name in ("fosc_edges", "fosc_double_edges", "fosc_min_gap", "fosc_min_gap_at"):
        if name not in values:
            raise ReadoutError(f"{name} is missing")
    if values["fosc_edges"] < MIN_FOSC_EDGES:
        raise ReadoutError(f"only {values['fosc_edges']:g} fosc edges, so the oscillator did not run")
    if values["fosc_min_gap"] <= 0:
        raise ReadoutError("a fosc crossing that the time points show was not found")
    if values["fosc_min_gap_at"] <= 0:
        raise ReadoutError("no time for the shortest fosc gap")
    out["fosc_double_edges"] = int(values["fosc_double_edges"])
    out["fosc_min_gap_us"] = values["fosc_min_gap"] * 1e6
    out["fosc_min_gap_at_ms"] = values["fosc_min_gap_at"] * 1e3

    # clock edge on which done rose, counting the first at 1 us as clock 1
    # The deck writes 1 s when done never rose, which gives no figure.
    if "tdone" not in values:
        raise ReadoutError("tdone is missing")
    if 0 < values["tdone"] < 0.5:
        out["done_clock"] = math.floor((values["tdone"] - FIRST_EDGE_S) * CLOCK_HZ) + 1

    # supply less the current delivered into el, worst of the three phases
    for name in CURRENTS:
        if name not in values:
            raise ReadoutError(f"{name} is missing")
    for phase in ("sine", "tail", "count"):
        out[f"{phase}_ua"] = (values[f"idd_{phase}"] - values[f"iel_{phase}"]) * 1e6
    out["supply_ua"] = max(out["sine_ua"], out["tail_ua"], out["count_ua"])
    return out


RUSAGE = {
    "tran_points": r"^Transient timepoints = (\d+)$",
    "tran_iterations": r"^Transient iterations = (\d+)$",
    "analysis_s": r"^Total analysis time \(seconds\) = ([0-9.]+)$",
}


def run_cost(text):
    """Time points, Newton iterations and CPU seconds of the transient, from ngspice's rusage."""
    out = {}
    for name, pattern in RUSAGE.items():
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise ReadoutError(f"the log gives {len(found)} values of {name}, not one")
        out[name] = float(found[0])
    return out


def main(argv):
    if len(argv) not in (3, 4, 5):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    r_ohm, c_farad = float(argv[1]), float(argv[2])
    if len(argv) >= 4:
        path = argv[3]
        log = argv[4] if len(argv) == 5 else os.path.join(os.path.dirname(path), "run.log")
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("readout: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "readout.txt")
        log = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            out = figures(parse(handle.read()), r_ohm, c_farad)
        with open(log) as handle:
            out.update(run_cost(handle.read()))
    except (OSError, ReadoutError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
