#!/usr/bin/env python3
"""Whole circuit on the reference load with the model beside it, or the model and its sweep alone.

With no option (the measure_ref bench) it runs the whole circuit on transistors and, at the same
corner, the block decks and the real-number model on the same load, and prints the transistor
figures first. With --sweep-only (model_char) it runs the block decks, the model and its sweep.
Usage: run_model.py [--sweep-only]   (a signoff command bench; reads SIGNOFF_* from the environment)
"""

import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import readout  # noqa: E402

SINE_HZ = 1e6 / 1024
OMEGA = 2 * math.pi * SINE_HZ
FULL_SCALE_OHM = 10e3
REF_LOAD = (10e3, 16.3e-9)
ZMAG_LIMIT_PCT = 8.0
PHASE_LIMIT_PIRAD = 0.02
BRANCHES = 8
CREST = math.sin(15 * math.pi / 32)

# Sweep grid: eight magnitudes in equal ratios from 5 to 40 kOhm, lags in steps of pi/12
SWEEP_ZMAG_OHM = [5e3 * 8 ** (k / 7) for k in range(8)]
SWEEP_LAG_PIRAD = [k / 12 for k in range(7)]

# Converter input levels of the oscillator deck: volts above vmid, sel_ref, settle and
# periods counted (us, count)
OSC_LEVELS = [
    ("f50", 0.05, 0, 15, 2),
    ("f71", 0.0707, 0, 15, 4),
    ("f100", 0.1, 0, 15, 4),
    ("f200", 0.2, 0, 15, 4),
    ("f400", 0.4, 0, 15, 8),
    ("fref", 0.1, 1, 15, 4),
]
OSC_MAX_STEP = "10n"
OSC_SPREAD = 1.2

PEAK_LEVELS = [0.05, 0.0707, 0.2, 0.4]
# peak_hold.sp's schedule: last crest ends, tracking ends, Np opens (us)
PEAK_CREST_END_US = 2112
PEAK_TRACK_END_US = 2336
PEAK_NP_OPEN_US = 2624
NP_WINDOW_US = 1024
PEAK_PROBE = (544e-6, PEAK_TRACK_END_US * 1e-6)
PEAK_TRACK_MAX_US = 100.0

# zc_char's ramp of the reference load through zero (V/s)
COMP_RAMP = 60e-3 / 138.249e-6


class BenchError(Exception):
    pass


# ngspice output

PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
MEASURED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=  (\S+)(\s.*)?$")


def figures(text, names, measured=False):
    """The named figures of an ngspice log, each given exactly once, from print lines or
    from the lines of meas."""
    pattern = MEASURED if measured else PRINTED
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchError(f"{name} is printed more than once")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{name} reads {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def check_log(text, name):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered:
            raise BenchError(f"{name}: {line.strip()}")


# Decks

def strip_includes(text, own):
    """A deck or subcircuit file without its includes of the project's cells, the named
    own includes inlined."""
    out = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            out.append(line)
            continue
        path = match.group(1)
        if os.path.basename(path) in own:
            out.append(strip_includes(own[os.path.basename(path)], own))
        elif "spice/" in path or path.endswith(".spice"):
            continue
        else:
            raise BenchError(f"unexpected include {path}")
    return "\n".join(out)


def parents():
    """sine_gen and sarzo_core, whose leaves come from the netlist that signoff gives."""
    text = []
    for name in ("sine_gen", "sarzo_core"):
        with open(os.path.join(ROOT, "spice", f"{name}.spice")) as handle:
            text.append(strip_includes(handle.read(), {}))
    return "\n".join(text)


def bench_body(name, params=None):
    """A project bench deck without its title and cell includes, with .param values set."""
    folder = os.path.join(ROOT, "benches")
    own = {}
    for entry in os.listdir(folder):
        if entry.endswith(".inc"):
            with open(os.path.join(folder, entry)) as handle:
                own[entry] = handle.read()
    with open(os.path.join(folder, name)) as handle:
        lines = handle.read().split("\n", 1)[1]
    body = strip_includes(lines, own)
    for key, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value}", body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{name} has no single .param {key}")
    return body.replace("$ROOT", ROOT)


def deck(title, body, env, with_parents=False):
    head = [title, f".include {env['header']}", f".include {env['netlist']}"]
    if with_parents:
        head.append(parents())
    return "\n".join(head) + "\n" + body.rstrip() + "\n"


def run_deck(folder, text, name):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(folder, "run.log")) as handle:
        out = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    check_log(out, name)
    return out


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}u {v}" for t, v in points) + ")"


