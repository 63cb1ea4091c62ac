#!/usr/bin/env python3
"""settle bench: the loop at ratio 16 from preset codes, oscillator and dividers behavioural and fitted at the corner."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import loop, settle, spice  # noqa: E402
from fabricpll.model import fit as model_fit, timedomain  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the settling-transient PNG here (default: the run folder)")
    parser.add_argument("--start", choices=("lock", "midpoint"), default="lock",
                        help="vctl on its lock value, or at the filter's preset midpoint until preset falls")
    parser.add_argument("--cycles", type=int, help="reference cycles after the first edge")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "settle" / spice.corner_name())
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # band as the logic's search picks it, on transistors
    pick = loop.search_band(folder / "search", settle.TARGET_HZ)
    band = pick["band"]
    print(f"searched_bands = {' '.join(str(code) for code in pick['searched'])}")
    print(f"band = {band}")
    print(f"search_vctl_v = {pick['vctl']:.4f}")

    # oscillator fit in that band, on transistors
    fit = settle.measure_fit(folder / "fit", band)
    figures = fit["figures"]
    for vctl, freq, header, current in zip(figures["vctl"], figures["freq"], figures["header"],
                                           figures["current"]):
        tag = f"{round(vctl * 100):03d}"
        print(f"fit_f_{tag}_ghz = {freq / 1e9:.5f}")
        print(f"fit_header_{tag}_v = {header:.5f}")
        print(f"fit_vtoi_{tag}_ua = {current * 1e6:.3f}")
    low, high = (list(figures["vctl"]).index(edge) for edge in (0.22, 0.48))
    print(f"fit_f_low_ghz = {figures['freq'][low] / 1e9:.5f}")
    print(f"fit_f_high_ghz = {figures['freq'][high] / 1e9:.5f}")
    print(f"kvco_ghz_per_v = {fit['gain_hz_per_v'] / 1e9:.4f}")
    print(f"fit_current_residual_ua = {fit['current_residual_ua']:.3f}")
    print(f"fit_freq_residual_mhz = {fit['freq_residual_mhz']:.3f}")

    # settling run
    cycles = args.cycles or (settle.LOCK_CYCLES if args.start == "lock" else settle.CYCLES)
    result = settle.transient(folder / "run", fit["law"], cycles, args.start)
    print(f"time_step_ps = {result['step'] * 1e12:.2f}")
    # a stopped first run keeps its log in run/, and the fallback runs in run/fallback
    print(f"step_fallback = {0 if result['stopped'] is None else 1}")
    print(f"stopped_run_cpu_seconds = {result['lost_cpu_seconds']:.0f}")
    print(f"midpoint_vctl_v = {result['preset_vctl']:.5f}")
    print(f"midpoint_freq_ghz = {result['preset_freq_hz'] / 1e9:.5f}")
    print(f"midpoint_error_ppm = {(result['preset_freq_hz'] / settle.TARGET_HZ - 1) * 1e6:.0f}")
    if args.start == "lock":
        print(f"lock_vctl_v = {result['lock_vctl']:.5f}")
    print(f"run_after_start_ns = {result['length'] * 1e9:.1f}")
    out = settle.settle_figures(result["wave"], after=result["after"])
    print(f"start_error_ps = {out['start_error_ps']:.2f}")
    print(f"lock_error_ps = {out['lock_error_ps']:.3f}")
    print(f"freq_error_ppm = {out['freq_error_ppm']:.3f}")
    print(f"fb_freq_error_ppm = {out['fb_freq_error_ppm']:.3f}")
    print(f"last_error_above_20ps_ns = {out['settled_ns']:.1f}")
    print(f"final_vctl_v = {result['wave']['v(vctl)'][-1]:.5f}")
    print(f"run_cpu_seconds = {result['cpu_seconds']:.0f}")
    print(f"run_points = {result['points']}")

    # the model from the same start, with the pump, PFD and filter measured in this run
    if args.start == "lock":
        model, model_cpu = model_fit.measure_lock_band(folder / "model", band, figures["vctl"], figures["freq"])
        for line in timedomain.comparison_lines(model, settle.RATIO, band, result["lock_vctl"], out["errors"]):
            print(line)
        print(f"model_cpu_s = {sum(model_cpu.values()):.0f}")

        # Static phase from a short run started where the model settles, since the
        # settling run's last cycles still carry the tail of its 100 ps step.
        try:
            state = settle.settled_state(model, band, result["lock_vctl"], out["errors"][0])
        except settle.SettleError as error:
            print(f"static phase unmeasured: {error}")
        else:
            print(f"model_settled_vctl_v = {state['vctl']:.6f}")
            print(f"model_settled_c1_v = {state['zero']:.6f}")
            print(f"model_static_phase_ps = {state['static_phase'] * 1e12:.3f}")
            print(f"model_static_phase_change_ps = {state['change'] * 1e12:.4f}")
            state["start_vctl"], state["start_zero"] = settle.state_before(model, state["vctl"], state["zero"],
                                                                           settle.LOCK_FIRST)
            held = settle.held_transient(folder / "held", fit["law"], result["probe"], state,
                                         step=result["step"],
                                         fallback=None if result["stopped"] else settle.FALLBACK_STEP)
            print(f"held_time_step_ps = {held['step'] * 1e12:.2f}")
            print(f"held_run_cycles = {settle.HELD_CYCLES}")
            held_out = settle.held_figures(held["wave"])
            for line in settle.static_phase_lines(held_out):
                print(line)
            print(f"held_run_cpu_seconds = {held['cpu_seconds']:.0f}")
    else:
        print("static phase unmeasured: the midpoint start has no settled model state to start from")
    print(f"cpu_seconds = {settle.cpu_since(started):.0f}")
    settle.plot(result["wave"], out, args.plot or folder / "settle-transient.png", spice.corner_name(),
                args.start)


if __name__ == "__main__":
    main()
