import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_bench_fails_when_a_simulation_aborts(tmp_path):
    # an ngspice that aborts its analysis and still exits 0, as ngspice does
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 1e-9'\n"
                                  "echo 'tran simulation(s) aborted'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"PATH": f"{fake}:{environment['PATH']}", "SIGNOFF_DIR": str(tmp_path / "run"),
                        "FABRICPLL_CORNER": "typical"})
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "blocks.py")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "Timestep too small" in run.stderr
    assert "cpu_seconds" not in run.stdout