def source_segments():
    """(label, sign, branches on, vout, length in us) from the crest onwards, with the
    handover down at snk_1 and up at src_1_up."""
    segments = [("src_8", 1, 8, 0.0, 32), ("src_8_hi", 1, 8, 0.4, 16), ("src_8_lo", 1, 8, -0.4, 16)]
    segments += [(f"src_{n}", 1, n, 0.0, 16) for n in range(7, 0, -1)]
    segments += [(f"snk_{n}", 0, n, 0.0, 16) for n in range(1, 9)]
    segments += [("snk_8_hi", 0, 8, 0.4, 16), ("snk_8_lo", 0, 8, -0.4, 16)]
    segments += [(None, 0, 1, 0.0, 16), ("src_1_up", 1, 1, 0.0, 16)]
    return segments


def source_deck():
    start = 128.0
    edge = 0.005
    segments = source_segments()
    times = [start]
    for segment in segments:
        times.append(times[-1] + segment[4])

    def drive(values):
        points = [(0, 0)]
        level = 0
        for t, value in zip(times, values + [0]):
            if value != level:
                points += [(t, f"{{{level}*vdd}}"), (t + edge, f"{{{value}*vdd}}")]
                level = value
        return pwl(points)

    lines = ["* stimulator input current with its output resistance",
             "iin vbench iinm 1u", "rin vbench iinm 1g", "viin iinm iin 0", "",
             "* electrode return through 100 Ohm, el held at vmid + vout",
             "vmids vmids 0 {vdd/2}", "rmid vmids vmid 100"]
    vout = [(0, 0.0)]
    for t, segment in zip(times, segments):
        if segment[3] != vout[-1][1]:
            vout += [(t, vout[-1][1]), (t + 0.5, segment[3])]
    lines += [f"vel el vmid {pwl(vout)}", "",
              "* controls through 1 kOhm",
              "ven enr 0 pwl(0 0 1u 0 1.005u {vdd})", "ren enr en 1k",
              "vmir mir_onr 0 {vdd}", "rmir mir_onr mir_on 1k",
              "vrst rstr 0 0", "rrst rstr el_rst 1k",
              f"vsign signr 0 {drive([s[1] for s in segments])}", "rsign signr sign 1k"]
    for bit in range(BRANCHES):
        lines += [f"vt{bit} therm{bit}r 0 {drive([int(s[2] > bit) for s in segments])}",
                  f"rt{bit} therm{bit}r therm{bit} 1k"]
    lines += ["",
              "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vbench vbench 0 {vdd}",
              "xbias vddb 0 en itap vbp vbn bias",
              "xgen vdd 0 en mir_on iin therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 "
              "sign el_rst vbp vbn itap el vmid sine_gen", "",
              "* Gear, because trapezoidal steps leave an alternation in i(vel) after fast edges",
              ".option method=gear", "", ".control", "save i(vel)",
              f"tran 0.05u {times[-1]:.1f}u 0 1u"]

    # each level as the mean of its last 5 us; the handover as the last time on the old side
    # of half the new level within 10 us of the sign edge
    for t_end, segment in zip(times[1:], segments):
        if segment[0]:
            lines.append(f"meas tran {segment[0]} avg i(vel) from={t_end - 5.5:.3f}u to={t_end - 0.5:.3f}u")
    lines += ["let tt = time", "let iel = i(vel)"]
    for label, direction in (("snk_1", "down"), ("src_1_up", "up")):
        index = [s[0] for s in segments].index(label)
        t_edge = times[index]
        compare = "gt" if direction == "down" else "lt"
        lines += [f"let window = (tt gt {t_edge}u) * (tt lt {t_edge + 10}u)",
                  f"let early = iel {compare} 0.5 * {label}",
                  f"let handover_{direction}_us = (vecmax(early * window * tt) - {t_edge}u) * 1e6"]
    names = [s[0] for s in segments if s[0]]
    lines += ["print " + " ".join(names), "print handover_down_us handover_up_us", ".endc", ".end"]
    return "\n".join(lines), names + ["handover_down_us", "handover_up_us"]


