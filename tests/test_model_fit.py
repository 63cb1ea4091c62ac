import dataclasses
import json

import numpy as np
import pytest

from fabricpll import bands
from fabricpll.model import fit as model_fit
from fabricpll.model.fit import BandLaw, Fit, ModelError, fit_from_bench, nominal

POINTS = (0.18, 0.22, 0.35, 0.48, 0.52)
GHZ = 1e9


def quadratic(v):
    return 3.0e9 + 1.5e9 * (v - 0.35) + 1.0e9 * (v - 0.35) ** 2


def band_table():
    freq = {band: [(quadratic(v) + 0.2e9 * band) / GHZ for v in POINTS] for band in range(16)}
    return {"vctl": list(POINTS), "freq_ghz": freq, **bands.derive(freq, list(POINTS))}


def pump_figures(icp=(18e-6, 20.5e-6, 23e-6), mismatch=0.002, leak_na=-0.02):
    figures = {"cp_idle_leak_na": leak_na}
    for ratio, current in zip((14, 16, 18), icp):
        for v in POINTS:
            tag = f"r{ratio}_{round(v * 1000)}mv"
            figures[f"cp_up_{tag}_ua"] = current * (1 + mismatch / 2) * 1e6
            figures[f"cp_dn_{tag}_ua"] = current * (1 - mismatch / 2) * 1e6
    return figures


def built(**changes):
    pfd = {"pfd_up_min_ps": 60.0, "pfd_dn_min_ps": 70.0, "pfd_charge_p0ps_fc": -0.05}
    return model_fit.build("typical", 0.7, band_table(), pump_figures(**changes), pfd=pfd, tspc_delay=20e-12,
                           filter_rc=(8.5e3, 80e-12, 2.7e-12))


# Band law

def test_band_law_passes_through_its_points_and_keeps_their_slope():
    law = BandLaw(POINTS, tuple(quadratic(v) for v in POINTS))
    assert law.frequency(np.array(POINTS)) == pytest.approx([quadratic(v) for v in POINTS], rel=1e-12)
    assert law.frequency(0.30) == pytest.approx(quadratic(0.30), rel=2e-4)
    # 1.5 GHz/V at the middle, 1.36 and 1.64 at the window's ends
    assert law.gain(0.35) == pytest.approx(1.5e9, rel=0.03)
    assert law.gain(0.22) < law.gain(0.35) < law.gain(0.48)


def test_band_law_is_monotonic_over_the_compliance_and_straight_beyond():
    law = BandLaw(POINTS, tuple(quadratic(v) for v in POINTS))
    grid = np.linspace(0.0, 0.7, 701)
    assert np.all(np.diff(law.frequency(grid)) > 0)
    end = law.gain(0.52)
    assert law.frequency(0.62) == pytest.approx(law.frequency(0.52) + 0.1 * end, rel=1e-12)
    assert law.gain(0.7) == pytest.approx(end)


def test_band_law_inverts_and_scales():
    law = BandLaw(POINTS, tuple(quadratic(v) for v in POINTS))
    assert law.vctl_for(quadratic(0.41)) == pytest.approx(0.41, abs=2e-4)
    assert law.vctl_for(1e9) is None
    half = law.scaled(0.5)
    assert half.frequency(0.35) == pytest.approx(1.5e9)
    assert half.gain(0.35) == pytest.approx(0.5 * law.gain(0.35))


@pytest.mark.parametrize("vctl, hz, message", [
    ((0.2, 0.3, 0.25), (1e9, 2e9, 3e9), "must rise"),
    ((0.2, 0.3, 0.4), (1e9, 3e9, 2e9), "rise with vctl"),
    ((0.2,), (1e9,), "two or more"),
    ((0.2, 0.3), (1e9, float("nan")), "finite"),
], ids=["vctl backwards", "frequency falls", "one point", "nan"])
def test_band_law_refuses_bad_points(vctl, hz, message):
    with pytest.raises(ModelError, match=message):
        BandLaw(vctl, hz)


# Nominal and built fits

