import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fabricpll import measure, spice

CASES = Path(__file__).parent / "cases"


# Log check

def test_clean_log_passes():
    spice.check_log((CASES / "clean.log").read_text(), 0)


def test_timestep_too_small_with_exit_code_zero_fails():
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.check_log((CASES / "timestep_too_small.log").read_text(), 0)


def test_aborted_simulation_with_exit_code_zero_fails():
    with pytest.raises(spice.SpiceError, match=r"tran simulation\(s\) aborted"):
        spice.check_log((CASES / "aborted.log").read_text(), 0)


def test_clean_log_with_a_bad_exit_code_fails():
    with pytest.raises(spice.SpiceError, match="exit code 1"):
        spice.check_log((CASES / "clean.log").read_text(), 1)


def test_bad_exit_code_carries_the_logs_fatal_line():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 1.06e-08: trouble with node "xbias.src"\n'
    with pytest.raises(spice.SpiceError, match=r"exit code 1: doAnalyses: TRAN:  Timestep too small"):
        spice.check_log(log, 1)


def test_control_script_syntax_error_with_exit_code_zero_fails():
    with pytest.raises(spice.SpiceError, match="PPerror: syntax error"):
        spice.check_log((CASES / "syntax_error.log").read_text(), 0)


def test_log_cut_off_mid_transient_with_exit_code_zero_fails():
    with pytest.raises(spice.SpiceError, match="cut off"):
        spice.check_log((CASES / "cut_off.log").read_text(), 0)


def test_marker_inside_a_line_does_not_pass():
    text = (CASES / "cut_off.log").read_text() + f"echo {spice.END_MARKER}\n"
    with pytest.raises(spice.SpiceError, match="cut off"):
        spice.check_log(text, 0)


def test_marker_is_the_last_line_of_the_control_script():
    deck = "* two sections\n.control\nop\n.endc\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"
    lines = spice.marked(deck).splitlines()

    assert lines.count(f"echo {spice.END_MARKER}") == 1
    assert lines[lines.index(f"echo {spice.END_MARKER}") + 1] == ".endc"
    assert lines.index(f"echo {spice.END_MARKER}") > lines.index("tran 1p 1n")


def test_deck_without_a_control_script_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no .control section"):
        spice.run("* bare\nr1 a 0 1k\n.op\n.end\n", tmp_path, "bare")


# Waveform tables

def test_table_reads_names_and_columns():
    table = spice.read_table(CASES / "clocks.txt")

    assert list(table) == ["time", "v(ref)", "v(fb)"]
    assert table["time"].size == 26
    assert table["v(ref)"][2] == pytest.approx(0.7)
    assert table["v(fb)"][2] == pytest.approx(0.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing waveform"):
        spice.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("clocks_garbled.txt", "garbled waveform"),
    ("clocks_short_row.txt", "garbled waveform"),
    ("clocks_nan.txt", "non-finite"),
    ("clocks_header_only.txt", "garbled waveform"),
    ("clocks_no_names.txt", "no vector names"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_table(CASES / name)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(spice.SpiceError, match="garbled waveform"):
        spice.read_table(path)


# Corners

def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner 'nokit-corner'"):
        spice.corner_header("nokit-corner")


# Real ngspice runs

def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_rc_step_through_ngspice(tmp_path):
    """A 1 kohm, 1 pF step (tau 1 ns) and a 1 kohm load on its own supply."""
    deck = "\n".join([
        "* rc step",
        "vstep in 0 0.7",
        "r1 in out 1k",
        "c1 out 0 1p ic=0",
        "vdd vdd 0 0.7",
        "rload vdd 0 1k",
        spice.OPTIONS.strip(),
        ".control",
        spice.WRDATA_SETUP.strip(),
        "tran 1p 5n uic",
        "wrdata rc.txt v(out) i(vdd)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, tmp_path, "rc")
    table = spice.read_table(tmp_path / "rc.txt")
    t = table["time"]

    assert (tmp_path / "rc.log").is_file()
    assert spice.END_MARKER in (tmp_path / "rc.log").read_text()
    assert np.interp(1e-9, t, table["v(out)"]) == pytest.approx(0.7 * (1 - math.exp(-1)), rel=2e-3)
    assert measure.crossings(t, table["v(out)"], 0.35)[0] == pytest.approx(math.log(2) * 1e-9, rel=2e-3)
    assert measure.power(t, 0.7, table["i(vdd)"], 1e-9, 4e-9) == pytest.approx(0.49e-3, rel=1e-6)


def test_inverter_on_the_kit_through_ngspice(tmp_path):
    deck = "\n".join([
        "* inverter at typical",
        spice.corner_header("typical").strip(),
        spice.OPTIONS.strip(),
        "vdd vdd 0 {vdd}",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
        "Nn1 out1 low 0 0 nmos_lvt l=20n nfin=2",
        "Np1 out1 low vdd vdd pmos_lvt l=20n nfin=2",
        "Nn2 out2 high 0 0 nmos_lvt l=20n nfin=2",
        "Np2 out2 high vdd vdd pmos_lvt l=20n nfin=2",
        ".control",
        "op",
        "echo $&v(out1) $&v(out2) > levels.txt",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, tmp_path, "inverter")
    high, low = (float(word) for word in (tmp_path / "levels.txt").read_text().split())

    assert high == pytest.approx(0.7, abs=5e-3)
    assert low == pytest.approx(0.0, abs=5e-3)


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "* unknown model\nvdd vdd 0 0.7\nm1 vdd vdd 0 0 nokit_nmos\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="exit code"):
        spice.run(deck, tmp_path, "bad")

    assert "could not find a valid modelname" in (tmp_path / "bad.log").read_text()


def test_laps_book_each_part_since_the_last_call(monkeypatch):
    readings = iter([10.0, 12.5, 20.0, 21.0])
    monkeypatch.setattr(spice, "process_cpu", lambda: next(readings))
    lap = spice.Laps()
    lap("search")
    lap("bands")
    lap("search")
    assert lap.seconds == {"search": 3.5, "bands": 7.5}
