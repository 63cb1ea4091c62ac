import os
import subprocess
import sys
from pathlib import Path

import pytest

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


def test_bench_without_the_reset_test_prints_no_unknown_count(tmp_path):
    run = bench(tmp_path, "--plan", "--no-reset", "--case", "cold_start_r16")
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert values["failures"] == "0"
    assert "unknown_outputs" not in values
    assert not (tmp_path / "reset.log").exists()


def test_a_cold_start_that_never_releases_writes_its_run_length(tmp_path, monkeypatch):
    import dataclasses

    from fabricpll import logic
    from fabricpll.model import fit as model_fit

    # every band at half its frequency: the search ends short on code 15 and never releases
    fit = model_fit.nominal()
    fit = dataclasses.replace(fit, bands={band: law.scaled(0.5) for band, law in fit.bands.items()})
    # cocotb's runner exits on a failed case when it sees pytest, where the bench reads the results
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)
    results, figures = logic.run_cases(tmp_path, logic.save_fit(fit, tmp_path / "fit.pickle"), ["cold_start_r16"])
    assert results == {"cold_start_r16": False}
    entry = figures["cold_start_r16"]
    assert entry["released"] is False and entry["settled"] is False
    # the ratio is written two cycles after reset, then 3000 cycles of 4 ns
    assert entry["cold_start_us"] == pytest.approx(12.008, abs=0.01)
