import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench(tmp_path, *arguments, path=None):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=600)


def figures(output):
    return dict(line.split(" = ", 1) for line in output.splitlines() if " = " in line)


def test_bench_runs_cases_on_the_standin(tmp_path):
    run = bench(tmp_path, "--standin", "--case", "cold_start_r16", "--case", "feedback_jitter")
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["failures"] == "0"
    assert values["cases"] == "2"
    assert values["unknown_outputs"] == "0"
    assert 2.0 < float(values["cold_start_r16_us"]) < 5.0


def test_bench_fails_without_the_simulator(tmp_path):
    run = bench(tmp_path, "--standin", "--case", "cold_start_r16", path=str(tmp_path))
    assert run.returncode != 0
    assert "iverilog is not installed" in run.stderr


def test_bench_fails_on_an_unknown_case(tmp_path):
    run = bench(tmp_path, "--standin", "--case", "no_such_case")
    assert run.returncode != 0
    assert "no_such_case" in run.stderr


def test_bench_runs_a_case_on_the_model_with_plan_values(tmp_path):
    run = bench(tmp_path, "--plan", "--case", "cold_start_r16")
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["failures"] == "0"
    assert "loop model: fabricpll.model, plan values" in run.stdout
    assert 2.0 < float(values["cold_start_r16_us"]) < 5.0
    assert (tmp_path / "fit.pickle").is_file()
