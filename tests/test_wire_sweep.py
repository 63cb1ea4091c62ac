import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wire_sweep  # noqa: E402


def test_parse_reads_named_numbers_and_skips_the_rest():
    text = "quadrature.iq_error_deg = 3.25\nsearch: band 8 4.27 GHz\nmargin_pct = 20.00\nseeds = 1 2 3\nspacing = qb_i\n"

    figures = wire_sweep.parse(text)

    assert figures["iq_error_deg"] == pytest.approx(3.25)
    assert figures["margin_pct"] == pytest.approx(20.0)
    assert figures["seeds"] == 1.0
    assert "spacing" not in figures


@pytest.mark.parametrize("value, bounds, expected", [
    (2.9, (None, 3), "met"), (3.1, (None, 3), "missed"),
    (47.6, (47.5, None), "met"), (47.4, (47.5, None), "missed"),
    (None, (None, 3), "not run")])
def test_verdict_against_either_bound(value, bounds, expected):
    assert wire_sweep.verdict(value, bounds) == expected


def test_limits_hold_every_judged_row():
    found = wire_sweep.limits()

    assert found["iq_error"] == (None, 3)
    assert found["duty_low"] == (47.5, None)
    assert found["qdiv_startup"] == (None, 256)


def test_merge_keeps_rows_not_run_again(tmp_path, monkeypatch):
    table = tmp_path / "wire-sweep.csv"
    monkeypatch.setattr(wire_sweep, "TABLE", table)
    fields = ["corner", "multiple", "bench", "figure", "value", "row", "verdict", "commit", "run"]
    old = [dict(zip(fields, ["slow", "2", "startup", "qdiv_start_ns", "30", "qdiv_startup", "met", "a", "x"])),
           dict(zip(fields, ["slow", "3", "quadrature", "iq_error_deg", "9", "iq_error", "missed", "a", "x"]))]
    with open(table, "w", newline="") as handle:
        handle.write(wire_sweep.BANNER)
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(old)
    fresh = [dict(zip(fields, ["slow", "3", "quadrature", "iq_error_deg", "8", "iq_error", "missed", "b", "y"])),
             dict(zip(fields, ["typical", "4", "startup", "qdiv_start_ns", "20", "qdiv_startup", "met", "b", "y"]))]

    rows = wire_sweep.merged(fresh)

    assert [(row["corner"], row["multiple"], row["value"]) for row in rows] == [
        ("typical", "4", "20"), ("slow", "2", "30"), ("slow", "3", "8")]


def test_unknown_corner_fails(capsys):
    sys.argv = ["wire_sweep.py", "--corners", "nokit"]
    with pytest.raises(SystemExit) as stop:
        wire_sweep.main()

    assert "unknown corner 'nokit'" in str(stop.value)


def test_bench_figures_read_the_bench_log_and_need_exactly_one(tmp_path):
    log = tmp_path / "spec" / "startup" / "typical_cwire_quad_3e-16" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("vco_start_ns = 30.83\nqdiv_start_ns = 17.32\n")

    assert wire_sweep.bench_figures(tmp_path, "startup")["qdiv_start_ns"] == pytest.approx(17.32)
    assert wire_sweep.bench_figures(tmp_path, "quadrature") == {}

    second = tmp_path / "spec" / "startup" / "typical" / "command.log"
    second.parent.mkdir(parents=True)
    second.write_text("qdiv_start_ns = 9.0\n")
    assert wire_sweep.bench_figures(tmp_path, "startup") == {}
