#!/usr/bin/env python3
"""cycles bench: ten reference cycles on transistors alone, ratio 18, started in lock with a 20 ps offset."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import loop, measure, pump, spice  # noqa: E402

RATIO = 18
OFFSET = 20e-12
CYCLES = 10
# Typical and slow run the probe and the closed loop at 4 ps, as the loop bench does, and both
# again at 3 ps if a 4 ps run stops with a time step too small. A development run at typical
# with other runs sharing the machine read a correction ratio of 0.783 at 4 ps (0.769 at 3 ps in
# the CI run of commit 1ed645e), count 0 and 2.732 mW, with 11767 points in the closed-loop run.
STEP = 4e-12
FALLBACK_STEP = 3e-12
# At the fast corner the closed-loop run stopped at 20.5 ns with the loop bench's 3 ps
# (time step too small at the reference driver), and a later run at 3 ps stopped too; 2, 2.5
# and 2.75 ps ran through. Development runs at fast read a correction ratio of 0.8348 at
# 2.75 ps and 0.8278 at 2.5 ps against 0.8270 at 2 ps (clean-clone spec run of commit
# ee4e103), with the same counts and power. At 2.5 ps the bench took 611 CPU seconds inside
# the whole CI run of commit 1ed645e, over its 10 minutes, and 2.75 ps takes about 8 % less.
# A development run at fast that tried 4 ps first stopped in the probe at 1.5 ns (time step too
# small at the reference driver's refmid) and went on at 2.75 ps to 0.8348, count 0 and 3.496 mW,
# 829 CPU s with other runs sharing the machine, so fast starts at 2.75 ps. With C1 at 52 pF the
# probe at 2.75 ps stopped at 5.2 ns (time step too small at refmid, whole CI run of commit
# f59c7d8), and at 2.5 ps it ran through to 0.8267, count 0 and 3.496 mW in 400 CPU s.
FAST_STEP = 2.75e-12
FAST_FALLBACK_STEP = 2.5e-12
# Every figure is read over the same ten windows, each from half a period before its
# reference edge to half a period after it. The run ends a little after the last window.
TAIL = 0.6


def main():
    started = loop.process_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "cycles" / spice.corner_name())
    # The probe of the whole deck corrects the search's vctl, and these rows need the start
    # within the lock criterion only, so the oscillator-alone refinement is left out.
    point = loop.lock_point(folder / "lockpoint", RATIO, refine=False)
    print(f"searched_bands = {' '.join(str(band) for band in point['searched'])}")
    print(f"preset_band = {point['band']}")
    print(f"preset_vctl_v = {point['vctl']:.6f}")

    fast = spice.corner_name().startswith("fast")
    result = loop.transient(folder / "run", RATIO, point, OFFSET, CYCLES - 1, tail=TAIL,
                            step=FAST_STEP if fast else STEP, fallback=FAST_FALLBACK_STEP if fast else FALLBACK_STEP)
    print(f"time_step_ps = {result['step'] * 1e12:.2f}")
    # a stopped first run keeps its log in run/, and the fallback runs in run/fallback
    print(f"step_fallback = {0 if result['stopped'] is None else 1}")
    print(f"probe_error_ppm = {result['probe_error_ppm']:.2f}")
    print(f"preset_whole_deck_vctl_v = {result['vctl']:.6f}")
    print(f"start_offset_ppm = {result['start_offset_ppm']:.2f}")
    print(f"reference_driver_delay_ps = {result['driver_delay'] * 1e12:.2f}")
    for node, offset in result["start_offsets"].items():
        print(f"start_trim_{node.replace('xpll.', '').replace('.', '_')}_mv = {offset * 1e3:.4f}")
    edges = result["edges"]
    reference = edges["ref"][:CYCLES]
    bounds = loop.cycle_bounds(reference, CYCLES)
    start, stop = bounds[0], bounds[-1]

    expected = {"op": RATIO, "yi": RATIO // 2, "fb": 1}
    worst = 0
    for name, count in expected.items():
        counts = measure.cycle_counts(edges[name], bounds)
        print(f"count_{name}_min = {min(counts)}")
        worst = max(worst, measure.count_error(edges[name], bounds, count))
    print(f"count_error = {worst}")

    # net charge into the filter from the capacitor voltages
    wave = result["wave"]
    charge = loop.filter_charge(wave["time"], wave["v(xpll.xlpf.zero)"], wave["v(xpll.vctl)"],
                                start, stop, spice.corner_value("cscale"))
    _, errors = measure.edge_errors(reference, edges["fb"])
    current = pump.measure_currents(folder / "pump")[f"cp_icp_r{RATIO}_ua"] * 1e-6
    print(f"pump_current_ua = {current * 1e6:.3f}")
    print(f"net_charge_fc = {charge * 1e15:.4f}")
    print(f"summed_error_ps = {errors.sum() * 1e12:.3f}")
    print(f"correction_ratio = {charge / (current * errors.sum()):.4f}")

    print(f"power_mw = {measure.power(wave['time'], wave['v(vdd)'], wave['i(vdd)'], start, stop) * 1e3:.3f}")
    print(f"run_cpu_seconds = {result['cpu_seconds']:.0f}")
    print(f"points_per_period = {result['points_per_period']:.1f}")
    print(f"cpu_seconds = {loop.process_cpu() - started:.0f}")


if __name__ == "__main__":
    main()
