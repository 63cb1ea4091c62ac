import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Warnings that the lint may print, each with its reason
ALLOWED = {
    r'^ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.$':
        "synth hands ABC the combinational logic between the flops only, so ABC's sequential "
        "sweep (scorr) in its default script has nothing to work on and says so",
}


def lint(tmp_path, *overrides):
    log = tmp_path / "lint.log"
    run = subprocess.run(["make", "-s", "logic-lint", f"LOGIC_LINT_LOG={log}", *overrides],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    return run, log.read_text() if log.exists() else ""


def test_logic_synthesises_without_latches_or_unlisted_warnings(tmp_path):
    run, log = lint(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "End of script" in log
    warnings = [line for line in log.splitlines() if re.search(r"warning", line, re.IGNORECASE)
                and not line.startswith("-- Running command") and "0 warnings" not in line]
    unlisted = [line for line in warnings if not any(re.match(pattern, line) for pattern in ALLOWED)]
    assert not unlisted, unlisted
    cells = re.findall(r"^\s+\d+\s+(\$\S+)$", log[log.index("Printing statistics"):], re.MULTILINE)
    assert "$_DFF_PN0_" in cells
    assert not [cell for cell in cells if re.match(r"\$_?(DLATCH|dlatch|SR_|sr$)", cell)], cells


def test_lint_refuses_a_latch(tmp_path):
    run, log = lint(tmp_path, f"LOGIC_SOURCES={ROOT / 'tests' / 'cases' / 'logic_latch.sv'}",
                    "LOGIC_TOP=latched")
    assert run.returncode != 0
    assert "selection is not empty" in log