def osc_deck():
    """Converter and oscillator at each level of OSC_LEVELS in turn, from a held node."""
    t = 5.0
    hold = [(0, OSC_LEVELS[0][1])]
    sel = [(0, 0)]
    measures = []
    for name, volts, sel_ref, settle, periods in OSC_LEVELS:
        if volts != hold[-1][1]:
            hold += [(t, hold[-1][1]), (t + 0.01, volts)]
        if sel_ref != sel[-1][1]:
            sel += [(t, f"{{{sel[-1][1]}*vdd}}"), (t + 0.005, f"{{{sel_ref}*vdd}}")]
        begin = t + settle
        # room for the counted periods at 0.6 of the typical 1 MHz/V
        t = begin + (periods + 1.5) / (0.6e6 * volts) * 1e6
        measures.append((name, begin, periods, t))
    sel[0] = (0, "0")
    lines = ["vdd vdd 0 {vdd}", "vddo vddo 0 {vdd}", "vhalf half 0 {vdd/2}",
             "vmidsrc vmids 0 {vdd/2}", "rmid vmids vmid 100", "",
             "* bias from a stand-in for the array tap",
             "itap itap 0 0.5u", "ven ens 0 {vdd}", "ren ens en 1k",
             "xbias vdd 0 en itap vbp vbn bias", "",
             "* controls from standard cells",
             "von ons 0 pwl(0 0 5u 0 5.005u {vdd})",
             "xbon ons 0 0 vdd vdd on sky130_fd_sc_hd__buf_1",
             f"vsel sels 0 {pwl(sel)}",
             "xbsel sels 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_1", "",
             "* held peak on a 10 pF kit capacitor",
             "vref vref vmid 0.1",
             f"vhs hs vmid {pwl(hold)}",
             "rhs hs hold 100k",
             "xchold hold vmid sky130_fd_pr__cap_mim_m3_1 w=70 l=70", "",
             "xv2i vddo 0 on vbp vbn hold vref vmid sel_ref ichg idis v2i",
             "xosc vddo 0 on vbp vbn ichg idis fosc relax_osc",
             "xload fosc 0 0 vdd vdd load sky130_fd_sc_hd__inv_1", "",
             ".control", "save v(fosc) v(half)",
             f"tran 10n {t:.1f}u 0 {OSC_MAX_STEP}"]
    # A count that runs past its level's end prints nothing, so that it fails rather than
    # borrow edges from the next level. The spread of the half periods shows a doubled edge.
    for name, begin, periods, end in measures:
        lines += [f"meas tran {name}_a when v(fosc)=v(half) rise=1 td={begin:.2f}u",
                  f"meas tran {name}_b when v(fosc)=v(half) rise={periods + 1} td={begin:.2f}u",
                  "let shortest = 1", "let longest = 0", "let k = 1",
                  f"while k < {2 * periods + 1}",
                  f"  meas tran ta when v(fosc)=v(half) cross=$&k td={begin:.2f}u",
                  "  let kn = k + 1",
                  f"  meas tran tb when v(fosc)=v(half) cross=$&kn td={begin:.2f}u",
                  "  let shortest = min(shortest, tb - ta)",
                  "  let longest = max(longest, tb - ta)",
                  "  let k = k + 1",
                  "end",
                  f"if {name}_b < {end:.2f}u",
                  f"  let {name}_hz = {periods}/({name}_b - {name}_a)",
                  f"  let {name}_spread = longest/shortest",
                  f"  print {name}_hz {name}_spread",
                  "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines), [f"{m[0]}_{figure}" for m in measures for figure in ("hz", "spread")]


# Block characterisation

def characterise_source(env, folder):
    body, names = source_deck()
    text = deck("source_levels: step levels and handover of the stepped source", body, env, True)
    values = figures(run_deck(os.path.join(folder, "source"), text, "source"), names)
    return source_parameters(values)


def source_parameters(values):
    params = {}
    for side, sign in (("src", 1), ("snk", -1)):
        levels = [sign * values[f"{side}_{n}"] for n in range(1, BRANCHES + 1)]
        if any(b <= a for a, b in zip([0.0] + levels, levels)) or not 8e-6 < levels[-1] < 12e-6:
            raise BenchError(f"{side} levels are not a rising staircase to about 10 uA: {levels}")
        for n, level in enumerate(levels, 1):
            params[f"{side}_level_{n}"] = level
        high, low = sign * values[f"{side}_8_hi"], sign * values[f"{side}_8_lo"]
        params[f"{side}_slope"] = (high - low) / (0.8 * levels[-1])
    for direction in ("down", "up"):
        delay = values[f"handover_{direction}_us"]
        if not 0 < delay < 10:
            raise BenchError(f"handover {direction} of {delay} us")
        params[f"handover_{direction}_us"] = delay
    return params


def characterise_peak(env, folder):
    names = ["held_mv", "track_mv", "droop_mv"]
    readings = []
    for vpeak in PEAK_LEVELS:
        text = deck("peak_hold: peak detector at one amplitude", bench_body("peak_hold.sp", {"vpeak": vpeak}),
                    env)
        log = run_deck(os.path.join(folder, f"peak_{vpeak}"), text, f"peak_hold at {vpeak} V")
        readings.append((vpeak, figures(log, names)))
    params = peak_parameters(readings)

    # the same detector on the reference load, whose rounded crest shows how fast it tracks
    body = peak_rc_body()
    text = deck("peak_hold: peak detector on the reference load", body, env)
    log = run_deck(os.path.join(folder, "peak_ref"), text, "peak_hold on the reference load")
    track = figures(log, ["track_mv"])["track_mv"]
    true = figures(log, ["vtrue"], measured=True)["vtrue"]
    params["peak_track_us"] = fit_tracking(stair_points(body), params, track * 1e-3)
    params["peak_ref_error_mv"] = track - true * 1e3
    return params


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"expected one line {old!r}")
    return text.replace(old, new)


