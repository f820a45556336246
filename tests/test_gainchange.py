"""Gain-change tests"""

from pathlib import Path

import numpy as np
import pytest

from lna_meas import MeasurementError, gainchange, gainstep, vddloss, wrdata
from test_waveform import uneven_time

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
F0 = 1.6e9
PIN = -40.0
HIGH = 17.0
LOW = -1.0
UP = 50 * NS
DOWN = 250 * NS
STOP = 450 * NS

# Linear interpolation of steps up to 15 ps loses up to 0.02 dB of the tone.
GAIN_TOLERANCE = 0.03


def peak(gain_db):
    return np.sqrt(2 * 50.0 * 1e-3 * 10 ** ((PIN + gain_db) / 10))


def tone(time, gain_db):
    return peak(gain_db) * np.cos(2 * np.pi * F0 * time + 0.4)


def edge(time, at, level=1.2):
    """Return a 1 ns ramp from 0 to level at time at."""
    return level * np.clip((time - at) / NS, 0.0, 1.0)


def change_record(folder, gain_db, control=None, columns=None):
    time = uneven_time(STOP, 10e-12, 15e-12)
    if control is None:
        control = edge(time, UP) - edge(time, DOWN)
    data = {"time": time, "v(rfout)": tone(time, gain_db(time)), "v(code)": control}
    if columns is not None:
        data = {name: data[name] for name in columns}
    wrdata.write(folder / gainchange.DATA_FILE, data)


def exponential(time, start, stop, begin, tau):
    """Return a gain in dB that moves from begin to stop exponentially after start."""
    since = np.maximum(time - start, 0.0)
    return np.where(time < start, begin, stop - (stop - begin) * np.exp(-since / tau))


def two_changes(time, tau_down=20 * NS, tau_up=10 * NS):
    down = exponential(time, UP, LOW, HIGH, tau_down)
    up = exponential(time, DOWN, HIGH, LOW, tau_up)
    return np.where(time < DOWN, down, up)


def run_change(folder, *options):
    return gainchange.measure(folder, gainchange.build_parser().parse_args(list(options)))


def test_known_gains_and_settling(tmp_path):
    # 18 dB exponential steps leave 0.5 dB after tau ln(18 / 0.5)
    change_record(tmp_path, two_changes)
    figures = run_change(tmp_path)
    assert figures["gain_code0_before_db"] == pytest.approx(HIGH, abs=GAIN_TOLERANCE)
    assert figures["gain_code3_db"] == pytest.approx(LOW, abs=GAIN_TOLERANCE)
    assert figures["gain_code0_db"] == pytest.approx(HIGH, abs=GAIN_TOLERANCE)
    assert figures["settle_code3_us"] == pytest.approx(0.020 * np.log(36), abs=0.003)
    assert figures["settle_code0_us"] == pytest.approx(0.010 * np.log(36), abs=0.003)
    assert figures["settle_us"] == figures["settle_code3_us"]


def test_crossings_give_both_directions():
    time = np.linspace(0.0, STOP, 4501)
    times, directions = gainstep.crossings(time, edge(time, UP) - edge(time, DOWN), "code")
    assert list(directions) == [1, -1]
    assert times == pytest.approx([UP + 0.5 * NS, DOWN + 0.5 * NS], abs=1e-12)


def test_one_change_only_fails(tmp_path):
    change_record(tmp_path, two_changes, control=None)
    time = wrdata.read(tmp_path / gainchange.DATA_FILE).scale
    change_record(tmp_path, two_changes, control=edge(time, UP))
    with pytest.raises(MeasurementError, match="one rise and one fall"):
        run_change(tmp_path)


def test_gain_moving_at_the_end_fails(tmp_path):
    change_record(tmp_path, lambda time: two_changes(time, tau_up=60 * NS))
    with pytest.raises(MeasurementError, match="code 0: gain still moves"):
        run_change(tmp_path)


def test_missing_control_fails(tmp_path):
    change_record(tmp_path, two_changes, columns=["time", "v(rfout)"])
    with pytest.raises(MeasurementError, match="no column"):
        run_change(tmp_path)


def test_garbled_change_record_fails(tmp_path):
    (tmp_path / gainchange.DATA_FILE).write_text((CASES / "garbled_gain_change.dat").read_text())
    with pytest.raises(MeasurementError):
        run_change(tmp_path)


VDD_WRITE = 50 * NS
VDD_FALL = 200 * NS
VDD_GONE = 300 * NS
VDD_STOP = 500 * NS


def supply_level(time, level=1.2):
    return level * np.clip((VDD_GONE - time) / (VDD_GONE - VDD_FALL), 0.0, 1.0)


def loss_record(folder, after_db, supply=None, columns=None):
    time = uneven_time(VDD_STOP, 10e-12, 15e-12)
    if supply is None:
        supply = supply_level(time)
    control = np.minimum(edge(time, VDD_WRITE), supply)
    gain = np.where(time < VDD_WRITE + 10 * NS, HIGH, LOW)
    gain = np.where(time < VDD_GONE + 20 * NS, gain, after_db)
    data = {"time": time, "v(rfout)": tone(time, gain), "v(code)": control, "v(vdd)": supply}
    if columns is not None:
        data = {name: data[name] for name in columns}
    wrdata.write(folder / vddloss.DATA_FILE, data)


def run_loss(folder):
    return vddloss.measure(folder, vddloss.build_parser().parse_args([]))


def test_vdd_loss_known_step(tmp_path):
    loss_record(tmp_path, HIGH - 0.4)
    figures = run_loss(tmp_path)
    assert figures["s21_code0_db"] == pytest.approx(HIGH, abs=GAIN_TOLERANCE)
    assert figures["s21_code3_db"] == pytest.approx(LOW, abs=GAIN_TOLERANCE)
    assert figures["s21_vdd_loss_db"] == pytest.approx(HIGH - 0.4, abs=GAIN_TOLERANCE)
    assert figures["vdd_loss_step_db"] == pytest.approx(0.4, abs=GAIN_TOLERANCE)


def test_vdd_left_on_fails(tmp_path):
    time = uneven_time(VDD_STOP, 10e-12, 15e-12)
    loss_record(tmp_path, HIGH, supply=np.full_like(time, 1.2))
    with pytest.raises(MeasurementError, match="not removed"):
        run_loss(tmp_path)


def test_vdd_loss_gain_moving_at_the_end_fails(tmp_path):
    time = uneven_time(VDD_STOP, 10e-12, 15e-12)
    loss_record(tmp_path, HIGH)
    table = wrdata.read(tmp_path / vddloss.DATA_FILE)
    drift = np.where(time > VDD_STOP - 20 * NS, 0.5, 0.0)
    output = tone(time, HIGH + drift)
    wrdata.write(
        tmp_path / vddloss.DATA_FILE,
        {
            "time": time,
            "v(rfout)": output,
            "v(code)": table.real("v(code)"),
            "v(vdd)": table.real("v(vdd)"),
        },
    )
    with pytest.raises(MeasurementError, match="still moves"):
        run_loss(tmp_path)


def test_missing_supply_fails(tmp_path):
    loss_record(tmp_path, HIGH, columns=["time", "v(rfout)", "v(code)"])
    with pytest.raises(MeasurementError, match="no column"):
        run_loss(tmp_path)


def test_garbled_loss_record_fails(tmp_path):
    (tmp_path / vddloss.DATA_FILE).write_text((CASES / "garbled_gain_change.dat").read_text())
    with pytest.raises(MeasurementError):
        run_loss(tmp_path)
