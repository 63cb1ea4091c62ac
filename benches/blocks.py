#!/usr/bin/env python3
"""blocks bench: bias unit, oscillator bands, pump currents, window comparator and TSPC speed on transistors, the model fitted to them, and the logic's cold start around that model."""

import dataclasses
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import band_ramp, bands, bias, logic, pump, spice, tspc_check, wincmp  # noqa: E402
from fabricpll.model import fit as model_fit, linear, spur  # noqa: E402

TSPC_CLOCK_GHZ = 4.2
# The TSPC passes through the same states in every division, so three counted divisions after
# the two skipped ones show a wrong division as eight do, for a third less CPU.
TSPC_COUNTED = 3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks" / spice.corner_name())
    begun = pump._cpu()

    # bias unit and its start
    for name, value in bias.measure_bias(folder / "bias").items():
        print(f"{name} = {value:.4f}")

    # oscillator bands over the window and the pump's compliance
    table = bands.measure_bands(folder / "bands", short=True)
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
    print(f"bands_long_plan = {len(table['long_plan_bands'])}")
    print(f"bands_cpu_s = {table['cpu_s']:.0f}")

    # pump currents for each ratio over the window and at the compliance ends
    currents = pump.measure_currents(folder / "pump")
    for name, value in currents.items():
        print(f"{name} = {value:.4f}")

    # PFD's reset pulse and charge at zero phase error, for the model
    started = pump._cpu()
    pfd = pump.measure_pfd(folder / "pfd", currents["cp_icp_r16_ua"], offsets=(0,), cycles=pump.MODEL_CYCLES)
    for name, value in pfd.items():
        print(f"{name} = {value:.4f}")
    print(f"pfd_cpu_s = {pump._cpu() - started:.0f}")

    # loop filter's R, C1 and C2 from its admittance, for the model
    started = pump._cpu()
    resistance, c1, c2 = model_fit.measure_filter(folder / "filter")
    print(f"lpf_r_kohm = {resistance / 1e3:.4f}")
    print(f"lpf_c1_pf = {c1 * 1e12:.4f}")
    print(f"lpf_c2_pf = {c2 * 1e12:.4f}")
    print(f"filter_cpu_s = {pump._cpu() - started:.0f}")

    # band cells with slow high: the leakage step and the current ramp, for the model
    ramp, shape = band_ramp.measure(folder / "ramp")
    band_ramp.print_figures(ramp)

    # window comparator and preset level at both supply ends, with a fixed-seed mismatch
    window = wincmp.measure_window(folder / "window")
    print(f"win_seed = {window.pop('win_seed')}")
    print(f"win_devices = {window.pop('win_devices')}")
    print(f"win_reruns = {window.pop('win_reruns')}")
    window_cpu = window.pop("win_cpu_s")
    for name, value in window.items():
        print(f"{name} = {value:.4f}")
    print(f"window_cpu_s = {window_cpu:.0f}")

    # TSPC dividing with I at the fast corner's top band
    started = pump._cpu()
    check = tspc_check.check_tspc(folder / "tspc", clk_ghz=TSPC_CLOCK_GHZ, counted=TSPC_COUNTED)
    for ratio, entry in sorted(check["ratios"].items()):
        print(f"tspc_wrong_div{ratio} = {entry['wrong']}")
    print(f"tspc_wrong_divisions = {check['wrong']}")
    delays = [entry["fb_delay_ps"] for entry in check["ratios"].values() if entry["fb_delay_ps"] is not None]
    if not delays:
        sys.exit("the TSPC runs give no clk-to-fb delay for the model")
    print(f"tspc_fb_delay_ps = {sum(delays) / len(delays):.2f}")
    print(f"tspc_cpu_s = {pump._cpu() - started:.0f}")

    # the model, fitted to the runs above
    vdd = spice.corner_value("vdd")
    held = wincmp.for_fit(window, vdd)
    fit = model_fit.build(spice.corner_name(), vdd, table, currents, pfd=pfd,
                          tspc_delay=sum(delays) / len(delays) * 1e-12, preset=held, window=held,
                          filter_rc=(resistance, c1, c2),
                          rscale=spice.corner_value("rscale"), cscale=spice.corner_value("cscale"),
                          ramp=band_ramp.model_inputs(ramp, shape))
    if not any(abs(vdd - supply) < 1e-9 for supply in wincmp.SUPPLIES):
        note = (f"window and preset_vctl interpolated to {vdd:g} V between the supply ends "
                f"{' and '.join(f'{supply:g}' for supply in wincmp.SUPPLIES)} V")
        fit = dataclasses.replace(fit, notes=fit.notes + (note,))
    fit.save(folder)
    for note in fit.notes:
        print(f"model fit: {note}", file=sys.stderr)
    rows = linear.loop_table(fit)
    for row in rows:
        tag = f"r{row['ratio']}_b{row['band']:02d}"
        print(f"model_bw_{tag}_mhz = {row['bandwidth_hz'] / 1e6:.4f}")
        print(f"model_peaking_{tag}_db = {row['peaking_db']:.4f}")
    worst = linear.extremes(rows)
    print(f"bw_min_mhz = {worst['bw_min_mhz']:.4f}")
    print(f"bw_max_mhz = {worst['bw_max_mhz']:.4f}")
    print(f"peaking_db = {worst['peaking_db']:.4f}")
    print(f"phase_margin_min_deg = {worst['phase_margin_min_deg']:.2f}")
    for key in ("bw_min", "bw_max", "peaking", "phase_margin"):
        ratio, band = worst[f"{key}_at"]
        print(f"{key}_ratio = {ratio}")
        print(f"{key}_band = {band}")
    found = spur.worst_spur(fit)
    print(f"ref_spur_dbc = {found['ref_spur_dbc']:.2f}")
    print(f"ref_spur_ratio = {found['ratio']}")

    # cold start: the logic's RTL closed around the model fitted above
    started = pump._cpu()
    cases = folder / "logic"
    cases.mkdir(parents=True, exist_ok=True)
    try:
        results, figures = logic.run_cases(cases, logic.save_fit(fit, cases / "fit.pickle"),
                                           list(logic.COLD_STARTS.values()))
        times, worst = logic.cold_start_figures(results, figures)
    except logic.LogicBenchError as exc:
        sys.exit(f"cold start: {exc}")
    for ratio, value in sorted(times.items()):
        print(f"cold_start_r{ratio}_us = {value:.3f}")
    print(f"cold_start_us = {times[worst]:.3f}")
    print(f"cold_start_ratio = {worst}")
    print(f"cold_start_cpu_s = {pump._cpu() - started:.0f}")
    print(f"cpu_seconds = {pump._cpu() - begun:.0f}")


if __name__ == "__main__":
    main()