def peak_rc_body():
    body = bench_body("peak_hold.sp", {"vpeak": 0.0707})
    body = replace_once(body, "rel el vmid {rload}", f"rel el vmid {REF_LOAD[0]:g}\ncel el vmid {REF_LOAD[1]:g}")
    return replace_once(body, "meas tran vtrue find v(vtrue) at=3648u",
                        "let vdiff = v(el) - v(vmid)\n"
                        f"meas tran vtrue max vdiff from={PEAK_CREST_END_US - 256}u to={PEAK_TRACK_END_US}u")


def stair_points(body):
    """(time in s, current in A) of peak_hold's stepped current source."""
    match = re.search(r"^vstair stair 0 pwl\((.*?)\)\s*$", body.replace("\n+", " "), re.MULTILINE)
    if not match:
        raise BenchError("peak_hold.sp has no vstair pwl")
    fields = match.group(1).split()
    if len(fields) % 2:
        raise BenchError("vstair pwl has an odd number of fields")
    points = []
    for t, value in zip(fields[0::2], fields[1::2]):
        seconds = float(t[:-1]) * 1e-6 if t.endswith("u") else float(t)
        points.append((seconds, float(value) * 10e-6))
    return points


def track_reference(points, params, track_us, step=0.1e-6):
    """Hold voltage at the end of tracking and the true crest, for peak_hold's stimulus on the
    reference load, with the model's peak detector."""
    r, c = REF_LOAD
    tau_load = r * c
    release, end = PEAK_PROBE
    vc = points[0][1] * r
    filtered = vc
    hold = 0.0
    true = -1.0
    index = 0
    filter_decay = 1 - math.exp(-step / (FIXED["peak_filter_us"] * 1e-6))
    track_decay = 1 - math.exp(-step / (track_us * 1e-6)) if track_us > 0 else 1.0
    t = 0.0
    while t < end:
        middle = t + step / 2
        while index + 1 < len(points) and points[index + 1][0] <= middle:
            index += 1
        t0, i0 = points[index]
        t1, i1 = points[index + 1] if index + 1 < len(points) else (t0 + 1, i0)
        current = i0 + (i1 - i0) * (middle - t0) / (t1 - t0) if t1 > t0 else i1
        vinf = current * r
        vc = vinf + (vc - vinf) * math.exp(-step / tau_load)
        t += step
        filtered += (vc - filtered) * filter_decay
        if t >= (PEAK_CREST_END_US - 256) * 1e-6:
            true = max(true, vc)
        if t < release:
            continue
        droop = (params["peak_droop_mv"] * 1e-3 + params["peak_droop_gain"] * hold) / (NP_WINDOW_US * 1e-6) * step
        target = filtered + params["peak_offset_mv"] * 1e-3 + params["peak_gain"] * filtered
        if target > hold:
            hold += min((target - hold) * track_decay, FIXED["peak_slew"] * step)
        else:
            hold -= droop
    return hold, true


def fit_tracking(points, params, track):
    """Tracking time constant (us) that brings the model's hold on the reference load to the
    detector's, by bisection; 0 where the detector tracks as fast as the static fit says."""
    if track_reference(points, params, 0.0)[0] <= track:
        return 0.0
    low, high = 0.0, PEAK_TRACK_MAX_US
    if track_reference(points, params, high)[0] > track:
        raise BenchError(f"peak detector on the reference load holds {track * 1e3:.3f} mV, "
                         f"below even a {high} us tracking time constant")
    for _ in range(24):
        middle = (low + high) / 2
        if track_reference(points, params, middle)[0] > track:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def linear_fit(xs, ys):
    """Least-squares intercept and slope."""
    n = len(xs)
    if n < 2 or len(set(xs)) < 2:
        raise BenchError("a line needs two different abscissae")
    mx, my = sum(xs) / n, sum(ys) / n
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return my - slope * mx, slope


