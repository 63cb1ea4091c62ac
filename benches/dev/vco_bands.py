"""Band table at one corner (FABRICPLL_CORNER), printed, with the tuning-curve PNG."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from fabricpll import bands, spice  # noqa: E402

corner = spice.corner_name()
folder = Path(__file__).resolve().parents[2] / "build" / "vco" / corner
chosen = [int(b) for b in sys.argv[1:]] or list(range(16))
result = bands.measure_bands(folder, chosen)
print(f"corner {corner}  cpu {result['cpu_s']:.1f} s")
print("band  " + "  ".join(f"{v:6.2f}" for v in result["vctl"]) + "   kvco   mW@0.35")
for band in chosen:
    print(f"{band:4d}  " + "  ".join(f"{f:6.3f}" for f in result["freq_ghz"][band])
          + f"  {result.get('kvco_ghz_per_v', {}).get(band, float('nan')):5.2f}  {result['power_mw'][band][2]:.3f}")
for key in ("vco_fmin_ghz", "vco_fmax_ghz", "band_overlap_pct"):
    if key in result:
        print(f"{key} = {result[key]:.3f}")
print("search", result["search"])
bands.plot_bands(result, folder / "bands.png")
