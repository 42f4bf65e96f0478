#!/usr/bin/env python3
"""Tests of rtl/precision.py, and the precision of the built d_cosim image."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rtl"))

import precision  # noqa: E402

SCRIPT = os.path.join(ROOT, "rtl", "precision.py")
IMAGE = os.path.join(ROOT, "build", "rtl", "sarzo_seq.vvp")
HEAD = '#! /opt/sim/bin/vvp\n:ivl_version "13.0 (stable)" "(v13_0)";\n'


def image(line):
    return HEAD + line + ':vpi_module "system.vpi";\n'


def check(text, allowed="-9"):
    with tempfile.NamedTemporaryFile("w", suffix=".vvp", delete=False) as handle:
        handle.write(text)
    try:
        return subprocess.run([sys.executable, SCRIPT, handle.name, allowed], capture_output=True, text=True)
    finally:
        os.unlink(handle.name)


class Reading(unittest.TestCase):
    def test_known_values(self):
        self.assertEqual(precision.precision(image(":vpi_time_precision - 9;\n")), -9)
        self.assertEqual(precision.precision(image(":vpi_time_precision - 12;\n")), -12)
        self.assertEqual(precision.precision(image(":vpi_time_precision + 0;\n")), 0)

    def test_missing_twice_or_garbled(self):
        for text in (HEAD, image(":vpi_time_precision - 9;\n:vpi_time_precision - 12;\n"),
                     image(":vpi_time_precision -9;\n"), image(":vpi_time_precision - ns;\n")):
            with self.assertRaises(precision.PrecisionError):
                precision.precision(text)


class Limit(unittest.TestCase):
    def test_nanosecond_passes(self):
        self.assertEqual(check(image(":vpi_time_precision - 9;\n")).returncode, 0)
        self.assertEqual(check(image(":vpi_time_precision - 8;\n")).returncode, 0)

    def test_finer_fails(self):
        self.assertNotEqual(check(image(":vpi_time_precision - 10;\n")).returncode, 0)
        self.assertNotEqual(check(image(":vpi_time_precision - 12;\n")).returncode, 0)

    def test_unreadable_fails(self):
        self.assertNotEqual(check(HEAD).returncode, 0)
        self.assertNotEqual(check(image(":vpi_time_precision - 9;\n"), "nine").returncode, 0)
        missing = subprocess.run([sys.executable, SCRIPT, os.path.join(ROOT, "build", "no_image.vvp"), "-9"],
                                 capture_output=True, text=True)
        self.assertNotEqual(missing.returncode, 0)


class BuiltImages(unittest.TestCase):
    def test_cosim_image_at_one_nanosecond(self):
        result = subprocess.run([sys.executable, SCRIPT, IMAGE, "-9"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("time_precision = 1e-9", result.stdout)

    def test_kit_models_at_their_own_precision_fail(self):
        # the logic bench's image keeps the kit's 1 ps models, which the check must refuse
        with tempfile.TemporaryDirectory() as folder:
            built = os.path.join(folder, "seq.vvp")
            subprocess.run(["iverilog", "-g2012", "-s", "sarzo_seq", "-o", built, "-c", "rtl/sarzo_seq.f"],
                           cwd=ROOT, check=True, env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))
            result = subprocess.run([sys.executable, SCRIPT, built, "-9"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("1e-12", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=1)
