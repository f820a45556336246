"""Large-signal table tests"""

import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "sweeps" / "large_signal.py"
spec = importlib.util.spec_from_file_location("large_signal", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

CASES = Path(__file__).parent / "cases"


def step(power, gain=18.0, knee=-14.0, slope=0.5, vce=None, idd=3.4, diode_knee=-2.0):
    """Return the figures of one step of a compressing amplifier with known crossings.

    The gain falls slope dB/dB above knee, the peak VCE rises 0.05 V/dB from
    1.0 V at -40 dBm, and the in_vss diode's current rises tenfold every
    2 dB from 1 uA at diode_knee; the other diodes carry ten and a hundred
    times less, and out_vss ten times more.
    """
    loss = max(0.0, (power - knee) * slope)
    peak = 1.0 + 0.05 * (power + 40) if vce is None else vce
    current = 1e-3 * 10 ** ((power - diode_knee) / 2.0)
    figures = {name: 0.0 for name in tables.STEP_FIGURES}
    figures.update({
        "set_dbm": float(power), "pin_dbm": float(power), "gain_db": gain - loss,
        "pout_dbm": power + gain - loss, "im3_dbm": 3 * power, "idd_ma": idd,
        "vce_q1_peak_v": peak - 0.2, "vce_q2_peak_v": peak, "vce_qd_peak_v": peak - 0.1,
        "vcb_q2_peak_v": 1.5, "vcb_qd_peak_v": 0.5, "vcb_qd_min_v": 0.2 - 0.01 * (power + 40),
        "vbe_q1_min_v": -0.01 * (power + 40), "dump_mean_v": 1.9, "dump_peak_v": 2.0,
        "dump_min_v": 1.8, "settle_idd_pct": 0.1, "settle_pout_db": 0.01,
        "esd_in_vss_peak_ma": current, "esd_in_vdd_peak_ma": current / 100,
        "esd_out_vdd_peak_ma": current / 10, "esd_out_vss_peak_ma": current * 10,
    })
    return figures


def run_of(grid, **options):
    return {power: step(power, **options) for power in grid}


GRID = tables.GRIDS[0]


def summary(lines):
    return dict(line[2:].split(" = ", 1) for line in lines)


def test_compression_ratings_and_onsets():
    print("compression, VCE rating and diode onsets of a known sweep")
    lines, complete = tables.large_summary(run_of(GRID), run_of(GRID, knee=-10.0))
    values = summary(lines)
    assert complete
    assert float(values["input_p1db_dbm"]) == pytest.approx(-8.0, abs=0.01)
    assert float(values["output_p1db_dbm"]) == pytest.approx(-8.0 + 18.0 - 1.0, abs=0.01)
    assert float(values["pin_max_vce_1v6_dbm"]) == pytest.approx(-28.0, abs=0.01)

    # tenfold every 2 dB: 1 uA at -2 dBm and 1 mA at +4 dBm
    assert float(values["pin_esd_in_vss_1ua_dbm"]) == pytest.approx(-2.0, abs=0.01)
    assert float(values["pin_esd_in_vss_1ma_dbm"]) == pytest.approx(4.0, abs=0.01)
    assert float(values["pin_esd_out_vss_1ua_dbm"]) == pytest.approx(-4.0, abs=0.01)
    assert float(values["pin_esd_in_vdd_1ua_dbm"]) == pytest.approx(2.0, abs=0.01)
    assert float(values["pin_esd_out_vdd_1ua_1tone_dbm"]) == pytest.approx(0.0, abs=0.01)
    assert float(values["esd_in_vss_peak_max_ma"]) == pytest.approx(1e3, rel=1e-3)
    assert float(values["pin_qd_forward_dbm"]) == pytest.approx(-20.0, abs=0.01)
    assert float(values["vbe_q1_min_v"]) == pytest.approx(-0.5, abs=1e-3)
    assert values["top_dbm"] == "10"
    assert values["vce_peak_top_device"] == "Q2"


def test_failed_top_steps():
    print("a two-tone run that stopped before its last step")
    twotone = run_of(GRID)
    twotone[10] = tables.RunFailed("ngspice: Timestep too small")
    lines, complete = tables.large_summary(twotone, run_of(GRID))
    values = summary(lines)
    assert not complete
    assert values["top_dbm"] == "8"
    assert float(values["vce_peak_top_v"]) == pytest.approx(3.4, abs=1e-3)
    assert values["vcb_q2_peak_max_v"].endswith("1 failed")
    row = tables.large_row(10, twotone[10], run_of(GRID)[10])
    assert row.startswith("10 failed twotone: ngspice: Timestep too small")


def test_unsettled_step():
    print("a step whose supply current still moved")
    onetone = run_of(GRID)
    onetone[4]["settle_idd_pct"] = 0.8
    lines, complete = tables.large_summary(run_of(GRID), onetone)
    values = summary(lines)
    assert values["settled"] == "no"
    assert not complete


@pytest.mark.parametrize("shape, expected, direction", [
    ((0.0, 0.0, 0.2, 0.6, 1.4, 0.5, -2.0, -6.0, -9.0), -15.0 + 5.0 * 0.4 / 0.8, "up"),
    ((0.0, 0.0, -0.1, -0.5, -1.5, -4.0, -8.0, -10.0, -12.0), -15.0 + 5.0 * 0.5 / 1.0, "down"),
])
def test_jammer_either_way(shape, expected, direction):
    print(f"tone gain moving {direction} under the jammer")
    grid = tables.GRIDS[1]
    results = {}
    for power, shift in zip(grid, shape):
        figures = step(power)
        figures.update({"probe_gain_db": 17.0 + shift, "probe_in_dbm": -30.0,
                        "probe_out_dbm": -13.0 + shift, "idd_ma": 3.4 + max(power, -10) + 10})
        results[power] = figures
    lines, complete = tables.jammer_summary("085", results)
    values = summary(lines)
    assert complete
    assert float(values["pjam_1db_085_dbm"]) == pytest.approx(expected, abs=1e-9)
    assert values["pjam_1db_085_direction"] == direction
    assert float(values["idd_085_at_0dbm_ma"]) == pytest.approx(13.4, abs=0.01)
    assert float(values["pin_esd_in_vss_1ua_085_dbm"]) == pytest.approx(-2.0, abs=0.01)


def test_off_table_onsets():
    print("EN-low onsets for each signal")
    grid = tables.GRIDS[2]
    runs = {
        "twotone": run_of(grid, diode_knee=-6.0),
        "onetone": run_of(grid, diode_knee=-4.0),
        "onetone_085": run_of(grid, diode_knee=-2.0),
    }
    lines, complete = tables.off_summary(runs)
    values = summary(lines)
    assert complete
    assert float(values["pin_esd_in_vss_1ua_dbm"]) == pytest.approx(-6.0, abs=0.01)
    assert float(values["pin_esd_in_vss_1ua_1tone_dbm"]) == pytest.approx(-4.0, abs=0.01)
    assert float(values["pin_esd_in_vss_1ua_085_dbm"]) == pytest.approx(-2.0, abs=0.01)
    row = tables.off_row(-20, {signal: run[-20] for signal, run in runs.items()})
    assert len(row.split()) == len(tables.OFF_COLUMNS)


def test_split_steps_and_failures():
    print("figures of a run split by step, a short run and a wrong grid")
    job = ("jammer_085", 1, "tt", 0)
    grid = tables.GRIDS[1]
    figures = {"steps": len(grid)}
    for index, power in enumerate(grid):
        for name, value in step(power).items():
            figures[f"{name}_{index}"] = value
        figures.update({f"probe_in_dbm_{index}": -30.0, f"probe_out_dbm_{index}": -13.0,
                        f"probe_gain_db_{index}": 17.0})
    result = tables.split_steps(figures, job)
    assert result[-5]["set_dbm"] == -5.0
    short = {name: value for name, value in figures.items() if not name.endswith("_8")}
    short["steps"] = 8
    with pytest.raises(tables.RunFailed, match="8 steps measured"):
        tables.split_steps(short, job)
    result = tables.split_steps(short, job, "ngspice stopped")
    assert isinstance(result[10], tables.RunFailed)
    assert result[5]["pin_dbm"] == 5.0
    wrong = dict(figures)
    wrong["set_dbm_2"] = -21.0
    with pytest.raises(tables.RunFailed, match="not -20 dBm"):
        tables.split_steps(wrong, job)


def test_post_log_garbled():
    print("a post.log with a line that is no figure")
    with pytest.raises(tables.RunFailed, match="not 'name = number'"):
        tables.read_figures(CASES / "steps_post_garbled.log")


def test_run_order():
    print("the two-tone run of code 3 at tt first, then the jammer at code 0")
    order = [tables.name_of(job) for job in tables.jobs()]
    assert order[0] == "twotone_on_tt_code3"
    assert set(order[1:3]) == {"jammer_085_on_tt_code0", "jammer_185_on_tt_code0"}
    assert len(order) == len(set(order))
    assert math.isclose(tables.run_length(("twotone", 1, "tt", 0)),
                        80e-9 * 3 + 125e-9 * 6 + 160e-9 * 4)
