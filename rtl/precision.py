#!/usr/bin/env python3
"""Time precision that a built Icarus image declares, held against the coarsest allowed.

Usage: precision.py IMAGE.vvp EXPONENT   (EXPONENT -9 allows 1 ns and coarser)
"""

import re
import sys

LINE = re.compile(r"^:vpi_time_precision ([+-]) (\d+);$")


class PrecisionError(Exception):
    pass


def precision(text):
    """The image's precision as a power of ten of seconds, from its one :vpi_time_precision line."""
    found = [line for line in text.splitlines() if line.startswith(":vpi_time_precision")]
    if len(found) != 1:
        raise PrecisionError(f"{len(found)} :vpi_time_precision lines, not one")
    match = LINE.match(found[0])
    if not match:
        raise PrecisionError(f"unreadable line {found[0]!r}")
    value = int(match.group(2))
    return -value if match.group(1) == "-" else value


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        allowed = int(argv[2])
        with open(argv[1]) as handle:
            value = precision(handle.read())
    except (OSError, ValueError, PrecisionError) as error:
        print(f"precision: {error}", file=sys.stderr)
        return 1
    print(f"time_precision = 1e{value}")
    if value < allowed:
        print(f"precision: {argv[1]} ticks at 1e{value} s, finer than 1e{allowed} s", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
