import pytest

from fabricpll import band_check
from fabricpll.model import fit as model_fit, noise


@pytest.mark.parametrize("band, codes", [(0, [0, 1, 2, 3]), (1, [0, 1, 2, 3]), (3, [2, 3, 4, 5]),
                                         (13, [12, 13, 14, 15]), (14, [12, 13, 14, 15]),
                                         (15, [12, 13, 14, 15])])
def test_four_codes_around_the_band(band, codes):
    assert band_check.adjacent_codes(band) == codes


@pytest.mark.parametrize("band", [-1, 16, 3.0, None])
def test_a_band_outside_the_code_range_is_refused(band):
    with pytest.raises(band_check.BandCheckError):
        band_check.adjacent_codes(band)


def plan_hz(code, preset):
    return model_fit.PLAN_BAND0_HZ + model_fit.PLAN_STEP_HZ * code + model_fit.PLAN_GAIN * (preset - 0.22)


def searched(monkeypatch, tmp_path, hz):
    monkeypatch.setattr(noise, "measure_preset", lambda folder: 0.35)
    monkeypatch.setattr(noise, "band_frequencies",
                        lambda folder, points: {(code, vctl): hz(code, vctl) for code, vctl in points})
    return band_check.search(tmp_path)


def test_search_finds_the_plan_band_of_ratio_14(monkeypatch, tmp_path):
    # 3.258 GHz on code 2 and 3.508 GHz on code 3 at 0.35 V: the search keeps 2, which counts
    # 119 of 128, more than half a step low, so the check moves it up to 3
    found = searched(monkeypatch, tmp_path, plan_hz)
    assert found["tried"] == [8, 4, 2, 3]
    assert found["searched"] == 2
    assert found["band"] == 3
    assert found["preset"] == 0.35


def test_search_with_reversed_band_bits_lands_elsewhere(monkeypatch, tmp_path):
    def reversed_hz(code, vctl):
        return plan_hz(int(f"{code:04b}"[::-1], 2), vctl)

    found = searched(monkeypatch, tmp_path, reversed_hz)
    assert found["band"] != 3
    assert band_check.adjacent_codes(found["band"]) != [2, 3, 4, 5]


def test_a_search_run_without_a_frequency_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(noise, "measure_preset", lambda folder: 0.35)
    monkeypatch.setattr(noise, "band_frequencies", lambda folder, points: {})
    with pytest.raises(noise.NoiseError):
        band_check.search(tmp_path)


def table(freq, divider):
    return {"vctl": list(band_check.POINTS), "freq_ghz": freq, "divider_ua": divider,
            "band_overlap_pct": 50.0, "divider_step_ua": 10.0}


def test_figures_without_a_band_holding_ratio_14_print_no_peaking():
    result = {"search": {"preset": 0.35, "tried": [8, 12, 14, 13], "band": 12}, "codes": [11, 12, 13, 14],
              "table": table({band: [1.0, 1.1, 1.2] for band in (11, 12, 13, 14)},
                             {band: 300.0 for band in (11, 12, 13, 14)}),
              "unheld": "no band reaches 3.5 GHz", "cpu": {"search": 1.0, "bands": 2.0}}
    lines = band_check.figures(result)
    assert "peaking_db" not in lines
    assert lines["band_overlap_pct"] == 50.0
    assert lines["cpu_seconds"] == 3.0
    assert lines["codes"] == "11 12 13 14"