def test_nominal_holds_the_plan():
    plan = nominal()
    assert plan.bands[0].frequency(0.22) == pytest.approx(2.55e9)
    assert plan.bands[1].frequency(0.22) - plan.bands[0].frequency(0.22) == pytest.approx(0.25e9)
    assert plan.bands[7].gain(0.3) == pytest.approx(1.6e9)
    assert plan.icp == {14: 18.4e-6, 16: 21e-6, 18: 23.6e-6}
    assert (plan.r, plan.c1, plan.c2, plan.window) == (8.5e3, 80e-12, 2.7e-12, (0.46, 0.24))
    band, vctl = plan.lock_vctl[16]
    assert plan.bands[band].frequency(vctl) == pytest.approx(4.0e9)


def test_variants_change_one_band_only():
    plan = nominal()
    short = plan.with_band_scale(15, 0.9)
    assert short.bands[15].frequency(0.35) == pytest.approx(0.9 * plan.bands[15].frequency(0.35))
    assert short.bands[14] == plan.bands[14]
    narrow = plan.with_divider_range(3, 3.0e9, 3.2e9)
    assert narrow.divider_range[3] == (3.0e9, 3.2e9)
    assert narrow.divider_range[4] == plan.divider_range[4]
    assert dataclasses.replace(plan, leak=1e-9).leak == 1e-9
    with pytest.raises(dataclasses.FrozenInstanceError):
        plan.leak = 1.0
    with pytest.raises(ModelError):
        plan.with_divider_range(3, 3.2e9, 3.0e9)


def test_build_reads_the_runs():
    fit = built()
    assert fit.icp[16] == pytest.approx(20.5e-6)
    assert fit.icp_mismatch[18] == pytest.approx(0.002)
    assert fit.leak == pytest.approx(-0.02e-9)
    assert fit.min_pulse == pytest.approx(65e-12)
    assert fit.pfd_charge == pytest.approx(-0.05e-15)
    assert fit.lock_vctl[16][0] == band_table()["search"][16]["band"]
    assert any("window" in note for note in fit.notes)


def test_build_fails_on_a_missing_pump_figure():
    figures = pump_figures()
    del figures["cp_dn_r16_350mv_ua"]
    with pytest.raises(ModelError, match="cp_dn_r16_350mv_ua"):
        model_fit.build("typical", 0.7, band_table(), figures)


# Bench folder

def test_fit_round_trips_through_a_bench_folder(tmp_path):
    fit = built()
    fit.save(tmp_path)
    assert fit_from_bench(tmp_path) == fit


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(ModelError, match="no bench folder"):
        fit_from_bench(tmp_path / "absent")
    with pytest.raises(ModelError, match="holds no fit.json"):
        fit_from_bench(tmp_path)


@pytest.mark.parametrize("text", ["{\"corner\": ", "[1, 2]", "{\"corner\": \"typical\"}"],
                         ids=["cut off", "not a table", "fields missing"])
def test_garbled_bench_folder_fails(tmp_path, text):
    (tmp_path / "fit.json").write_text(text)
    with pytest.raises(ModelError, match="garbled"):
        fit_from_bench(tmp_path)


def test_bench_folder_with_a_bad_band_fails(tmp_path):
    data = built().as_dict()
    data["bands"]["3"]["hz"][2] = 0.0
    (tmp_path / "fit.json").write_text(json.dumps(data))
    with pytest.raises(ModelError, match="rise with vctl"):
        fit_from_bench(tmp_path)


# Filter

def test_filter_values_recover_r_c1_c2():
    hz = np.logspace(4, 9, 51)
    s = 2j * np.pi * hz
    r, c1, c2 = 4.2e3, 96e-12, 2.2e-12
    admittance = s * c2 + s * c1 / (1 + s * r * c1)
    assert model_fit.filter_values(hz, admittance) == pytest.approx((r, c1, c2), rel=1e-4)


def test_filter_values_refuse_what_is_not_the_filter():
    hz = np.logspace(4, 9, 51)
    with pytest.raises(ModelError, match="not a series"):
        model_fit.filter_values(hz, 1 / (2j * np.pi * hz * 1e-6))
    with pytest.raises(ModelError, match="four or more"):
        model_fit.filter_values(hz[:3], hz[:3] * 1j)


def test_measure_refuses_a_corner_other_than_the_run_s(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    with pytest.raises(ModelError, match="at corner slow, not typical"):
        model_fit.measure(tmp_path, "typical")
