import math
from pathlib import Path

import pytest

from fabricpll.logic import (
    LogicBenchError, case_names, cold_start_figures, hold_off, peak_errors, read_misses, read_results,
    run_reset_test, save_fit, settled_from, tally, unknown_outputs)
from fabricpll.spice import corners

CASES = Path(__file__).parent / "cases"
PS = 1e-12
TARGET = 4e9


# settling

def test_settled_from_finds_the_last_entry_into_the_limits():
    phases = [100 * PS, 30 * PS, 10 * PS, 25 * PS, 15 * PS, 5 * PS, 1 * PS]
    frequencies = [TARGET] * len(phases)
    assert settled_from(phases, frequencies, TARGET) == 4


def test_settled_from_reads_the_frequency_limit_in_ppm():
    phases = [0.0] * 5
    frequencies = [TARGET * (1 + 150e-6), TARGET * (1 - 150e-6), TARGET * (1 + 90e-6), TARGET, TARGET]
    assert settled_from(phases, frequencies, TARGET) == 2
    assert settled_from(phases, frequencies, TARGET, ppm_limit=200) == 0


def test_settled_from_takes_both_signs_of_phase():
    frequencies = [TARGET] * 3
    assert settled_from([-30 * PS, 10 * PS, 0.0], frequencies, TARGET) == 1
    assert settled_from([30 * PS, -10 * PS, 0.0], frequencies, TARGET) == 1


def test_settled_from_counts_a_missing_edge_as_outside():
    assert settled_from([0.0, math.nan, 0.0, 0.0], [TARGET] * 4, TARGET) == 2


def test_settled_from_fails_when_the_run_ends_outside():
    with pytest.raises(LogicBenchError, match="ends outside"):
        settled_from([0.0, 0.0, 50 * PS], [TARGET] * 3, TARGET)


@pytest.mark.parametrize("phases, frequencies, target", [
    ([], [], TARGET),
    ([0.0, 0.0], [TARGET], TARGET),
    (["x"], [TARGET], TARGET),
    ([0.0], [TARGET], 0.0),
    ([0.0], [TARGET], math.nan),
])
def test_settled_from_refuses_garbled_input(phases, frequencies, target):
    with pytest.raises(LogicBenchError):
        settled_from(phases, frequencies, target)


# peaks

def test_peak_errors_keep_the_sign_of_the_largest():
    phase, ppm = peak_errors([10 * PS, -40 * PS, 30 * PS], [TARGET * (1 + 2e-3), TARGET * (1 - 3e-3)] + [TARGET],
                             TARGET)
    assert phase == pytest.approx(-40 * PS)
    assert ppm == pytest.approx(-3000)


def test_peak_errors_do_not_depend_on_order():
    phases = [5 * PS, -12 * PS]
    frequencies = [TARGET * (1 + 500e-6), TARGET * (1 - 100e-6)]
    forward = peak_errors(phases, frequencies, TARGET)
    backward = peak_errors(phases[::-1], frequencies[::-1], TARGET)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx((-12 * PS, 500))


def test_peak_errors_refuse_a_cycle_without_an_edge():
    with pytest.raises(LogicBenchError, match="no phase"):
        peak_errors([0.0, math.nan], [TARGET, TARGET], TARGET)


# cases, results and misses

def test_case_names_lists_only_cocotb_tests_in_order():
    assert case_names(CASES / "logic_cases_sample.py") == ["first_case", "second_case"]


def test_case_names_fails_on_a_file_without_cases(tmp_path):
    module = tmp_path / "empty.py"
    module.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(LogicBenchError, match="no cocotb test"):
        case_names(module)
    with pytest.raises(LogicBenchError, match="can't read"):
        case_names(tmp_path / "missing.py")


def test_read_results_marks_failures():
    assert read_results(CASES / "logic_results.xml") == {
        "cold_start_r16": True, "feedback_jitter": False, "released_drift_step": False}


def test_read_results_fails_on_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(LogicBenchError, match="can't read"):
        read_results(CASES / "logic_results_garbled.xml")
    with pytest.raises(LogicBenchError, match="can't read"):
        read_results(tmp_path / "results.xml")


def test_read_misses():
    assert list(read_misses(CASES / "logic_misses.toml")) == ["released_drift_step"]
    with pytest.raises(LogicBenchError, match="needs a case and a reason"):
        read_misses(CASES / "logic_misses_no_reason.toml")
    with pytest.raises(LogicBenchError, match="can't read"):
        read_misses(CASES / "logic_results.xml")


def test_tally_separates_failures_from_listed_misses():
    results = read_results(CASES / "logic_results.xml")
    misses = read_misses(CASES / "logic_misses.toml")
    counted = tally(["cold_start_r16", "feedback_jitter", "released_drift_step"], results, misses)
    assert counted["failures"] == ["feedback_jitter"]
    assert counted["listed"] == ["released_drift_step"]
    assert counted["cases"] == 3
    assert counted["stale"] == []


def test_tally_notes_a_listed_case_that_passes():
    results = {"a": True, "b": False}
    counted = tally(["a", "b"], results, {"a": "reason"})
    assert counted["failures"] == ["b"] and counted["listed"] == [] and counted["stale"] == ["a"]


def test_tally_fails_on_a_case_that_did_not_report():
    with pytest.raises(LogicBenchError, match="did not report: b"):
        tally(["a", "b"], {"a": True}, {})


