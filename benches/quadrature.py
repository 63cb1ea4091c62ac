#!/usr/bin/env python3
"""quadrature bench: I/Q error and duty of the four loaded phases over 20 mismatch seeds (transistors)."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import quadrature_path as path, spice, startup  # noqa: E402
from fabricpll.measure import MeasureError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, nargs="*", help="these seeds only (design runs)")
    parser.add_argument("--no-nominal", action="store_true", help="leave out the 1.75 and 2.0 GHz runs (design runs)")
    parser.add_argument("--mismatched", nargs="*", choices=path.MISMATCHED,
                        help="offsets on these cells only (design runs)")
    parser.add_argument("--plot", type=Path, help="write the worst seed's four phases here")
    parser.add_argument("--folder", type=Path, help="run folder (design runs)")
    parser.add_argument("--replot", type=Path, metavar="FOLDER",
                        help="with --plot, plot the worst seed of a finished run's folder and stop")
    parser.add_argument("--picks", type=Path, help="the search's picks from an earlier run's search.json (design runs)")
    args = parser.parse_args()
    if (args.folder or args.picks or args.replot) and os.environ.get("SIGNOFF_DIR"):
        sys.exit("quadrature: the run folder, the search and the plot are signoff's")
    if (args.seeds is not None or args.no_nominal or args.mismatched is not None) and os.environ.get("SIGNOFF_DIR"):
        sys.exit("quadrature: fewer seeds or runs are for design runs only")
    if args.replot:
        if not args.plot:
            sys.exit("quadrature: --replot needs --plot")
        try:
            path.replot(args.replot, args.plot)
        except (OSError, ValueError, KeyError, MeasureError, spice.SpiceError) as error:
            sys.exit(f"quadrature: no plot from {args.replot}: {error}")
        return
    if spice.corner_name() not in spice.corners():
        sys.exit(f"quadrature: unknown corner '{spice.corner_name()}' (known: {', '.join(spice.corners())})")
    seeds = path.SEEDS if args.seeds is None else tuple(args.seeds)
    if len(set(seeds)) != len(seeds) or any(seed < 1 for seed in seeds):
        sys.exit("quadrature: seeds must be distinct and from 1 up")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build" / "quadrature" / spice.corner_name())
    folder.mkdir(parents=True, exist_ok=True)
    ratios = (path.RATIO,) + (() if args.no_nominal else path.NOMINAL_RATIOS)

    def report(line):
        print(line, file=sys.stderr)

    started = spice.children_cpu()
    try:
        vdd = spice.corner_value("vdd")
        if args.picks:
            stored = json.loads(args.picks.read_text())
            picks, curves = {int(k): v for k, v in stored["picks"].items()}, stored["curves"]
        else:
            picks, curves = path.search(folder / "search", vdd, ratios, report)
        search_cpu = spice.children_cpu() - started
        (folder / "search.json").write_text(json.dumps({"picks": picks, "curves": curves}, indent=1))
        keep = path.MISMATCHED if args.mismatched is None else tuple(args.mismatched)
        runs = path.run_all(folder, picks, vdd, seeds, ratios, report, keep)
        result = path.summarize(runs)
    except (spice.SpiceError, MeasureError, path.QuadratureError, startup.StartupError) as error:
        sys.exit(f"quadrature: {error}")
    cpu = spice.children_cpu() - started
    (folder / "runs.json").write_text(json.dumps(runs, indent=1))

    if args.plot:
        path.replot(folder, args.plot)

    report("seeds: " + " ".join(str(seed) for seed in seeds))
    report(f"worst I/Q error: {result['iq_error_signed_deg']:+.3f} deg on {result['iq_error_spacing']}, "
           f"seed {result['iq_error_seed']}, ratio {result['iq_error_ratio']}")
    for ratio in ratios:
        print(f"band_r{ratio} = {picks[ratio]['band']}")
        print(f"search_vctl_r{ratio}_v = {picks[ratio]['vctl']:.4f}")
    for run in runs:
        label = f"seed{run['seed']:02d}" if run["seed"] else f"nominal_r{run['ratio']}"
        print(f"{label}_iq_error_deg = {path.worst_quarter(run['quarter_deg'])[0]:.3f}")
        print(f"{label}_duty_min_pct = {min(run['duty_pct'].values()):.3f}")
        print(f"{label}_duty_max_pct = {max(run['duty_pct'].values()):.3f}")
        print(f"{label}_vctl_v = {run['vctl']:.4f}")
    for key in ("iq_error_deg", "iq_error_signed_deg", "duty_min_pct", "duty_max_pct",
                "quarter_sigma_deg", "duty_sigma_pct", "change_max_deg"):
        print(f"{key} = {result[key]:.3f}")
    for key in ("iq_error_seed", "iq_error_ratio", "duty_min_seed", "duty_max_seed", "samples"):
        print(f"{key} = {result[key]}")
    seeded = [run for run in runs if run["seed"]]
    print(f"frequency_error_max_pct = {max(abs(run['op_ghz'] / path.TARGETS[run['ratio']] - 1) for run in runs) * 100:.3f}")
    print(f"vctl_min_v = {min(run['vctl'] for run in seeded):.4f}" if seeded else "vctl_min_v = nan")
    print(f"vctl_max_v = {max(run['vctl'] for run in seeded):.4f}" if seeded else "vctl_max_v = nan")
    print(f"main_runs = {sum(run['main_runs'] for run in runs)}")
    print(f"step_fallbacks = {sum(run['fallbacks'] for run in runs)}")
    print(f"search_cpu_s = {search_cpu:.0f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
