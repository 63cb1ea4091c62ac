#!/usr/bin/env python3
"""logic bench: the closed-loop cases of the logic in Icarus through cocotb, and the reset test."""

import argparse
import os
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fabricpll import logic  # noqa: E402

MISSES = ROOT / "benches" / "logic_misses.toml"


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(2)


def loop_fit(folder, plan):
    """The model's fit, measured on transistors at typical or the plan's, stored for the cocotb process."""
    try:
        from fabricpll.model.fit import measure_parts, nominal
    except ImportError as exc:
        fail(f"the loop model can't be imported ({exc}); --standin runs the stand-in of the tests")
    if plan:
        fit = nominal()
    else:
        fit, cpu = measure_parts(folder / "fit", "typical")
        for part, seconds in cpu.items():
            print(f"fit_{part}_cpu_s = {seconds:.0f}")
    print(f"model_ramp_rise_tau_us = {fit.slow_tau * 1e6:.3f}")
    print(f"model_ramp_fall_tau_us = {(fit.ramp_fall_tau or fit.slow_tau) * 1e6:.3f}")
    print(f"model_slow_step_per_cell = {fit.slow_step:.6f}")
    try:
        return logic.save_fit(fit, folder / "fit.pickle")
    except logic.LogicBenchError as exc:
        fail(str(exc))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standin", action="store_true",
                        help="close the loop around the stand-in of tests/logic, not the model")
    parser.add_argument("--plan", action="store_true",
                        help="the model with the plan's values (fabricpll.model.fit.nominal), no transistor runs")
    parser.add_argument("--no-reset", action="store_true",
                        help="leave out the reset test, which the logic bench's own row judges")
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeatable)")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    unknown = None
    if not args.no_reset:
        try:
            unknown, names = logic.run_reset_test(folder, logic.SOURCES, ROOT / "benches" / "logic_reset.sv")
        except logic.LogicBenchError as exc:
            fail(str(exc))
        for name in names:
            print(f"unknown output after reset: {name}")
    if args.standin and args.plan:
        fail("--standin and --plan exclude each other")
    fit_path = None if args.standin else loop_fit(folder, args.plan)
    try:
        results, by_case = logic.run_cases(folder, fit_path, args.case)
    except logic.LogicBenchError as exc:
        fail(str(exc))

    try:
        expected = args.case or logic.case_names(logic.CASES)
        misses = logic.read_misses(MISSES)
        tally = logic.tally(expected, results, {name: reason for name, reason in misses.items()
                                                 if name in expected})
    except logic.LogicBenchError as exc:
        fail(str(exc))

    for name in expected:
        verdict = "pass" if results[name] else "listed miss" if name in misses else "FAIL"
        print(f"case {name}: {verdict}")
    for name in tally["stale"]:
        print(f"note: {name} passes and is still listed as a miss")
    if tally["failures"] or tally["listed"]:
        print(f"the failed checks are in {folder / 'cases.log'}")
    for case, entry in by_case.items():
        print(f"figures {case}: " + ", ".join(f"{key} {value}" for key, value in entry.items() if key != "case"))
    for ratio, case in logic.COLD_STARTS.items():
        entry = by_case.get(case)
        if entry:
            print(f"cold_start_r{ratio}_us = {entry['cold_start_us']}")
    model = ("the stand-in of tests/logic" if args.standin else "fabricpll.model, plan values" if args.plan
             else "fabricpll.model, fitted at typical")
    print(f"loop model: {model}")
    print(f"failures = {len(tally['failures'])}")
    print(f"listed_misses = {len(tally['listed'])}")
    print(f"cases = {tally['cases']}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"logic_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
