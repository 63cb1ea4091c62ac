"""Start of the whole transistor deck at one corner: its offsets and the oscillator's frequency each ns."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from fabricpll import loop, measure, spice  # noqa: E402

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("band", type=int)
parser.add_argument("vctl", type=float)
parser.add_argument("--ratio", type=int, default=18)
parser.add_argument("--stop", type=float, default=3e-9)
parser.add_argument("--step", type=float, default=loop.MAX_STEP)
parser.add_argument("--no-trim", action="store_true", help="start without taking off the offsets")
args = parser.parse_args()

corner = spice.corner_name()
folder = ROOT / "build" / "start" / corner
core, trim, start_cpu = loop.start_state(folder, args.ratio, args.band, args.vctl)
print(f"corner {corner}  band {args.band}  vctl {args.vctl:.6f} V  start cpu {start_cpu:.1f} s")
for node, offset in trim.items():
    print(f"offset {node:16s} {offset * 1e3:+.4f} mV")

deck = loop.deck(args.ratio, args.band, args.vctl, args.stop, core, step=args.step,
                 trim=None if args.no_trim else trim)
wave, cpu, points = loop.run(folder, "probe", deck)
time = wave["time"]
vdd = spice.corner_value("vdd")
edges = measure.crossings(time, wave["v(xpll.op)"], vdd / 2, "rise")
for start in np.arange(0.0, time[-1] - 0.5e-9, 1e-9):
    inside = edges[(edges >= start) & (edges < start + 1e-9)]
    high = min(start + 1e-9, time[-1])
    filter_offset = (measure.mean(time, wave["v(xpll.vctl)"], start + 0.1e-9, high)
                     - measure.mean(time, wave["v(xpll.xlpf.zero)"], start + 0.1e-9, high))
    print(f"{start * 1e9:4.1f} ns  op {measure.frequency(inside) / 1e9:.5f} GHz  "
          f"vctl less C1's node {filter_offset * 1e3:+.4f} mV")
print(f"cpu {cpu:.1f} s  points {points}")
