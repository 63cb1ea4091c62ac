"""Figures and tallies of the logic's bench: settling, peak errors, case results and listed misses."""

import ast
import json
import math
import pickle
import re
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class LogicBenchError(ValueError):
    pass


def _series(values, name):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise LogicBenchError(f"{name} must be numbers") from None
    if not values:
        raise LogicBenchError(f"{name} is empty")
    return values


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LogicBenchError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise LogicBenchError(f"{name} must be finite and positive")
    return value


# a loop counts as settled within these
PHASE_LIMIT = 20e-12
PPM_LIMIT = 100.0


def settled_from(phase_errors, frequencies, target_hz, phase_limit=PHASE_LIMIT, ppm_limit=PPM_LIMIT):
    """First cycle from which every later cycle holds the phase and frequency limits.

    A cycle with no feedback edge (nan phase) counts as outside. Raises when the last cycle
    is outside, because the run then never settled.
    """
    phases = _series(phase_errors, "phase errors")
    frequencies = _series(frequencies, "frequencies")
    if len(phases) != len(frequencies):
        raise LogicBenchError("phase errors and frequencies differ in length")
    target_hz = _finite(target_hz, "target frequency")
    start = len(phases)
    for index in range(len(phases) - 1, -1, -1):
        phase = phases[index]
        ppm = (frequencies[index] / target_hz - 1) * 1e6
        if not (math.isfinite(phase) and abs(phase) <= phase_limit and math.isfinite(ppm)
                and abs(ppm) <= ppm_limit):
            break
        start = index
    if start == len(phases):
        raise LogicBenchError("the run ends outside the phase or frequency limit")
    return start


def peak_errors(phase_errors, frequencies, target_hz):
    """Largest phase error (s) and frequency error (ppm) by magnitude, keeping the sign."""
    phases = _series(phase_errors, "phase errors")
    frequencies = _series(frequencies, "frequencies")
    target_hz = _finite(target_hz, "target frequency")
    if not all(math.isfinite(value) for value in phases + frequencies):
        raise LogicBenchError("a cycle has no phase or frequency")
    ppm = [(frequency / target_hz - 1) * 1e6 for frequency in frequencies]
    return max(phases, key=abs), max(ppm, key=abs)


def case_names(module):
    """Names of the cocotb tests in a bench module, in their order."""
    try:
        tree = ast.parse(Path(module).read_text(), filename=str(module))
    except (OSError, SyntaxError) as exc:
        raise LogicBenchError(f"can't read the cases in {module}: {exc}") from None
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise LogicBenchError(f"{module} holds no cocotb test")
    return names


def read_results(path):
    """Case name to passed, from cocotb's JUnit results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as exc:
        raise LogicBenchError(f"can't read the results {path}: {exc}") from None
    results = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicBenchError(f"a result in {path} has no name")
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        results[name] = not failed
    return results


def read_misses(path):
    """Case name to the reason it is listed as a miss."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise LogicBenchError(f"can't read the listed misses {path}: {exc}") from None
    misses = {}
    for entry in data.get("miss", []):
        name = entry.get("case")
        reason = entry.get("reason")
        if not isinstance(name, str) or not isinstance(reason, str) or not reason.strip():
            raise LogicBenchError(f"a listed miss in {path} needs a case and a reason")
        misses[name] = reason
    return misses


def tally(expected, results, misses):
    """Failures off the list, listed misses that failed, and cases run.

    Every expected case must have reported, and every listed miss must name a case.
    """
    missing = [name for name in expected if name not in results]
    if missing:
        raise LogicBenchError(f"cases that did not report: {', '.join(missing)}")
    unknown = [name for name in misses if name not in expected]
    if unknown:
        raise LogicBenchError(f"listed misses that name no case: {', '.join(unknown)}")
    failed = [name for name in expected if not results[name]]
    failures = [name for name in failed if name not in misses]
    listed = [name for name in failed if name in misses]
    return {"failures": failures, "listed": listed, "cases": len(expected),
            "stale": [name for name in misses if results[name]]}


def unknown_outputs(log):
    """The count printed by the reset test; a log without exactly one count fails."""
    counts = re.findall(r"^unknown_outputs = (\d+)\s*$", log, flags=re.MULTILINE)
    if len(counts) != 1 or "reset test done" not in log:
        raise LogicBenchError("the reset test did not finish with one unknown_outputs line")
    return int(counts[0])


