#!/usr/bin/env python3
"""qdiv_lock bench: the divider's lock-range edges beyond each band's span (transistors)."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import qdiv_lock, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", type=int, nargs="*", default=list(range(16)))
    parser.add_argument("--nominal-bands", action="store_true",
                        help="use the band plan's typical figures instead of measuring the oscillator")
    parser.add_argument("--ends", type=Path,
                        help="band ends from an earlier run's band_ends.json (design runs only)")
    parser.add_argument("--startup", action="store_true",
                        help="lock time from the equal state after nb comes up, then stop")
    parser.add_argument("--quality", type=float, nargs="*", metavar="GHZ",
                        help="I/Q, duty, swing and power at these input frequencies, then stop")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "qdiv" / spice.corner_name())
    folder.mkdir(parents=True, exist_ok=True)

    # design runs outside the signoff figures
    if args.startup:
        result = qdiv_lock.startup(folder / "startup")
        print(" ".join(f"{key} = {value}" for key, value in result.items()))
        return
    if args.quality:
        for ghz in args.quality:
            band = min(range(16), key=lambda k: abs(2.71 + 0.25 * k - ghz))
            result = qdiv_lock.quality(folder / f"quality_{ghz:g}", band, ghz)
            print(" ".join(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}"
                           for key, value in result.items()))
        return

    # oscillator band ends
    if (args.nominal_bands or args.ends) and os.environ.get("SIGNOFF_DIR"):
        sys.exit("nominal or stored band ends are for design runs only")
    if args.ends:
        stored = json.loads(args.ends.read_text())
        ends, band_cpu = {band: stored[str(band)] for band in args.bands}, 0.0
    elif args.nominal_bands:
        ends, band_cpu = qdiv_lock.nominal_ends(args.bands), 0.0
    else:
        ends, band_cpu = qdiv_lock.band_ends(folder / "bands", args.bands)
    (folder / "band_ends.json").write_text(json.dumps(ends, indent=1))

    # divider lock: a sweep run per band, and a refinement run for each side that drops
    result = qdiv_lock.lock_ranges(folder / "lock", ends)
    (folder / "steps.txt").write_text(qdiv_lock.report(result))
    edges = qdiv_lock.edge_lines(result, ends)
    (folder / "edges.txt").write_text("\n".join(edges) + "\n")
    for line in edges:
        print(line, file=sys.stderr)
    held = sum(entry[side]["bound"] for entry in result["bands"] for side in qdiv_lock.SIDES)
    total = 2 * len(result["bands"])
    dropped = f", {total - held} dropped and were stepped across" if held < total else ""
    print(f"{held} of {total} band ends held to their largest step{dropped}", file=sys.stderr)
    for name, key in (("a span", ""), ("compliance", "compliance_")):
        bound = ", a lower bound: that end held to its largest step" if result[f"{key}lower_bound"] else ""
        band = result["worst_band" if not key else "compliance_band"]
        side = result["worst_side" if not key else "compliance_side"]
        value = result["margin_pct" if not key else "compliance_margin_pct"]
        print(f"smallest margin beyond {name}: {value:.2f} % at band {band}, {side} side{bound}",
              file=sys.stderr)

    print(f"bands_cpu_s = {band_cpu:.0f}")
    print(f"divider_cpu_s = {result['cpu_s']:.0f}")
    print(f"fine_step_runs = {len(qdiv_lock.FINE_RUNS)}")
    print(f"cpu_s = {band_cpu + result['cpu_s']:.0f}")
    print(f"margin_pct = {result['margin_pct']:.2f}")
    print(f"margin_is_bound = {int(result['lower_bound'])}")
    print(f"compliance_margin_pct = {result['compliance_margin_pct']:.2f}")
    print(f"compliance_margin_is_bound = {int(result['compliance_lower_bound'])}")
    if result["tail_step_ua"] is not None:
        print(f"tail_step_ua = {result['tail_step_ua']:.2f}")


if __name__ == "__main__":
    main()
