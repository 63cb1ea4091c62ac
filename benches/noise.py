#!/usr/bin/env python3
"""noise bench: random jitter estimate in lock at every ratio, from the bench's own band search, pump, filter and ring runs."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import bands, measure, pump, spice  # noqa: E402
from fabricpll.model import fit as model_fit, noise  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the phase-noise PNG of the worst ratio here")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "noise" / spice.corner_name())
    try:
        result = noise.estimate(folder)
    except (noise.NoiseError, spice.SpiceError, pump.PumpError, model_fit.ModelError, bands.BandError,
            measure.MeasureError) as error:
        sys.exit(f"noise bench: {error}")
    noise.print_figures(result)
    if args.plot:
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        noise.plot(result, args.plot)
        print(f"wrote {args.plot}", file=sys.stderr)


if __name__ == "__main__":
    main()