def run_reset_test(folder, sources, bench):
    """Build and run the Icarus reset test; the count of unknown outputs and their names."""
    folder = Path(folder)
    binary = folder / "reset.vvp"
    log = folder / "reset.log"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "logic_reset_test",
                                *map(str, sources), str(bench)], capture_output=True, text=True)
        if build.returncode:
            raise LogicBenchError(f"iverilog could not build the reset test:\n{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise LogicBenchError(f"the reset test could not run: {exc}") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise LogicBenchError(f"the reset test stopped with code {run.returncode}, see {log}")
    names = [line.split(":", 1)[1].strip() for line in run.stdout.splitlines()
             if line.startswith("unknown output:")]
    count = unknown_outputs(run.stdout)
    if count != len(names):
        raise LogicBenchError(f"the reset test counts {count} unknown outputs but names {len(names)}")
    return count, names


# Closed-loop cases in Icarus through cocotb

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "benches" / "logic_cases.py"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
TOP = ROOT / "benches" / "logic_top.sv"
COLD_STARTS = {ratio: f"cold_start_r{ratio}" for ratio in (14, 16, 18)}


def hold_off(path=SEQUENCER):
    """The drift hold-off in reference cycles, as the sequencer's RTL sets it."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise LogicBenchError(f"can't read the sequencer {path}: {exc}") from None
    found = re.findall(r"^\s*localparam\s+int\s+HOLD_OFF\s*=\s*(\d+)\s*;", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise LogicBenchError(f"{path} does not set HOLD_OFF exactly once")
    return int(found[0])


def save_fit(fit, path):
    """The fit pickled for the cocotb process, which runs the model in its own interpreter."""
    try:
        with open(path, "wb") as file:
            pickle.dump(fit, file)
    except (pickle.PicklingError, TypeError, AttributeError) as exc:
        raise LogicBenchError(f"the fit can't be handed to the cocotb process: {exc}") from None
    return Path(path)


def run_cases(folder, fit_path=None, names=None):
    """Cases of benches/logic_cases.py around the model fitted in fit_path, or around the
    stand-in of tests/logic when fit_path is None; (results by case, figures by case)."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    figures = folder / "figures.jsonl"
    figures.unlink(missing_ok=True)
    # The runner hands its own sys.path to the simulator as PYTHONPATH, whatever the
    # environment says, so the cases' folder must be on it.
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    environment = {"LOGIC_FIGURES": str(figures)}
    if fit_path is None:
        environment["LOGIC_MODEL"] = "standin"
    else:
        environment["LOGIC_MODEL"] = "model"
        environment["LOGIC_FIT"] = str(fit_path)

    runner = get_runner("icarus")
    build = folder / "sim_build"
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.build(sources=[*SOURCES, TOP], hdl_toplevel="logic_bench_top", build_dir=build,
                     timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=folder / "build.log",
                     always=True)
        runner.test(test_module="logic_cases", hdl_toplevel="logic_bench_top", build_dir=build,
                    test_dir=folder, results_xml=str(results), extra_env=environment,
                    testcase=names or None, log_file=folder / "cases.log", timescale=("1ps", "1ps"))
    except Exception as exc:  # the runner raises plain exceptions for a failed build or simulation
        raise LogicBenchError(f"the cocotb run did not complete ({exc}), see {folder}") from None
    if not results.exists():
        raise LogicBenchError(f"the cocotb run wrote no results, see {folder / 'cases.log'}")
    values = []
    if figures.exists():
        values = [json.loads(line) for line in figures.read_text().splitlines() if line.strip()]
    return read_results(results), {entry["case"]: entry for entry in values}


def cold_start_figures(results, figures):
    """Cold start (us) by ratio and the worst ratio, from the cold-start cases' records.

    A case writes its figure on every way out, the length of its run when it never released
    or never settled, so the row shows it. A case with no figure stopped on an error and fails.
    """
    times = {}
    for ratio, case in COLD_STARTS.items():
        if case not in results:
            raise LogicBenchError(f"{case} did not run")
        entry = figures.get(case)
        if entry is None or "cold_start_us" not in entry:
            raise LogicBenchError(f"{case} {'passed' if results[case] else 'failed'} without a cold-start figure")
        times[ratio] = _finite(entry["cold_start_us"], f"{case}'s cold start")
    worst = max(times, key=times.get)
    return times, worst
