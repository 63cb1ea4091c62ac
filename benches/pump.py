#!/usr/bin/env python3
"""pump bench: pump currents, PFD charge, filter preset and window comparator trips on transistors."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import pump, spice, wincmp  # noqa: E402

PARTS = ("pump", "preset", "preset-bench", "window")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", nargs="*", metavar="part",
                        help=f"any of {', '.join(PARTS)} (default pump preset window); preset-bench holds "
                             "the filter from a bench diode instead of the bias cell")
    args = parser.parse_args()
    unknown = [part for part in args.parts if part not in PARTS]
    if unknown:
        parser.error(f"unknown parts {', '.join(unknown)}")
    args.parts = args.parts or ["pump", "preset", "window"]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "pump" / spice.corner_name())
    started = pump._cpu()
    figures = {}
    for part in args.parts:
        if part == "pump":
            figures.update(pump.measure_pump(folder / "pump"))
        elif part == "window":
            figures.update(wincmp.measure_window(folder / "window"))
        else:
            bench = part == "preset-bench"
            found = pump.measure_preset(folder / part, bench)
            figures.update({f"{key}{'_bench' if bench else ''}": value for key, value in found.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_total_s = {pump._cpu() - started:.0f}")


if __name__ == "__main__":
    main()
