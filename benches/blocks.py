#!/usr/bin/env python3
"""blocks bench: bias unit, oscillator bands, pump currents and TSPC speed on transistors."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import bands, bias, pump, spice, tspc_check  # noqa: E402

TSPC_CLOCK_GHZ = 4.2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks" / spice.corner_name())

    # bias unit and its start
    for name, value in bias.measure_bias(folder / "bias").items():
        print(f"{name} = {value:.4f}")

    # oscillator bands over the window and the pump's compliance
    table = bands.measure_bands(folder / "bands")
    print(f"vco_fmin_ghz = {table['vco_fmin_ghz']:.4f}")
    print(f"vco_fmax_ghz = {table['vco_fmax_ghz']:.4f}")
    print(f"band_overlap_pct = {table['band_overlap_pct']:.2f}")
    gains = table["kvco_ghz_per_v"]
    for band in sorted(gains):
        print(f"kvco_b{band:02d}_ghz_per_v = {gains[band]:.4f}")
    print(f"kvco_min_ghz_per_v = {min(gains.values()):.4f}")
    print(f"kvco_max_ghz_per_v = {max(gains.values()):.4f}")
    for ratio, pick in sorted(table["search"].items()):
        print(f"lock_band_r{ratio} = {pick['band']}")
        print(f"lock_vctl_r{ratio}_v = {pick['vctl']:.4f}")
    # the divider's tail follows the band code, so its supply rises with every band
    if table["divider_step_ua"] is None:
        sys.exit("the band runs give no two neighbouring bands for the divider's supply step")
    print(f"qdiv_tail_step_ua = {table['divider_step_ua']:.3f}")
    print(f"bands_cpu_s = {table['cpu_s']:.0f}")

    # pump currents for each ratio over the window and at the compliance ends
    for name, value in pump.measure_currents(folder / "pump").items():
        print(f"{name} = {value:.4f}")

    # TSPC dividing with I at the fast corner's top band
    check = tspc_check.check_tspc(folder / "tspc", clk_ghz=TSPC_CLOCK_GHZ)
    for ratio, entry in sorted(check["ratios"].items()):
        print(f"tspc_wrong_div{ratio} = {entry['wrong']}")
    print(f"tspc_wrong_divisions = {check['wrong']}")


if __name__ == "__main__":
    main()
