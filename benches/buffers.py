#!/usr/bin/env python3
"""Release gate and phase buffers at one corner on transistors (make buffers CORNER=...)."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import buffers, spice  # noqa: E402
from fabricpll.measure import MeasureError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--wire2x", action="store_true", help="every quadrature wire load doubled")
    parser.add_argument("--power-up", action="store_true",
                        help="flops left to the operating point; release run only")
    args = parser.parse_args()
    name = args.corner + ("_wire2x" if args.wire2x else "") + ("_power_up" if args.power_up else "")
    folder = ROOT / "build" / "buffers" / name
    try:
        figures, failures = buffers.run_buffers(folder, args.corner, args.wire2x, args.power_up)
    except (spice.SpiceError, MeasureError) as error:
        sys.exit(f"buffers {name}: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