def peak_parameters(readings):
    """Offset, droop and injection of the peak detector from peak_hold at several amplitudes.

    The true peak is the crest step on the bench's load. Droop is linear in the held
    voltage, and the tracking error and the step as tracking ends are taken back to the
    crest and to the end of tracking with that droop.
    """
    held = [r["held_mv"] * 1e-3 for _, r in readings]
    droop0_mv, droop_slope = linear_fit(held, [r["droop_mv"] for _, r in readings])

    def droop_mv(volts, us):
        return (droop0_mv + droop_slope * volts) * us / NP_WINDOW_US

    true = [CREST * vpeak for vpeak, _ in readings]
    errors = [r["track_mv"] - 1e3 * v + droop_mv(r["track_mv"] * 1e-3, PEAK_TRACK_END_US - PEAK_CREST_END_US)
              for v, (_, r) in zip(true, readings)]
    offset_mv, gain_mv = linear_fit(true, errors)
    injects = [r["held_mv"] + r["droop_mv"] - r["track_mv"]
               + droop_mv(r["track_mv"] * 1e-3, PEAK_NP_OPEN_US - PEAK_TRACK_END_US) for _, r in readings]
    params = {"peak_offset_mv": offset_mv, "peak_gain": gain_mv * 1e-3,
              "peak_droop_mv": droop0_mv, "peak_droop_gain": droop_slope * 1e-3,
              "peak_inject_mv": sum(injects) / len(injects)}
    for vpeak, r in readings:
        if abs(r["held_mv"] - 1e3 * CREST * vpeak) > 0.1 * 1e3 * vpeak + 5:
            raise BenchError(f"peak_hold at {vpeak} V holds {r['held_mv']} mV")
    return params


def characterise_comparator(env, folder):
    names = ["vtrip_up", "vtrip_down", "tx_rise", "tc_rise", "tx_fall", "tc_fall",
             "tx_step_rise", "tc_step_rise", "tx_step_fall", "tc_step_fall"]
    text = deck("zc_char: comparator trip points and delays", bench_body("zc_char.sp"), env)
    log = run_deck(os.path.join(folder, "comparator"), text, "zc_char")
    return comparator_parameters(figures(log, names, measured=True))


def comparator_parameters(values):
    """Trip points and delays; the ramp delays are counted from the trip point, not from
    the crossing of vmid, so that the model adds the trip point's share from its own slope."""
    up, down = values["vtrip_up"], values["vtrip_down"]
    if not up > down:
        raise BenchError(f"rising trip point {up} V is not above the falling one {down} V")
    params = {
        "comp_trip_up_mv": up * 1e3,
        "comp_trip_down_mv": down * 1e3,
        "comp_ramp_rise_us": (values["tc_rise"] - values["tx_rise"] - up / COMP_RAMP) * 1e6,
        "comp_ramp_fall_us": (values["tc_fall"] - values["tx_fall"] + down / COMP_RAMP) * 1e6,
        "comp_step_rise_us": (values["tc_step_rise"] - values["tx_step_rise"]) * 1e6,
        "comp_step_fall_us": (values["tc_step_fall"] - values["tx_step_fall"]) * 1e6,
    }
    for name, value in params.items():
        if name.endswith("_us") and not 0 < value < 10:
            raise BenchError(f"{name} of {value} us")
    return params


def characterise_oscillator(env, folder):
    body, names = osc_deck()
    text = deck("osc_fv: converter and oscillator frequency against the held voltage", body, env)
    values = figures(run_deck(os.path.join(folder, "oscillator"), text, "osc_fv"), names)
    return oscillator_parameters(values)


def fit_oscillator(points):
    """k, voff and td of f = k x / (1 + 2 td k x), x = V + voff, fitted as the period
    T = 1/(k x) + 2 td, relative error, voff by golden section."""
    def solve(voff):
        xs = [1 / (volts + voff) for volts, _ in points]
        ts = [1 / hz for _, hz in points]
        weights = [1 / t ** 2 for t in ts]
        sw = sum(weights)
        mx = sum(w * x for w, x in zip(weights, xs)) / sw
        mt = sum(w * t for w, t in zip(weights, ts)) / sw
        a = (sum(w * (x - mx) * (t - mt) for w, x, t in zip(weights, xs, ts))
             / sum(w * (x - mx) ** 2 for w, x in zip(weights, xs)))
        b = mt - a * mx
        cost = sum(w * (a * x + b - t) ** 2 for w, x, t in zip(weights, xs, ts))
        return cost, a, b

    low = -0.9 * min(volts for volts, _ in points)
    high = 0.05
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        c = high - ratio * (high - low)
        d = low + ratio * (high - low)
        if solve(c)[0] < solve(d)[0]:
            high = d
        else:
            low = c
    voff = (low + high) / 2
    _, a, b = solve(voff)
    return 1 / a, voff, b / 2


