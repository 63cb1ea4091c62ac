#!/usr/bin/env python3
"""band_check bench: the four bands around ratio 14's, the divider's supply step and the loop's peaking at ratio 14."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import band_check, bands, measure, pump, spice  # noqa: E402
from fabricpll.model import fit as model_fit, isf  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "band_check" / spice.corner_name())
    try:
        result = band_check.measure(folder)
    except (band_check.BandCheckError, bands.BandError, spice.SpiceError, pump.PumpError,
            model_fit.ModelError, isf.NoiseError, measure.MeasureError) as error:
        sys.exit(f"band_check bench: {error}")
    for name, value in band_check.figures(result).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if "unheld" in result:
        print(f"loop at ratio 14: not modelled, {result['unheld']} among codes "
              f"{' '.join(str(code) for code in result['codes'])}")
        return
    for note in result["fit"].notes:
        print(f"model fit: {note}", file=sys.stderr)


if __name__ == "__main__":
    main()
