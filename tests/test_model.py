#!/usr/bin/env python3
"""Tests of model/run_model.py, model/sweep.py and the real-number model in Icarus."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import run_model  # noqa: E402
import sweep  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "tests")
os.makedirs(BUILD, exist_ok=True)
BenchError = run_model.BenchError


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def ideal_levels(scale=1.0):
    return [scale * 10e-6 * math.sin((k + 0.5) * math.pi / 16) for k in range(8)]


def source_values(scale=1.0):
    values = {}
    for side, sign in (("src", 1), ("snk", -1)):
        for n, level in enumerate(ideal_levels(scale), 1):
            values[f"{side}_{n}"] = sign * level
        crest = ideal_levels(scale)[-1]
        values[f"{side}_8_hi"] = sign * crest * (1 - 0.4 * 0.02)
        values[f"{side}_8_lo"] = sign * crest * (1 + 0.4 * 0.02)
    values.update(handover_down_us=0.25, handover_up_us=0.4)
    return values


class Figures(unittest.TestCase):
    def test_print_lines(self):
        names = ["src_8", "snk_8", "handover_down_us", "handover_up_us"]
        out = run_model.figures(case("model_source_print.txt"), names)
        self.assertAlmostEqual(out["src_8"], 10.01517e-6, delta=1e-12)
        self.assertAlmostEqual(out["snk_8"], -10.0156e-6, delta=1e-12)
        self.assertAlmostEqual(out["handover_down_us"], 0.2187012, places=6)

    def test_meas_lines_are_not_print_lines(self):
        text = case("model_zc_meas.txt")
        self.assertAlmostEqual(run_model.figures(text, ["vtrip_up"], measured=True)["vtrip_up"], 4.104431e-05)
        with self.assertRaises(BenchError):
            run_model.figures(text, ["vtrip_up"])

    def test_missing_twice_or_garbled_fails(self):
        text = case("model_source_print.txt")
        line = [line for line in text.splitlines() if line.startswith("src_3 = ")][0]
        for broken in (text.replace(line, "# " + line), text + "src_3 = 4.7e-06\n",
                       text.replace(line, "src_3 = nan"), text.replace(line, "src_3 = 4.7o6e-06"),
                       text.replace(line, "src_3 = "), ""):
            with self.assertRaises(BenchError):
                run_model.figures(broken, ["src_3", "src_4"])

    def test_error_lines_fail(self):
        run_model.check_log("Note: Simulation executed from .control section\n", "deck")
        for line in ("Error: no such vector fosc", "error on line 12", "doAnalyses: TRAN:  Timestep too small; "
                     "simulation interrupted", "fatal: ran out of memory"):
            with self.assertRaises(BenchError):
                run_model.check_log("ok\n" + line + "\n", "deck")


class Source(unittest.TestCase):
    def test_known_answer(self):
        params = run_model.source_parameters(source_values(1.02))
        for n, level in enumerate(ideal_levels(1.02), 1):
            self.assertAlmostEqual(params[f"src_level_{n}"], level, delta=1e-12)
            self.assertAlmostEqual(params[f"snk_level_{n}"], level, delta=1e-12)
        self.assertAlmostEqual(params["src_slope"], -0.02, places=9)
        self.assertAlmostEqual(params["snk_slope"], -0.02, places=9)
        self.assertEqual((params["handover_down_us"], params["handover_up_us"]), (0.25, 0.4))

    def test_case_file(self):
        names = run_model.source_deck()[1]
        params = run_model.source_parameters(run_model.figures(case("model_source_print.txt"), names))
        self.assertAlmostEqual(params["src_level_8"], 10.01517e-6, delta=1e-12)
        self.assertAlmostEqual(params["snk_level_1"], 1.006071e-6, delta=1e-12)

    def test_swapped_sign_factor_two_or_disorder_fail(self):
        swapped = source_values()
        swapped.update({f"snk_{n}": -swapped[f"snk_{n}"] for n in range(1, 9)})
        doubled = source_values(2.0)
        disorder = source_values()
        disorder["src_4"], disorder["src_5"] = disorder["src_5"], disorder["src_4"]
        late = dict(source_values(), handover_up_us=-0.1)
        for values in (swapped, doubled, disorder, late):
            with self.assertRaises(BenchError):
                run_model.source_parameters(values)

    def test_segments_reach_every_level_and_both_handovers(self):
        segments = run_model.source_segments()
        labels = [s[0] for s in segments]
        for side in ("src", "snk"):
            for n in range(1, 9):
                self.assertIn(f"{side}_{n}", labels)
        down = labels.index("snk_1")
        self.assertEqual((segments[down - 1][1], segments[down][1]), (1, 0))
        up = labels.index("src_1_up")
        self.assertEqual((segments[up - 1][1:3], segments[up][1:3]), ((0, 1), (1, 1)))


class Peak(unittest.TestCase):
    def readings(self, offset_mv=0.5, gain=0.004, droop_mv=0.08, droop_gain=0.0006, inject_mv=-0.2):
        out = []
        for vpeak in run_model.PEAK_LEVELS:
            true = run_model.CREST * vpeak
            rate = lambda v: (droop_mv + droop_gain * 1e3 * v) / 1024  # mV/us
            track = 1e3 * true + offset_mv + gain * 1e3 * true
            track -= rate(track * 1e-3) * (run_model.PEAK_TRACK_END_US - run_model.PEAK_CREST_END_US)
            start = track + inject_mv - rate(track * 1e-3) * (run_model.PEAK_NP_OPEN_US - run_model.PEAK_TRACK_END_US)
            droop = rate(start * 1e-3) * 1024
            out.append((vpeak, {"track_mv": track, "held_mv": start - droop, "droop_mv": droop}))
        return out

    def test_known_answer(self):
        params = run_model.peak_parameters(self.readings())
        self.assertAlmostEqual(params["peak_offset_mv"], 0.5, delta=0.002)
        self.assertAlmostEqual(params["peak_gain"], 0.004, delta=1e-5)
        self.assertAlmostEqual(params["peak_droop_mv"], 0.08, delta=0.001)
        self.assertAlmostEqual(params["peak_droop_gain"], 0.0006, delta=1e-5)
        self.assertAlmostEqual(params["peak_inject_mv"], -0.2, delta=0.002)

    def test_sign_of_offset(self):
        low = run_model.peak_parameters(self.readings(offset_mv=-0.5))
        self.assertAlmostEqual(low["peak_offset_mv"], -0.5, delta=0.002)

    def test_tracking_time_constant_known_answer(self):
        params = run_model.peak_parameters(self.readings())
        points = run_model.stair_points(run_model.peak_rc_body())
        for track_us in (4.0, 20.0):
            held, true = run_model.track_reference(points, params, track_us)
            self.assertAlmostEqual(run_model.fit_tracking(points, params, held), track_us, delta=0.05)
            self.assertAlmostEqual(true, 0.07081, delta=0.0002)
        instant, _ = run_model.track_reference(points, params, 0.0)
        self.assertEqual(run_model.fit_tracking(points, params, instant + 1e-4), 0.0)
        with self.assertRaises(BenchError):
            run_model.fit_tracking(points, params, instant - 0.02)

    def test_reference_load_deck(self):
        body = run_model.peak_rc_body()
        self.assertIn("rel el vmid 10000\ncel el vmid 1.63e-08", body)
        self.assertIn("meas tran vtrue max vdiff from=1856u to=2336u", body)
        points = run_model.stair_points(body)
        self.assertEqual(points[0], (0.0, 0.99518 * 10e-6))
        self.assertAlmostEqual(max(i for _, i in points), 9.9518e-6)
        self.assertAlmostEqual(min(i for _, i in points), -9.9518e-6)
        with self.assertRaises(BenchError):
            run_model.stair_points(body.replace("vstair stair", "vstairs stair"))

    def test_held_far_from_peak_fails(self):
        readings = self.readings()
        readings[1][1]["held_mv"] *= 2
        with self.assertRaises(BenchError):
            run_model.peak_parameters(readings)


class Comparator(unittest.TestCase):
    def values(self, up=0.05e-3, down=-0.03e-3, rise=0.8e-6, fall=0.6e-6):
        ramp = run_model.COMP_RAMP
        return {"vtrip_up": up, "vtrip_down": down,
                "tx_rise": 700e-6, "tc_rise": 700e-6 + up / ramp + rise,
                "tx_fall": 750e-6, "tc_fall": 750e-6 - down / ramp + fall,
                "tx_step_rise": 800e-6, "tc_step_rise": 800.5e-6,
                "tx_step_fall": 840e-6, "tc_step_fall": 840.4e-6}

    def test_known_answer(self):
        params = run_model.comparator_parameters(self.values())
        self.assertAlmostEqual(params["comp_trip_up_mv"], 0.05, places=9)
        self.assertAlmostEqual(params["comp_trip_down_mv"], -0.03, places=9)
        self.assertAlmostEqual(params["comp_ramp_rise_us"], 0.8, places=6)
        self.assertAlmostEqual(params["comp_ramp_fall_us"], 0.6, places=6)
        self.assertAlmostEqual(params["comp_step_rise_us"], 0.5, places=6)
        self.assertAlmostEqual(params["comp_step_fall_us"], 0.4, places=6)

    def test_case_file(self):
        names = list(self.values())
        params = run_model.comparator_parameters(run_model.figures(case("model_zc_meas.txt"), names, True))
        self.assertAlmostEqual(params["comp_trip_up_mv"] - params["comp_trip_down_mv"], 0.07545, places=4)
        self.assertAlmostEqual(params["comp_step_rise_us"], 0.5709, places=3)

    def test_swapped_trip_points_or_negative_delay_fail(self):
        for values in (self.values(up=-0.03e-3, down=0.05e-3), self.values(rise=-2e-6)):
            with self.assertRaises(BenchError):
                run_model.comparator_parameters(values)


class Oscillator(unittest.TestCase):
    def values(self, gain=1.0e6, voff=0.5e-3, td=5e-9, ref_offset=0.2e-3):
        def f(volts):
            x = volts + voff
            return gain * x / (1 + 2 * td * gain * x)
        out = {}
        for name, volts, sel, _, _ in run_model.OSC_LEVELS:
            out[f"{name}_hz"] = f(volts + (ref_offset if sel else 0))
            out[f"{name}_spread"] = 1.01
        return out

    def test_known_answer(self):
        params = run_model.oscillator_parameters(self.values())
        self.assertAlmostEqual(params["osc_gain_hz"], 1.0e6, delta=100)
        self.assertAlmostEqual(params["osc_offset_mv"], 0.5, delta=0.01)
        self.assertAlmostEqual(params["osc_td_ns"], 5.0, delta=0.05)
        self.assertAlmostEqual(params["osc_ref_offset_mv"], 0.2, delta=0.01)

    def test_other_signs(self):
        params = run_model.oscillator_parameters(self.values(gain=2.0e6, voff=-1e-3, td=-8e-9, ref_offset=-0.3e-3))
        self.assertAlmostEqual(params["osc_gain_hz"], 2.0e6, delta=200)
        self.assertAlmostEqual(params["osc_offset_mv"], -1.0, delta=0.01)
        self.assertAlmostEqual(params["osc_td_ns"], -8.0, delta=0.05)
        self.assertAlmostEqual(params["osc_ref_offset_mv"], -0.3, delta=0.01)

    def test_case_file(self):
        names = run_model.osc_deck()[1]
        params = run_model.oscillator_parameters(run_model.figures(case("model_osc_print.txt"), names))
        self.assertAlmostEqual(params["osc_gain_hz"], 1.26e6, delta=0.03e6)
        self.assertLess(abs(params["osc_td_ns"]), 20)
        self.assertLess(abs(params["osc_offset_mv"]), 2)

    def test_doubled_edge_fails(self):
        names = run_model.osc_deck()[1]
        values = run_model.figures(case("model_osc_doubled.txt"), names)
        with self.assertRaises(BenchError):
            run_model.oscillator_parameters(values)
        for spread in (1.3, 0.0):
            with self.assertRaises(BenchError):
                run_model.oscillator_parameters(dict(self.values(), f71_spread=spread))

    def test_deck_counts_inside_each_level(self):
        body, names = run_model.osc_deck()
        self.assertEqual(len(names), 2 * len(run_model.OSC_LEVELS))
        for name, *_ in run_model.OSC_LEVELS:
            self.assertEqual(body.count(f"meas tran {name}_a when"), 1)
            self.assertEqual(body.count(f"print {name}_hz {name}_spread"), 1)

    def test_no_frequency_fails(self):
        values = self.values()
        values["f200_hz"] = -values["f200_hz"]
        with self.assertRaises((BenchError, ValueError, ZeroDivisionError)):
            run_model.oscillator_parameters(values)


class Loads(unittest.TestCase):
    def test_reference_load(self):
        zmag, lag = run_model.load_truth(10e3, 16.3e-9)
        self.assertAlmostEqual(zmag, 7070.4, delta=0.5)
        self.assertAlmostEqual(lag, 0.25006, places=4)

    def test_round_trip_over_the_sweep(self):
        for zmag in run_model.SWEEP_ZMAG_OHM:
            for lag in run_model.SWEEP_LAG_PIRAD:
                r, c = run_model.load_values(zmag, lag)
                back = run_model.load_truth(r, c)
                self.assertAlmostEqual(back[0] / zmag, 1, places=9)
                self.assertAlmostEqual(back[1], lag, places=9)
        self.assertEqual(run_model.load_values(5e3, 0)[1], 0)
        self.assertEqual(run_model.load_values(5e3, 0.5)[0], 0)

    def test_sweep_grid_ends(self):
        self.assertGreaterEqual(len(run_model.SWEEP_ZMAG_OHM), 8)
        self.assertGreaterEqual(len(run_model.SWEEP_LAG_PIRAD), 7)
        self.assertAlmostEqual(run_model.SWEEP_ZMAG_OHM[0], 5e3)
        self.assertAlmostEqual(run_model.SWEEP_ZMAG_OHM[-1], 40e3)
        self.assertEqual((run_model.SWEEP_LAG_PIRAD[0], run_model.SWEEP_LAG_PIRAD[-1]), (0, 0.5))


def result(zratio, phase, ovr=0, nozc=0, done=6996):
    return {"zratio": zratio, "phase": phase, "np": 0, "nref": 0, "ovr": ovr, "nozc": nozc, "done_clock": done}


class Judge(unittest.TestCase):
    def test_errors_and_signs(self):
        zmag_err, phase_err = run_model.judge(result(760, 530), 10e3, 16.3e-9)
        self.assertAlmostEqual(zmag_err, (760 / 1024 * 10e3 / 7070.4 - 1) * 100, places=2)
        self.assertAlmostEqual(phase_err, 530 / 2048 - 0.25006, places=4)
        zmag_err, phase_err = run_model.judge(result(362, -20), 5e3, 0)
        self.assertAlmostEqual(zmag_err, (362 / 1024 * 2 - 1) * 100, places=6)
        self.assertAlmostEqual(phase_err, -20 / 2048, places=9)

    def test_invalid_gives_none(self):
        for bad in (result(700, 500, ovr=1), result(700, 500, nozc=1), result(700, 500, done=-1)):
            self.assertIsNone(run_model.judge(bad, 10e3, 16.3e-9))

    def test_misses_in_both_orders(self):
        loads = {"a": (5e3, 0.0), "b": (5e3, 0.0), "c": (5e3, 0.0), "d": (5e3, 0.0)}
        # 5 kOhm is zratio 512: +9.4% and -9.4% miss, 0.025 pi rad misses, a flag misses
        results = {"a": result(560, 0), "b": result(464, 0), "c": result(512, 51), "d": result(512, 0, nozc=1)}
        rows, misses = run_model.sweep_table(results, loads)
        self.assertEqual(misses, 4)
        results = {"a": result(512, 0), "b": result(530, -30), "c": result(496, 40), "d": result(512, -41)}
        rows, misses = run_model.sweep_table(results, loads)
        self.assertEqual([row["miss"] for row in rows], [False, False, False, True])
        self.assertEqual(misses, 1)
        self.assertIn("5.00 kOhm", run_model.describe_miss(rows[3]))
        self.assertNotIn("=", run_model.describe_miss(rows[3]))

    def test_zmag_difference_sign(self):
        self.assertAlmostEqual(run_model.zmag_difference(730, 720), (730 / 720 - 1) * 100)
        self.assertLess(run_model.zmag_difference(720, 730), 0)
        with self.assertRaises(BenchError):
            run_model.zmag_difference(720, 0)


class ModelResults(unittest.TestCase):
    LINE = "result ref zratio 723 phase -12 np 142 nref 201 ovr 0 nozc 1 done_clock 6996"

    def test_parse(self):
        out = run_model.model_results(self.LINE + "\n", ["ref"])
        self.assertEqual(out["ref"], {"zratio": 723, "phase": -12, "np": 142, "nref": 201, "ovr": 0,
                                      "nozc": 1, "done_clock": 6996})

    def test_missing_garbled_or_twice_fails(self):
        for text in ("", self.LINE.replace("723", "7x3"), self.LINE + "\n" + self.LINE):
            with self.assertRaises(BenchError):
                run_model.model_results(text, ["ref"])


class Decks(unittest.TestCase):
    def test_bench_body_drops_cells_and_sets_params(self):
        body = run_model.bench_body("peak_hold.sp", {"vpeak": 0.4})
        self.assertIn(".param vpeak=0.4\n", body)
        self.assertNotIn(".include", body)
        self.assertNotIn("peak_hold:", body.splitlines()[0])
        with self.assertRaises(BenchError):
            run_model.bench_body("peak_hold.sp", {"nosuch": 1})

    def test_whole_circuit_deck(self):
        body = run_model.bench_body("measure_ref.sp")
        self.assertIn("cel el_load vmid 16.3n", body)
        self.assertIn(os.path.join(ROOT, "build/rtl/sarzo_seq.vvp"), body)
        self.assertNotIn("$ROOT", body)
        self.assertIn("tran 1u 7.05m 0 0.4u", body)
        parents = run_model.parents()
        self.assertIn(".subckt sarzo_core", parents)
        self.assertIn(".subckt sine_gen", parents)
        self.assertNotIn(".include", parents)

    def test_whole_deck_counts_short_half_periods(self):
        text = run_model.whole_deck({"header": "/h/header.spice", "netlist": "/h/cells.spice"})
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("measure_ref:"))
        self.assertEqual(lines[1:3], [".include /h/header.spice", ".include /h/cells.spice"])
        self.assertEqual(text.count(".endc"), 1)
        self.assertLess(text.index('echo "np_short'), text.index('echo "nref_short'))
        self.assertLess(text.index('echo "nref_short'), text.index("\nlinearize "))
        self.assertLess(text.index("let qnet"), text.index("\nlinearize "))
        self.assertIn("td=0.005893000", text)

    def short_counts(self, glitch_us):
        """The short-edge lines in ngspice on a 100 kHz square wave, with one 0.3 us pulse in a
        low half period at glitch_us."""
        folder = tempfile.mkdtemp(prefix="short_edges_", dir=BUILD)
        with open(os.path.join(folder, "toy.sp"), "w") as handle:
            handle.write(f"""short half periods of a toy fosc