def oscillator_parameters(values):
    for name, *_ in OSC_LEVELS:
        if not 0 < values[f"{name}_spread"] < OSC_SPREAD:
            raise BenchError(f"fosc half periods at {name} spread by {values[f'{name}_spread']:.3f}, "
                             "a doubled or lost edge")
    points = [(volts, values[f"{name}_hz"]) for name, volts, sel, _, _ in OSC_LEVELS if not sel]
    gain, voff, td = fit_oscillator(points)
    if not 0.2e6 < gain < 5e6 or abs(voff) > 0.02 or abs(td) > 200e-9:
        raise BenchError(f"oscillator fit out of range: k {gain} Hz/V, voff {voff} V, td {td} s")
    name, volts = [(n, v) for n, v, sel, _, _ in OSC_LEVELS if sel][0]
    f_ref = values[f"{name}_hz"]
    x = f_ref / (gain * (1 - 2 * td * f_ref))
    return {"osc_gain_hz": gain, "osc_offset_mv": voff * 1e3, "osc_td_ns": td * 1e9,
            "osc_ref_offset_mv": (x - voff - volts) * 1e3}


# Parameters that no block deck gives: design values of the schematics and the notes
FIXED = {
    "el_headroom": 0.15,
    "return_ohm": 2.0e3,
    "guard_trip_us": 12.0,
    "iin_min": 0.2e-6,
    "peak_filter_us": 3.2,
    "peak_slew": 10.4e3,
    "v2i_max": 0.6,
}


def write_parameters(path, params, corner, folder):
    with open(path, "w") as handle:
        handle.write(f"# sarzo_core_model parameters at {corner}, from the block decks in {folder}\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")
        handle.write("# design values, not characterised\n")
        for name, value in FIXED.items():
            handle.write(f"{name} {value:.9g}\n")


# Model runs

def load_values(zmag, lag_pirad):
    """R and C (R 0 for none) of a parallel R-C load with this |Z| and lag at the sine frequency."""
    lag = lag_pirad * math.pi
    if lag_pirad >= 0.5:
        return 0.0, 1 / (OMEGA * zmag)
    r = zmag / math.cos(lag)
    return r, math.tan(lag) / (OMEGA * r)


def load_truth(r, c):
    """|Z| and the voltage lag in pi rad of R (0 for none) parallel with C."""
    conductance = 1 / r if r > 0 else 0.0
    susceptance = OMEGA * c
    return 1 / math.hypot(conductance, susceptance), math.atan2(susceptance, conductance) / math.pi


RESULT = re.compile(r"^result (\S+) zratio (\d+) phase (-?\d+) np (\d+) nref (\d+) ovr ([01]) "
                    r"nozc ([01]) done_clock (-?\d+)$")


def model_results(text, labels):
    out = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match:
            label = match.group(1)
            if label in out:
                raise BenchError(f"model result {label} given twice")
            zratio, phase, np, nref, ovr, nozc, done = (int(v) for v in match.groups()[1:])
            out[label] = {"zratio": zratio, "phase": phase, "np": np, "nref": nref,
                          "ovr": ovr, "nozc": nozc, "done_clock": done}
    missing = [label for label in labels if label not in out]
    if missing:
        raise BenchError("model gave no result for " + ", ".join(missing))
    return out


def judge(result, r, c):
    """The result's errors against the load, or None where the sequencer gave no valid figure."""
    zmag, lag = load_truth(r, c)
    if result["done_clock"] < 0 or result["ovr"] or result["nozc"]:
        return None
    return ((result["zratio"] / 1024 * FULL_SCALE_OHM / zmag - 1) * 100,
            result["phase"] / 2048 - lag)


def zmag_difference(model_zratio, transistor_zratio):
    """Model |Z| against the transistors' in %, from the two zratio words."""
    if transistor_zratio <= 0:
        raise BenchError(f"transistor zratio of {transistor_zratio}")
    return (model_zratio / transistor_zratio - 1) * 100


