#!/usr/bin/env python3
"""startup bench: oscillator and quadrature divider start-up from their latched states (transistors)."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import spice, startup  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "startup" / spice.corner_name())

    result = startup.measure_startup(folder)
    print(f"seed = {result['seed']}")
    print(f"vco_reference_ghz = {result['reference_ghz']:.4f}")
    print(f"vco_start_ns = {result['vco_start_ns']:.2f}")
    print(f"qdiv_start_ns = {result['qdiv_start_ns']:.2f}")
    print(f"startup_run_ns = {result['run_ns']:.2f}")
    print(f"startup_cpu_s = {result['cpu_s']:.0f}")
    if not result["vco_started"]:
        print("The ring never started: vco_start_ns is the run's length after pd falls.")
    if not result["qdiv_locked"]:
        print("The divider never locked: qdiv_start_ns is the run's length after pd falls.")


if __name__ == "__main__":
    main()