vsq sq 0 pulse(0 1.8 1u 20n 20n 4.98u 10u)
vgl gl 0 pulse(0 1.8 {glitch_us}u 10n 10n 0.3u 1)
bfo fosc 0 v=max(v(sq),v(gl))
vdd vdd 0 1.8
.control
tran 0.2u 7m 0 0.2u
let vdd0 = v(vdd)[0]
let fhigh = v(fosc) gt vdd0/2
let npoints = length(time)
let fedge = abs(fhigh[1,npoints-1] - fhigh[0,npoints-2])
let tedge = time[1,npoints-1]
{run_model.short_edges()}
let qnet = integ(fosc)
linearize qnet
.endc
.end
""")
        result = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=folder, capture_output=True, text=True)
        self.assertNotIn("rror", result.stdout + result.stderr)
        with open(os.path.join(folder, "short.txt")) as handle:
            return handle.read().split()

    def test_short_half_periods_known_answer(self):
        self.assertEqual(self.short_counts(5007.5), ["np_short", "1", "nref_short", "0"])
        self.assertEqual(self.short_counts(6007.5), ["np_short", "0", "nref_short", "1"])
        self.assertEqual(self.short_counts(3007.5), ["np_short", "0", "nref_short", "0"])

    def test_unknown_include_fails(self):
        with self.assertRaises(BenchError):
            run_model.strip_includes("* deck\n.include /somewhere/else.lib\n", {})


class Model(unittest.TestCase):
    """The model in Icarus on a few loads with the parameters of a tt run."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="model_test_", dir=BUILD)
        cls.params = os.path.join(CASES, "model_params_tt.txt")
        loads = {"ref": (10e3, 16.3e-9), "r6k": (6e3, 0.0), "c40k": (0.0, 1 / (run_model.OMEGA * 40e3))}
        cls.results = run_model.run_model(cls.folder, cls.params, loads, 1.8)

    def test_reference_load(self):
        zmag_err, phase_err = run_model.judge(self.results["ref"], 10e3, 16.3e-9)
        self.assertLess(abs(zmag_err), 2)
        self.assertLess(abs(phase_err), 0.01)
        self.assertEqual(self.results["ref"]["done_clock"], 6996)

    def test_resistor_and_capacitor(self):
        zmag_err, phase_err = run_model.judge(self.results["r6k"], 6e3, 0)
        self.assertLess(abs(zmag_err), 2)
        self.assertLess(abs(phase_err), 0.005)
        zmag_err, phase_err = run_model.judge(self.results["c40k"], 0, 1 / (run_model.OMEGA * 40e3))
        self.assertLess(abs(zmag_err), 4)
        self.assertAlmostEqual(self.results["c40k"]["phase"] / 2048, 0.5, delta=0.01)

    def run_tb(self, params_text, loads_text):
        params = os.path.join(self.folder, "params_case.txt")
        loads = os.path.join(self.folder, "loads_case.txt")
        with open(params, "w") as handle:
            handle.write(params_text)
        with open(loads, "w") as handle:
            handle.write(loads_text)
        return subprocess.run(["vvp", "-n", os.path.join(self.folder, "model_tb.vvp"),
                               f"+sarzo_params={params}", f"+loads={loads}"], capture_output=True, text=True)

    def test_unknown_or_garbled_parameter_fails(self):
        base = case("model_params_tt.txt")
        for text in (base + "osc_gian_hz 1e6\n", base.replace("osc_td_ns ", "osc_td_ns x"), "# nothing\n"):
            run = self.run_tb(text, "ref rc 10e3 16.3e-9 0\n")
            self.assertTrue(run.returncode != 0 or "FATAL" in run.stdout + run.stderr, text[-40:])
            self.assertNotIn("result ref", run.stdout)

    def test_special_loads(self):
        run = self.run_tb(case("model_params_tt.txt"),
                          "open open 0 0 0\nshort short 0 0 0\nnoiin rc 10e3 16.3e-9 0 0\nr50k rc 50e3 0 0\n")
        out = run_model.model_results(run.stdout, ["open", "short", "noiin", "r50k"])
        self.assertEqual(out["open"]["ovr"], 1)
        self.assertEqual(out["short"]["nozc"], 1)
        self.assertEqual((out["noiin"]["nref"], out["noiin"]["ovr"], out["noiin"]["nozc"]), (0, 1, 1))
        self.assertEqual(out["r50k"]["ovr"], 1)


