#!/usr/bin/env python3
"""pump bench: pump currents, PFD charge, filter preset and window comparator trips on transistors."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import pump, spice, wincmp  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "pump" / spice.corner_name())
    figures = pump.measure_pump(folder / "pump")
    figures.update(pump.measure_preset(folder / "preset"))
    figures.update(wincmp.measure_window(folder / "window"))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