def test_tally_fails_on_a_miss_that_names_no_case():
    with pytest.raises(LogicBenchError, match="name no case: c"):
        tally(["a"], {"a": True}, {"c": "reason"})


# reset test log

def test_unknown_outputs_reads_the_count():
    assert unknown_outputs((CASES / "logic_reset.log").read_text()) == 2


def test_unknown_outputs_fails_on_a_cut_off_log():
    with pytest.raises(LogicBenchError, match="did not finish"):
        unknown_outputs((CASES / "logic_reset_cut_off.log").read_text())
    with pytest.raises(LogicBenchError, match="did not finish"):
        unknown_outputs("reset test done\n")


# reset test

ROOT = Path(__file__).resolve().parent.parent
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"


def test_reset_test_passes_the_logic(tmp_path):
    assert run_reset_test(tmp_path, sorted((ROOT / "rtl").glob("*.sv")), RESET_BENCH) == (0, [])


def test_reset_test_finds_an_output_without_reset(tmp_path):
    sources = []
    for source in sorted((ROOT / "rtl").glob("*.sv")):
        text = source.read_text()
        if source.name == "registers.sv":
            assert "            bypass <= 1'b0;\n" in text
            text = text.replace("            bypass <= 1'b0;\n", "", 1)
        copy = tmp_path / source.name
        copy.write_text(text)
        sources.append(copy)
    assert run_reset_test(tmp_path, sources, RESET_BENCH) == (1, ["byp"])


def test_reset_test_fails_on_a_broken_source(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (\n")
    with pytest.raises(LogicBenchError, match="could not build"):
        run_reset_test(tmp_path, [broken], RESET_BENCH)


# Cold start from the cases' records

def cold_records(times):
    results = {f"cold_start_r{ratio}": True for ratio in times}
    figures = {f"cold_start_r{ratio}": {"case": f"cold_start_r{ratio}", "cold_start_us": value, "band": 5}
               for ratio, value in times.items()}
    return results, figures


@pytest.mark.parametrize("times, worst", [({14: 3.4, 16: 3.32, 18: 3.25}, 14),
                                          ({14: 3.25, 16: 3.32, 18: 3.4}, 18),
                                          ({14: 3.3, 16: 6.1, 18: 3.2}, 16)])
def test_cold_start_takes_the_slowest_ratio(times, worst):
    found, ratio = cold_start_figures(*cold_records(times))
    assert ratio == worst
    assert found == times


def test_cold_start_keeps_the_figure_of_a_failed_case():
    results, figures = cold_records({14: 3.3, 16: 6.1, 18: 3.2})
    results["cold_start_r16"] = False
    assert cold_start_figures(results, figures)[0][16] == 6.1


def test_cold_start_fails_without_a_figure_or_a_case():
    results, figures = cold_records({14: 3.3, 16: 3.4, 18: 3.2})
    del figures["cold_start_r18"]
    with pytest.raises(LogicBenchError, match="cold_start_r18 passed without a cold-start figure"):
        cold_start_figures(results, figures)
    results, figures = cold_records({14: 3.3, 16: 3.4})
    with pytest.raises(LogicBenchError, match="cold_start_r18 did not run"):
        cold_start_figures(results, figures)


@pytest.mark.parametrize("value", [float("nan"), -1.0, "fast"])
def test_cold_start_fails_on_a_garbled_figure(value):
    results, figures = cold_records({14: 3.3, 16: 3.4, 18: 3.2})
    figures["cold_start_r16"]["cold_start_us"] = value
    with pytest.raises(LogicBenchError, match="cold_start_r16's cold start"):
        cold_start_figures(results, figures)


def test_an_unpicklable_fit_fails(tmp_path):
    with pytest.raises(LogicBenchError, match="can't be handed to the cocotb process"):
        save_fit(lambda: None, tmp_path / "fit.pickle")


# drift hold-off

def test_hold_off_reads_the_sequencer(tmp_path):
    source = tmp_path / "sequencer.sv"
    source.write_text("module sequencer;\n    localparam int WAIT_CYCLES = 16;\n    localparam int HOLD_OFF = 1234;\n"
                      "    logic [$clog2(HOLD_OFF)-1:0] held;\nendmodule\n")
    assert hold_off(source) == 1234


@pytest.mark.parametrize("text", ["module sequencer;\nendmodule\n",
                                  "localparam int HOLD_OFF = 10;\nlocalparam int HOLD_OFF = 20;\n",
                                  "localparam int HOLD_OFF = 2 * 1024;\n"])
def test_hold_off_refuses_a_missing_doubled_or_computed_value(tmp_path, text):
    source = tmp_path / "sequencer.sv"
    source.write_text(text)
    with pytest.raises(LogicBenchError, match="HOLD_OFF exactly once"):
        hold_off(source)
    with pytest.raises(LogicBenchError, match="can't read"):
        hold_off(tmp_path / "missing.sv")


def test_hold_off_outlasts_four_band_cell_ramps_at_every_corner():
    # the band cell's gate ramps through 100 Mohm and 0.1 pF, scaled as the corner scales R and C
    slowest = max(100e6 * corner["params"]["rscale"] * 0.1e-12 * corner["params"]["cscale"]
                  for corner in corners().values())
    assert slowest == pytest.approx(14.4e-6)
    assert hold_off() * 4e-9 >= 4 * slowest
