import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fabricpll import buffers, quadrature, spice
from fabricpll.buffers import PERIOD, PHASES
from fabricpll.measure import MeasureError
from fabricpll.quadrature import QuadratureError, copies, fins, path_sigma, renamed, stepped, subcircuit, summary
from test_measure import VDD, square

CASES = Path(__file__).parent / "cases"
PS = 1e-12
GRID = 0.7 * PS
CELLS = (CASES / "two_cells.sp").read_text()


def offsets(text, cell):
    body = subcircuit(text, cell)
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in body.splitlines() if line.startswith("N")}


# Cell copies

def test_subcircuit_and_renamed_copy():
    body = subcircuit(CELLS, "qbuf")
    copy = renamed(CELLS, "qbuf", "qtap_q")

    assert body.splitlines()[0] == ".subckt qbuf vdd vss a y"
    assert body.splitlines()[-1] == ".ends qbuf"
    assert copy.splitlines()[0] == ".subckt qtap_q vdd vss a y"
    assert copy.splitlines()[-1] == ".ends qtap_q"
    assert copy.splitlines()[1:-1] == body.splitlines()[1:-1]


def test_missing_or_repeated_subcircuit_fails():
    with pytest.raises(QuadratureError, match="0 subcircuits named vco"):
        subcircuit(CELLS, "vco")
    with pytest.raises(QuadratureError, match="2 subcircuits named qbuf"):
        subcircuit(CELLS + CELLS, "qbuf")
    with pytest.raises(QuadratureError, match="no .ends"):
        subcircuit(".subckt qbuf vdd vss a y\nNn y a vss vss nmos_lvt l=20n nfin=2\n", "qbuf")


def test_copies_are_in_draw_order():
    names = [line.split()[1] for line in copies(CELLS).splitlines() if line.startswith(".subckt")]

    assert names == quadrature.copy_names()
    assert names[:3] == ["release_mc", "qbuf_i", "qtap_i"]


def test_seed_zero_has_no_offsets():
    cells, drawn = quadrature.seeded_cells("typical", 0, CELLS)

    assert drawn == {}
    assert "delvtrand" not in cells


def test_every_device_of_every_copy_gets_its_own_offset():
    cells, drawn = quadrature.seeded_cells("typical", 3, CELLS)
    devices = [line for line in cells.splitlines() if line.startswith("N")]

    assert len(drawn) == len(devices) == 6 + 8 * 4
    assert all("delvtrand=" in line for line in devices)
    assert offsets(cells, "qbuf_i") != offsets(cells, "qtap_i")
    assert offsets(cells, "qbuf_i") != offsets(cells, "qbuf_q")


def test_same_seed_same_offsets_other_seed_other_offsets():
    first, _ = quadrature.seeded_cells("typical", 5, CELLS)
    again, _ = quadrature.seeded_cells("typical", 5, CELLS)
    other, _ = quadrature.seeded_cells("typical", 6, CELLS)

    assert first == again
    assert first != other


def test_offset_spread_follows_sigma_over_root_fins():
    # many copies of a 1-fin and a 16-fin device: sigma 15 mV and 3.75 mV
    text = ".subckt release vdd vss\nNone x a vss vss nmos_lvt l=20n nfin=1\n.ends release\n"
    text += ".subckt qbuf vdd vss a y\n" + "".join(
        f"Nn{k} y a vss vss nmos_lvt l=20n nfin={1 if k % 2 else 16}\n" for k in range(400)) + ".ends qbuf\n"
    one, sixteen = [], []
    for seed in (1, 2):
        _, drawn = quadrature.seeded_cells("typical", seed, text)
        for name, value in drawn.items():
            device = name.split(".")[1]
            if device.startswith("Nn"):
                (one if int(device[2:]) % 2 else sixteen).append(value)

    assert np.std(one) == pytest.approx(0.015, rel=0.1)
    assert np.std(sixteen) == pytest.approx(0.015 / 4, rel=0.1)


def test_step_on_named_devices_only():
    text = stepped(copies(CELLS), {"release_mc": {"Nn_gate_q_in"}, "qbuf_ib": {"Np_out"}})
    hits = [line for line in text.splitlines() if "delvtrand" in line]

    assert len(hits) == 2
    assert hits[0].startswith("Nn_gate_q_in gated_q q gate_q_x vss nmos_lvt l=20n nfin=4 delvtrand=1.000000e-02 ;")
    assert hits[1].startswith("Np_out y mid vdd vdd pmos_lvt l=20n nfin=21 delvtrand=1.000000e-02")


def test_step_on_an_unknown_device_fails():
    with pytest.raises(QuadratureError, match="no such device: qbuf_i.Nn_nothing"):
        stepped(copies(CELLS), {"qbuf_i": {"Nn_nothing"}})


def test_fins_of_a_device():
    assert fins(CELLS, "qbuf", "Np_out") == 21
    assert fins(CELLS, "release", "Nn_out_qb_in") == 8
    with pytest.raises(QuadratureError, match="no nfin"):
        fins(CELLS, "qbuf", "Nn_nothing")


