#!/usr/bin/env python3
"""The done_clock rows of signoff/sarzo.toml hold the clock that the Icarus test gives.

Usage: test_done_clock.py LOG CONFIG, where LOG holds "done on clock N" from seq_done_tb.
"""

import re
import sys
import tomllib


def icarus_clock(text):
    found = re.findall(r"^done on clock (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("the Icarus log has no single 'done on clock N' line")
    return int(found[0])


def row_clocks(config):
    rows = [row for row in config.get("spec", []) if row.get("figure", "").endswith(".done_clock")]
    if not rows:
        raise ValueError("no row holds a done_clock figure")
    for row in rows:
        if row.get("min") != row.get("max"):
            raise ValueError(f"row {row.get('name')} must hold done_clock exactly")
    return {row["name"]: row["min"] for row in rows}


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            clock = icarus_clock(handle.read())
        with open(argv[2], "rb") as handle:
            rows = row_clocks(tomllib.load(handle))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"done_clock: {error}", file=sys.stderr)
        return 1
    wrong = {name: value for name, value in rows.items() if value != clock}
    for name, value in rows.items():
        print(f"{name}: row {value}, Icarus {clock}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