def run_model(folder, params_path, loads, vdd):
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "model_tb.vvp")
    # the sequencer's command file names its sources from the root and brings the kit's
    # clock-gate model
    sources = ["model/sarzo_model.sv", "model/model_tb.sv", "-c", "rtl/sarzo_seq.f"]
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    build = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", vvp] + sources,
                           capture_output=True, text=True, cwd=ROOT, env=env)
    if build.returncode != 0:
        raise BenchError("iverilog: " + build.stderr.strip())
    loads_path = os.path.join(folder, "loads.txt")
    with open(loads_path, "w") as handle:
        for label, (r, c) in loads.items():
            handle.write(f"{label} rc {r:.9g} {c:.9g} 0\n")
    run = subprocess.run(["vvp", "-n", vvp, f"+sarzo_params={params_path}", f"+loads={loads_path}",
                          f"+vdd={vdd}"], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError("model run failed, see " + os.path.join(folder, "model.log"))
    return model_results(run.stdout, list(loads))


def sweep_loads():
    loads = {}
    for zmag in SWEEP_ZMAG_OHM:
        for lag in SWEEP_LAG_PIRAD:
            loads[f"z{zmag / 1e3:.2f}k_lag{lag:.4f}"] = load_values(zmag, lag)
    return loads


def sweep_table(results, loads):
    """One row a point, with its errors and whether it misses, and the count of misses."""
    rows = []
    for label, (r, c) in loads.items():
        zmag, lag = load_truth(r, c)
        errors = judge(results[label], r, c)
        miss = errors is None or abs(errors[0]) > ZMAG_LIMIT_PCT or abs(errors[1]) > PHASE_LIMIT_PIRAD
        rows.append({"label": label, "zmag_kohm": zmag / 1e3, "lag_pirad": lag,
                     "zmag_err_pct": None if errors is None else errors[0],
                     "phase_err_pirad": None if errors is None else errors[1],
                     "miss": miss, **results[label]})
    return rows, sum(row["miss"] for row in rows)


CSV_FIELDS = ["zmag_kohm", "lag_pirad", "zratio", "phase", "np", "nref", "ovr", "nozc",
              "zmag_err_pct", "phase_err_pirad", "miss"]


def write_sweep_csv(path, rows):
    with open(path, "w") as handle:
        handle.write(",".join(CSV_FIELDS) + "\n")
        for row in rows:
            cells = []
            for field in CSV_FIELDS:
                value = row[field]
                if value is None:
                    cells.append("")
                elif isinstance(value, bool):
                    cells.append(str(int(value)))
                elif isinstance(value, float):
                    cells.append(f"{value:.5g}")
                else:
                    cells.append(str(value))
            handle.write(",".join(cells) + "\n")


def describe_miss(row):
    if row["zmag_err_pct"] is None:
        reason = f"no valid figure (ovr {row['ovr']}, nozc {row['nozc']}, done clock {row['done_clock']})"
    else:
        reason = f"|Z| error {row['zmag_err_pct']:+.2f}%, phase error {row['phase_err_pirad']:+.4f} pi rad"
    return (f"sweep miss: {row['zmag_kohm']:.2f} kOhm at a lag of {row['lag_pirad']:.4f} pi rad, {reason}, "
            f"zratio {row['zratio']}, phase {row['phase']}")


# Whole circuit

# Counting windows of the whole-circuit run (us), as in measure_run.inc
COUNT_WINDOWS = {"np": (4773, 5797), "nref": (5893, 6917)}


def seconds(us):
    """A time in microseconds, written as plain seconds for ngspice's let and meas."""
    return f"{us * 1e-6:.9f}"


def short_edges():
    """Control lines that count the fosc half periods under a quarter of their window's mean,
    the doubled edges that coarse time steps can give, into short.txt."""
    lines = ["* fosc half periods under a quarter of their window's mean"]
    for name, (begin, end) in COUNT_WINDOWS.items():
        redirect = ">" if name == "np" else ">>"
        lines += [f"let nedges = mean(fedge*(tedge gt {seconds(begin)})*(tedge lt {seconds(end)}))*(npoints-1)",
                  f"let halfmean = {seconds(end - begin)}/nedges",
                  "let short = 0", "let tprev = 0", "let k = 1",
                  "while k lt nedges + 0.5",
                  f"  meas tran te when v(fosc)=vdd0/2 cross=$&k td={seconds(begin)}",
                  "  if (k gt 1) and (te - tprev lt 0.25*halfmean)",
                  "    let short = short + 1",
                  "  end",
                  "  let tprev = te",
                  "  let k = k + 1",
                  "end",
                  f"echo \"{name}_short $&short\" {redirect} short.txt"]
    return "\n".join(lines)


def whole_deck(env):
    body = bench_body("measure_ref.sp")
    if body.count(".endc") != 1:
        raise BenchError("measure_ref.sp must hold one .control section")
    # linearize leaves a new plot without the run's vectors, so the count goes before it
    if body.count("\nlinearize ") != 1 or body.index("\nlinearize ") > body.index(".endc"):
        raise BenchError("measure_ref.sp must linearize once, inside its .control section")
    cut = body.rindex("\n\n", 0, body.index("\nlinearize "))
    body = body[:cut] + "\n" + short_edges() + body[cut:]
    return deck("measure_ref: whole circuit on the reference load", body, env, True)


def start_whole(env, folder):
    os.makedirs(folder, exist_ok=True)
    text = whole_deck(env)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    log.close()
    return process


def finish_whole(process, folder):
    """Waits for the whole-circuit run and returns its readout figures and CPU seconds."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    if process.returncode != 0:
        raise BenchError(f"whole-circuit run: ngspice exited with {process.returncode}")
    check_log(log, "whole-circuit run")
    with open(os.path.join(folder, "readout.txt")) as handle:
        out = readout.figures(readout.parse(handle.read()), *REF_LOAD)
    out.update(readout.run_cost(log))
    with open(os.path.join(folder, "short.txt")) as handle:
        short = readout.parse(handle.read())
    for name in COUNT_WINDOWS:
        if f"{name}_short" not in short:
            raise BenchError(f"whole-circuit run gave no count of short {name} half periods")
        out[f"{name}_short"] = short[f"{name}_short"]
    if "zmag_err_pct" not in out:
        raise BenchError("whole-circuit run gave no valid |Z| (done, ovr or nozc)")
    return out, usage.ru_utime + usage.ru_stime


# Bench

def environment():
    env = {}
    for key in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD"):
        value = os.environ.get(f"SIGNOFF_{key}")
        if not value:
            raise BenchError(f"SIGNOFF_{key} is not set")
        env[key.lower()] = value
    return env


def main(argv):
    if argv[1:] not in ([], ["--sweep-only"]):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    sweep_only = bool(argv[1:])
    whole = None
    rows = []
    out = {}
    try:
        env = environment()
        folder = env["dir"]
        if not sweep_only:
            whole = start_whole(env, os.path.join(folder, "whole"))

        # blocks, then the model on the reference load (and the sweep) in one run
        params = {}
        params.update(characterise_source(env, folder))
        params.update(characterise_peak(env, folder))
        params.update(characterise_comparator(env, folder))
        params.update(characterise_oscillator(env, folder))
        peak_ref_error = params.pop("peak_ref_error_mv")
        params_path = os.path.join(folder, "model_params.txt")
        write_parameters(params_path, params, env["corner"], folder)

        loads = {"ref": REF_LOAD}
        if sweep_only:
            loads.update(sweep_loads())
        results = run_model(os.path.join(folder, "model"), params_path, loads, float(env["vdd"]))
        reference = judge(results["ref"], *REF_LOAD)
        if reference is None:
            raise BenchError(f"model gave no valid figure on the reference load: {results['ref']}")

        # transistor figures first, under the names of the whole-circuit readout
        if whole is not None:
            transistor, whole_cpu = finish_whole(whole, os.path.join(folder, "whole"))
            whole = None
            first = ("zmag_err_pct", "phase_err_pirad", "zmag_kohm", "zratio", "phase", "np", "nref")
            out.update({name: transistor[name] for name in first})
            out.update({name: value for name, value in transistor.items() if name not in first})
            out["whole_cpu_s"] = whole_cpu
            out["zmag_diff_pct"] = zmag_difference(results["ref"]["zratio"], transistor["zratio"])
            out["phase_diff_pirad"] = reference[1] - transistor["phase_err_pirad"]

        out.update({"model_zratio": results["ref"]["zratio"], "model_phase": results["ref"]["phase"],
                    "model_np": results["ref"]["np"], "model_nref": results["ref"]["nref"],
                    "model_zmag_err_pct": reference[0], "model_phase_err_pirad": reference[1]})
        if sweep_only:
            del loads["ref"]
            rows, misses = sweep_table(results, loads)
            write_sweep_csv(os.path.join(folder, "sweep.csv"), rows)
            out.update({"sweep_points": len(rows), "sweep_misses": misses})
            valid = [row for row in rows if row["zmag_err_pct"] is not None]
            if valid:
                out["sweep_worst_zmag_err_pct"] = max((row["zmag_err_pct"] for row in valid), key=abs)
                out["sweep_worst_phase_err_pirad"] = max((row["phase_err_pirad"] for row in valid), key=abs)
        out.update({name: params[name] for name in params if not name.startswith(("src_level", "snk_level"))})
        out["peak_ref_error_mv"] = peak_ref_error
        out["src_crest_ua"] = params["src_level_8"] * 1e6
        out["snk_crest_ua"] = params["snk_level_8"] * 1e6
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        out["cpu_s"] = usage.ru_utime + usage.ru_stime
    except (BenchError, readout.ReadoutError, OSError, ValueError) as error:
        if whole is not None:
            whole.kill()
            whole.wait()
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    for row in rows:
        if row["miss"]:
            print(describe_miss(row))
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