class SweepRecord(unittest.TestCase):
    def test_config_holds_one_bench_with_the_model_cells(self):
        text = sweep.config_text(os.path.join(ROOT, "signoff", "sarzo.toml"))
        self.assertEqual(text.count("[[bench]]"), 1)
        self.assertIn('command = "python3 model/run_model.py --sweep-only"', text)
        self.assertIn('"relax_osc"', text)
        self.assertIn('include = "signoff/sarzo.limits.toml"', text)

    def test_record_lists_misses_and_failed_corners(self):
        folder = tempfile.mkdtemp(prefix="sweep_test_", dir=BUILD)
        corner = os.path.join(folder, "spec", "model_sweep", "tt")
        os.makedirs(corner)
        rows = [{"zmag_kohm": 40.0, "lag_pirad": 0.5, "zratio": 3900, "phase": 1060, "np": 1, "nref": 1,
                 "ovr": 0, "nozc": 0, "zmag_err_pct": -4.8, "phase_err_pirad": 0.0176, "miss": False},
                {"zmag_kohm": 5.0, "lag_pirad": 0.0, "zratio": 560, "phase": 0, "np": 1, "nref": 1,
                 "ovr": 0, "nozc": 0, "zmag_err_pct": 9.375, "phase_err_pirad": 0.0, "miss": True}]
        run_model.write_sweep_csv(os.path.join(corner, "sweep.csv"), rows)
        with open(os.path.join(corner, "model_params.txt"), "w") as handle:
            handle.write("osc_td_ns 2\n")
        text, table = sweep.record(folder, ["tt", "ss_cold"])
        self.assertIn("tt: 2 points, 1 miss", text)
        self.assertIn("5.00 kOhm", text)
        self.assertIn("ss_cold: no result", text)
        self.assertEqual(len(table), 2)
        self.assertEqual(table[1]["corner"], "tt")


if __name__ == "__main__":
    unittest.main(verbosity=1)