# Figures of one run

DELAYS = {"i": 40 * PS, "q": 41 * PS, "ib": 40.5 * PS, "qb": 39 * PS}


def mismatch_table(delays=DELAYS, extra_high=None, load=1.0e-15):
    extra_high = extra_high or {phase: 0.0 for phase in PHASES}
    stop = (quadrature.CYCLES + 2) * PERIOD
    table = {}
    for phase in PHASES:
        rises = PERIOD * (1 + PHASES.index(phase) / 4 + np.arange(quadrature.CYCLES + 1))
        t, table[f"v({phase})"] = square(rises, PERIOD / 2, step=GRID, stop=stop)
        _, table[f"v(y{phase})"] = square(rises + delays[phase], PERIOD / 2 + extra_high[phase], step=GRID, stop=stop)
        table[f"i(vpin_{phase})"] = -load * np.gradient(table[f"v({phase})"], t)
    table["time"] = t
    return table


def test_figures_of_known_delays_and_duty():
    extra = {"i": 0.0, "q": 1 * PS, "ib": -2 * PS, "qb": 0.5 * PS}
    result = quadrature.figures(mismatch_table(extra_high=extra), VDD)

    for phase in PHASES:
        assert result["delay_ps"][phase] == pytest.approx(DELAYS[phase] / PS, abs=0.01)
        assert result["duty_added_pct"][phase] == pytest.approx(100 * extra[phase] / PERIOD, abs=0.01)
        assert result["load_ff"][phase] == pytest.approx(1.0, rel=1e-2)
    assert result["quarter_added_deg"]["q_ib"] == pytest.approx(-0.5 * PS * buffers.FREQUENCY * 360, abs=1e-4)
    assert result["quarter_added_deg"]["qb_i"] == pytest.approx(1.0 * PS * buffers.FREQUENCY * 360, abs=1e-4)


def test_figures_fail_without_an_output():
    table = mismatch_table()
    del table["v(yq)"]

    with pytest.raises(MeasureError, match=r"waveform has no v\(yq\)"):
        quadrature.figures(table, VDD)


def test_figures_fail_on_a_garbled_table():
    with pytest.raises(spice.SpiceError, match="garbled"):
        quadrature.figures(spice.read_table(CASES / "clocks_garbled.txt"), VDD)


def run(quarter, duty):
    return {"quarter_added_deg": dict(zip(("i_q", "q_ib", "ib_qb", "qb_i"), quarter)),
            "duty_added_pct": dict(zip(PHASES, duty))}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_seed_in_either_order(order):
    runs = [run([0.1, -0.9, 0.5, 0.3], [-0.2, 0.1, 0.0, 0.05]),
            run([0.4, -0.2, -0.1, -0.1], [0.3, -0.5, 0.1, 0.0])][::order]
    result = summary(runs)

    assert result["seeds"] == 2
    assert result["quarter_added_worst_deg"] == pytest.approx(-0.9)
    assert result["duty_added_min_pct"] == pytest.approx(-0.5)
    assert result["duty_added_max_pct"] == pytest.approx(0.3)


def test_summary_of_no_runs_fails():
    with pytest.raises(MeasureError, match="no seeded runs"):
        summary([])


def test_path_sigma_adds_terms_in_quadrature():
    result = path_sigma([{"delay_ps": 0.3, "duty_pct": 0.12}, {"delay_ps": -0.4, "duty_pct": 0.05}])

    assert result["path_delay_sigma_ps"] == pytest.approx(0.5)
    assert result["duty_sigma_pct"] == pytest.approx(0.13)
    assert result["quarter_sigma_deg"] == pytest.approx(math.sqrt(2) * 0.5e-12 * 2.25e9 * 360)


# Deck

def test_deck_releases_every_path_with_its_own_copies(typical):
    text = quadrature.deck("typical", copies(CELLS))

    assert "xrelease sup 0 rel byp ref i ib q qb gi gib gq gqb release_mc" in text
    for phase in PHASES:
        assert f"xbuf_{phase} sup 0 g{phase} y{phase} qbuf_{phase}" in text
        assert f"xtap_{phase} sup 0 {phase} t{phase} qtap_{phase}" in text
        assert f"v(xrelease.en_{phase})=0.7 v(xrelease.en_{phase}_m)=0.7" in text
    assert "v(xrelease.refen)=0 " in text


@pytest.mark.parametrize("arguments, message", [(["--corner", "nokit"], "unknown corner 'nokit'"),
                                                (["--sensitivity", "--wire2x"], "no wire2x variant")])
def test_mismatch_run_fails_clearly(arguments, message):
    run = subprocess.run([sys.executable, "-m", "fabricpll.quadrature", *arguments],
                         capture_output=True, text=True, cwd=Path(__file__).parent.parent)

    assert run.returncode != 0
    assert message in run.stderr
