#!/usr/bin/env python3
"""Tests of doc/characteristics.py, the datasheet's table of characteristics."""

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import characteristics  # noqa: E402

BUILD = os.path.join(ROOT, "build", "tests")
os.makedirs(BUILD, exist_ok=True)
HEAD = "row,where,value,unit,netlist\n"


def spec_dir(values, decks, report='{"figures": {"supply_total_ua": 6.5}}'):
    """A run folder with report.json, and its spec folder with values.csv and one run.sp a bench."""
    top = tempfile.mkdtemp(prefix="characteristics_", dir=BUILD)
    with open(os.path.join(top, "report.json"), "w") as handle:
        handle.write(report)
    folder = os.path.join(top, "spec")
    os.makedirs(folder)
    with open(os.path.join(folder, "values.csv"), "w") as handle:
        handle.write(values)
    for bench, text in decks.items():
        # a bench named as BENCH/SUB keeps its deck in a folder of its own below the corner's
        bench, _, sub = bench.partition("/")
        os.makedirs(os.path.join(folder, bench, "tt", sub))
        with open(os.path.join(folder, bench, "tt", sub, "run.sp"), "w") as handle:
            handle.write(text)
    return folder


def entry(text, label):
    """The cells of one table row, after its label."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start + 1:start + 8]]


WHOLE = "xcore vdd 0 iin vmid vref el sarzo_core\n"
BLOCK = "xdut vddp 0 en vbp vbn el vmid pk_rst pk_trk hold peak_det\n"
ZMAG = "|Z| error, reference load (10 kOhm || 16.3 nF)"
HOLD = "held peak error over its allowance (1.5% + 1.5 mV)"


class Table(unittest.TestCase):
    def test_known_answer(self):
        folder = spec_dir(HEAD + "zmag_ref,tt,0.5,%,schematic\nzmag_ref,ss_cold,-1.25,%,schematic\n"
                          "zmag_ref,ff_hot,2,%,schematic\n", {"measure_ref": WHOLE})
        text = characteristics.table(folder, "test run")
        self.assertIn("Electrical characteristics, test run", text)
        self.assertEqual(entry(text, ZMAG), ["-1.25", "0.500", "2.00", "-8 to 8", "%", "tt, ss_cold, ff_hot",
                                             "schematic, array extracted"])

    def test_model_beside_the_whole_circuit(self):
        folder = spec_dir(HEAD + "zmag_ref,tt,1.2,%,schematic\nmodel_zmag,tt,-0.3,%,schematic\n",
                          {"measure_ref/whole": WHOLE})
        text = characteristics.table(folder, "r")
        self.assertEqual(entry(text, ZMAG)[6], "schematic, array extracted")
        self.assertEqual(entry(text, "model |Z| against the transistors, reference load")[6],
                         "model against schematic, array extracted")
        folder = spec_dir(HEAD + "model_char_zmag,tt,0.9,%,schematic\n", {})
        self.assertEqual(entry(characteristics.table(folder, "r"), "model |Z| error, reference load")[6], "model")

    def test_both_orders_and_worst_at_tt(self):
        rows = ["hold_error,tt vpeak=0.05,-0.3,x,schematic", "hold_error,tt vpeak=0.4,0.2,x,schematic",
                "hold_error,ff_hot vpeak=0.05,0.7,x,schematic"]
        for order in (rows, rows[::-1]):
            folder = spec_dir(HEAD + "\n".join(order) + "\n", {"peak_hold": BLOCK})
            cells = entry(characteristics.table(folder, "r"), HOLD)
            self.assertEqual(cells[:3], ["-0.300", "-0.300", "0.700"])
            self.assertEqual(cells[5:], ["tt, ff_hot (3 cases)", "schematic"])

    def test_total_supply(self):
        text = characteristics.table(spec_dir(HEAD, {}), "r")
        self.assertEqual(entry(text, "supply current in all, analog and sequencer")[:4], ["", "6.50", "", "<= 12"])
        text = characteristics.table(spec_dir(HEAD, {}, '{"figures": {}}'), "r")
        self.assertEqual(entry(text, "supply current in all, analog and sequencer")[1], "not measured in this run")
        for report in ("", '{"figures": {"supply_total_ua": "6.5"}}', '{"checks": {}}'):
            with self.assertRaises(characteristics.TableError):
                characteristics.table(spec_dir(HEAD, {}, report), "r")

    def test_row_not_run(self):
        text = characteristics.table(spec_dir(HEAD, {}), "r")
        self.assertEqual(entry(text, ZMAG)[0], "not measured in this run")

    def test_missing_or_garbled_fails(self):
        for values, decks in ((HEAD + "zmag_ref,tt,x0.5,%,schematic\n", {"measure_ref": WHOLE}),
                              (HEAD + "zmag_ref,nocorner,0.5,%,schematic\n", {"measure_ref": WHOLE}),
                              ("row,value\nzmag_ref,0.5\n", {"measure_ref": WHOLE}),
                              (HEAD + "zmag_ref,tt,0.5,%,schematic\n", {})):
            with self.assertRaises(characteristics.TableError):
                characteristics.table(spec_dir(values, decks), "r")
        with self.assertRaises(characteristics.TableError):
            characteristics.table(os.path.join(BUILD, "no_such_run"), "r")


if __name__ == "__main__":
    unittest.main()
