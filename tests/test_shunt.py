import re

import pytest

from fabricpll import bands, bias, buffers, loop, pump, qdiv_lock, quadrature, settle, spice, startup, tspc_check, wincmp
from fabricpll.model import fit as model_fit
from fabricpll.model import isf, noise

LAW = {"ucentre": 0.3022, "ulow": 0.2978, "uhigh": 0.3065, "a0": 152.0, "a1": -18400.0, "a2": -1e5,
       "icentre": 150.7, "ilow": 71.6, "ihigh": 231.5, "b0": 3.9248, "b1": -0.00368, "b2": -2.6e-7}
QBUF = ".subckt qbuf vdd vss a y\n.ends qbuf\n"
STATE = {"xvco.ra1": 0.0}


def shunts(text):
    """Every rshunt value set on an option line of a deck."""
    found = []
    for line in text.splitlines():
        if re.match(r"^\s*\.?options?\b", line, re.I):
            found += [float(value) for value in re.findall(r"\brshunt\s*=\s*(\S+)", line, re.I)]
    return found


def test_shunts_reads_option_lines_only():
    assert shunts(".option method=trap rshunt=1e12\n* rshunt=1e10 in a comment\n") == [1e12]
    assert shunts(".options sparse rshunt=1e10\noption rshunt=2e11\n") == [1e10, 2e11]
    assert shunts(".option method=trap\n") == []


def test_default_options_carry_no_shunt():
    assert shunts(spice.OPTIONS) == []
    assert "method=trap" in spice.OPTIONS
    assert shunts(spice.SHUNT_OPTIONS) == [1e12]
    assert not hasattr(spice, "LOW_SHUNT_OPTIONS")


NO_SHUNT = {
    "bias": lambda: bias.deck(),
    "bias power-on": lambda: bias.deck(power_on=True),
    "bands": lambda: bands.deck([0, 15], bands.VCTL_POINTS, 0.7),
    "pump currents": lambda: pump.dc_deck(16),
    "pfd and pump": lambda: pump.pfd_deck(0),
    "filter preset": lambda: pump.preset_deck(0.0),
    "tspc": lambda: tspc_check.deck(8, 4.2),
    "release gate": lambda: buffers.release_deck("typical"),
    "phase buffer": lambda: buffers.qbuf_deck("typical"),
    "quadrature": lambda: quadrature.deck("typical", spice.netlist()),
    "divider lock": lambda: qdiv_lock.deck(10, qdiv_lock.sweep_plan(qdiv_lock.nominal_ends([10])[10]), 0.7),
    "oscillator fit": lambda: settle.fit_deck(7, settle.FIT_POINTS),
    "settling run": lambda: settle.settle_deck(LAW, 10.4, 50e-9),
    "tuning curve": lambda: settle.curve_deck(LAW),
    "analog core": lambda: loop.core_deck(16, 6, 0.35),
    "oscillator": lambda: loop.oscillator_deck(6, 0.35, 1e-9),
    "whole loop": lambda: loop.deck(16, 6, 0.35, 1e-9, {"xpll.nb": 0.3}),
    "loop filter": lambda: model_fit.filter_deck(),
    "ring sensitivity": lambda: isf.ring_deck(7, 0.35, 0.7, 4.2e9)[0],
    "header noise": lambda: isf.header_deck(7, 0.35, 0.7),
    "noise band run": lambda: noise.band_deck([(7, 0.35), (8, 0.30)], 0.7),
    "noise preset": lambda: noise.preset_deck(),
    "pump noise": lambda: noise.pump_deck(16, 0.35, 0.7),
    "start-up": lambda: startup.deck(0.7, "mismatch.sp", QBUF, STATE),
    "start-up, whole run": lambda: startup.long_deck(0.7, "mismatch.sp", QBUF, STATE),
    "start-up reference": lambda: startup.reference_deck(0.7, "mismatch.sp", QBUF),
}


@pytest.mark.parametrize("kind", sorted(NO_SHUNT))
def test_deck_carries_no_shunt(typical, kind):
    text = NO_SHUNT[kind]()

    assert shunts(text) == []
    assert "method=trap" in text


@pytest.mark.parametrize("kind, make, value", [
    ("window comparator", lambda: wincmp.rising_deck(spice.netlist(), 0.665), 1e12),
    ("divider fixed input", lambda: qdiv_lock._fixed_deck("fixed", 7, 4.0, 8, 0.7, ["vpd pd 0 0"])[0], 1e12),
    ("start-up power-down state", lambda: startup.power_down_deck(0.7, "mismatch.sp", QBUF), 1e10),
])
def test_deck_keeps_its_stated_shunt(typical, kind, make, value):
    assert shunts(make()) == [value]
