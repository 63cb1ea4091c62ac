"""Short band check around ratio 14's band: overlap, divider supply step and loop peaking."""

from pathlib import Path

from fabricpll import bands, pump, spice
from fabricpll.model import fit as model_fit, linear, noise

RATIO = 14
TARGET_GHZ = RATIO * model_fit.REFERENCE_HZ / 1e9
CODES = 4
POINTS = (0.22, 0.35, 0.48)
TOP_BAND = 15


class BandCheckError(RuntimeError):
    pass


def adjacent_codes(band, count=CODES):
    """count adjacent codes around band: one below it and the rest above, kept inside 0..15."""
    if not (isinstance(band, int) and 0 <= band <= TOP_BAND):
        raise BandCheckError(f"band {band!r} is not a code of 0..{TOP_BAND}")
    first = min(max(band - 1, 0), TOP_BAND + 1 - count)
    return list(range(first, first + count))


def search(folder):
    """The band that holds ratio 14, as the logic's search and check find it at the preset level."""
    folder = Path(folder)
    preset = noise.measure_preset(folder / "preset")
    runs = []

    def frequencies_at(codes):
        runs.append(codes)
        found = noise.band_frequencies(folder / f"step{len(runs)}", [(code, preset) for code in codes])
        return {code: value for (code, _), value in found.items()}

    picks, measured = noise.search_bands(frequencies_at, (RATIO,), preset)
    return {**picks[RATIO], "preset": preset, "measured": measured}


def measure(folder):
    """Every figure of the bench at this run's corner, with the CPU seconds of each part."""
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    lap = spice.Laps()
    laps = lap.seconds

    found = search(folder / "search")
    lap("search")
    codes = adjacent_codes(found["band"])
    table = bands.measure_bands(folder / "bands", bands=codes, vctl=POINTS, ratios={}, short=True)
    if table["divider_step_ua"] is None:
        raise BandCheckError(f"the band runs of codes {codes} give no divider supply step")
    lap("bands")
    result = {"search": found, "codes": codes, "table": table, "cpu": laps}

    # A search misled by a fault can land on codes none of which holds ratio 14. The band
    # figures still stand, and the loop's figures are then not printed, so their row fails.
    try:
        table["search"] = bands.derive(table["freq_ghz"], POINTS, {RATIO: TARGET_GHZ})["search"]
    except bands.BandError as error:
        result["unheld"] = str(error)
        return result

    currents = pump.measure_currents(folder / "pump")
    lap("pump")
    pfd = pump.measure_pfd(folder / "pfd", currents["cp_icp_r16_ua"], offsets=(0,), cycles=pump.MODEL_CYCLES)
    lap("pfd")
    filter_rc = model_fit.measure_filter(folder / "filter")
    lap("filter")

    fit = model_fit.build(spice.corner_name(), vdd, table, currents, pfd=pfd, filter_rc=filter_rc,
                          rscale=spice.corner_value("rscale"), cscale=spice.corner_value("cscale"))
    band, vctl, kvco, icp = linear.operating_point(fit, RATIO)
    system = linear.transfers(fit, RATIO)
    result.update({"currents": currents, "pfd": pfd, "filter": filter_rc, "fit": fit, "band": band,
                   "vctl": vctl, "kvco": kvco, "icp": icp,
                   "bandwidth_hz": linear.closed_bandwidth(system["reference"], RATIO),
                   "peaking_db": linear.closed_peaking(system["reference"], RATIO),
                   "phase_margin_deg": linear.open_margin(system["open_loop"])})
    lap("model")
    return result


def figures(result):
    """Printed figures as name -> value, in the order printed."""
    found, table = result["search"], result["table"]
    lines = {"preset_vctl_v": found["preset"],
             "searched_codes": " ".join(str(code) for code in found["tried"]),
             "searched_band": found["band"],
             "codes": " ".join(str(code) for code in result["codes"])}
    for band in result["codes"]:
        for vctl, ghz in zip(table["vctl"], table["freq_ghz"][band]):
            lines[f"f_b{band:02d}_{round(vctl * 1000)}mv_ghz"] = ghz
        lines[f"qdiv_supply_b{band:02d}_ua"] = table["divider_ua"][band]
    lines["band_overlap_pct"] = table["band_overlap_pct"]
    lines["qdiv_tail_step_ua"] = table["divider_step_ua"]
    if "fit" in result:
        lines.update(loop_figures(result))
    for part, seconds in result["cpu"].items():
        lines[f"{part}_cpu_s"] = seconds
    lines["cpu_seconds"] = sum(result["cpu"].values())
    return lines


def loop_figures(result):
    lines = {"lock_band_r14": result["band"]}
    lines["lock_vctl_r14_v"] = result["vctl"]
    lines["kvco_r14_ghz_per_v"] = result["kvco"] / 1e9
    lines["icp_r14_ua"] = result["icp"] * 1e6
    resistance, c1, c2 = result["filter"]
    lines["lpf_r_kohm"] = resistance / 1e3
    lines["lpf_c1_pf"] = c1 * 1e12
    lines["lpf_c2_pf"] = c2 * 1e12
    lines["bw_r14_mhz"] = result["bandwidth_hz"] / 1e6
    lines["peaking_db"] = result["peaking_db"]
    lines["phase_margin_r14_deg"] = result["phase_margin_deg"]
    return lines
