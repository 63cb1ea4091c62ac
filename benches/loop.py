#!/usr/bin/env python3
"""loop bench: the whole PLL on transistors, ratio 16, started on frequency with a 100 ps phase error."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import loop, measure, spice  # noqa: E402
from fabricpll.model import fit as model_fit, timedomain  # noqa: E402

RATIO = 16
OFFSET = 100e-12
# The lock figures are read over the last 16 cycles. The edge error is within 20 ps from about
# 76 ns on, but the frequency row needs the undershoot's slope to have fallen: in the model fb
# drifts 144 ppm over the last 16 cycles of a 44-cycle run and 65 ppm over a 48-cycle run's.
CYCLES = 48
LAST = 16
# The run is held to its maximum step, so its CPU goes nearly as 1 / STEP. In 48-cycle runs at
# typical 3 ps read a lock error of 7.68 ps and a static phase of 7.15 ps with 1337 CPU seconds
# in the probe and the run (clean-clone spec run of commit ee4e103), 3.5 ps 6.74 and 6.11 ps
# with 1180 s and a model error of 2.00 % (commit e97780e, 1508 s for the whole bench inside
# a whole CI run, over its 25 minutes), and 4 ps 6.63 and 6.14 ps and 1.90 % (development run
# on a loaded machine). A relative tolerance of 2e-3 at 3 ps saved 3 %. The whole-deck probe
# runs at the same step, so the start stays on frequency. At 5 ps the probe ran through but the
# closed-loop run stopped at 1.65 ns with a time step too small (Whole-loop decks, section
# Loop bench figures).
STEP = 4e-12
# The last figure's window closes on the 49th reference edge, and fb and yi follow it within
# a fraction of an output period.
TAIL = 0.1


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference, errors = measure.edge_errors(result["edges"]["ref"], result["edges"]["fb"])
    wave = result["wave"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(4.8, 3.8), dpi=110, sharex=True)
    top.plot(reference * 1e9, errors * 1e12, marker=".", markersize=3, linewidth=0.8)
    top.axhspan(-20, 20, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"lock transient, ratio {RATIO}, {spice.corner_name()} (transistors)", fontsize=9)
    bottom.plot(wave["time"] * 1e9, wave["v(xpll.vctl)"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctl (mV)")
    bottom.set_xlabel("time (ns)")
    for axes in (top, bottom):
        axes.tick_params(labelsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the lock-transient PNG here (default: the run folder)")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args()

    started = loop.process_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / spice.corner_name())
    point = loop.lock_point(folder / "lockpoint", RATIO)
    print(f"searched_bands = {' '.join(str(band) for band in point['searched'])}")
    print(f"preset_band = {point['band']}")
    print(f"preset_vctl_v = {point['vctl']:.6f}")
    print(f"preset_error_ppm = {point['error_ppm']:.2f}")

    result = loop.transient(folder / "run", RATIO, point, OFFSET, args.cycles, step=STEP, tail=TAIL)
    print(f"time_step_ps = {result['step'] * 1e12:.2f}")
    print(f"probe_error_ppm = {result['probe_error_ppm']:.2f}")
    print(f"preset_whole_deck_vctl_v = {result['vctl']:.6f}")
    print(f"start_offset_ppm = {result['start_offset_ppm']:.2f}")
    print(f"reference_driver_delay_ps = {result['driver_delay'] * 1e12:.2f}")
    edges = result["edges"]
    target = RATIO * loop.REFERENCE_HZ / 2
    reference, errors = measure.edge_errors(edges["ref"], edges["fb"])
    inside = [error for time, error in zip(reference, errors) if abs(error) > 20e-12]
    settled = reference[-1] if not inside else max(
        time for time, error in zip(reference, errors) if abs(error) > 20e-12)

    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"lock_error_ps = {measure.lock_error(edges['ref'], edges['fb'], LAST) * 1e12:.3f}")
    print(f"freq_error_ppm = {abs(measure.freq_error_ppm(edges['yi'], edges['ref'], target, LAST)):.3f}")
    # The last 16 cycles still hold the 100 ps step's undershoot, so their mean edge error is
    # printed as such and the static phase row stays unmeasured: a settled run of this deck
    # would cost about as much CPU again.
    mean = measure.static_phase(edges["ref"], edges["fb"], LAST)
    print(f"mean_error_ps = {mean * 1e12:.3f}")
    print("static phase: unmeasured, the run's last cycles hold the phase step's tail")
    print(f"last_error_above_20ps_ns = {(settled - result['first']) * 1e9:.1f}")
    print(f"run_cpu_seconds = {result['cpu_seconds']:.0f}")
    print(f"points_per_period = {result['points_per_period']:.1f}")

    # The model from the same start, its band law set that far off at vctl. The law is the
    # search's own curve of the lock band, and the pump, PFD and filter are measured here.
    band = point["band"]
    model, model_cpu = model_fit.measure_lock_band(folder / "model", band, list(point["points"]),
                                                   [f * 1e9 for f in point["curve"]])
    for line in timedomain.comparison_lines(model, RATIO, band, result["vctl"], errors,
                                            start_offset_ppm=result["start_offset_ppm"]):
        print(line)
    print(f"model_cpu_s = {sum(model_cpu.values()):.0f}")
    print(f"cpu_seconds = {loop.process_cpu() - started:.0f}")
    plot(result, args.plot or folder / "lock-transient.png")


if __name__ == "__main__":
    main()
