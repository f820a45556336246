"""Gain-step figure tests"""

import numpy as np
import pytest

from lna_meas import MeasurementError, steps, wrdata
from test_sparam import HIGH_DELTA, LOW_K, SECOND_DELTA, SECOND_K, write_sparameters

STEP = 20 * np.log10(2.0)

# S21 at 1.6 GHz of codes 0 to 3, with step errors of 0.3, 0.7 and 0.1 dB
GAINS = [17.0, 17.0 - STEP + 0.3, 17.0 - 2 * STEP - 0.7, 17.0 - 3 * STEP + 0.1]
S11 = [-20.0, -12.0, -18.0, -25.0]
S22 = [-16.0, -19.0, -11.0, -14.0]


def write_code_point(folder, code, gain_db, s11_db, s22_db):
    s21 = 10 ** (gain_db / 20)
    s11 = 10 ** (s11_db / 20) * 1j
    s22 = -(10 ** (s22_db / 20))
    rows = [(0.5, 1.0, 0.01, 0.5), (s11, s21, 0.01, s22), (0.5, 1.0, 0.01, 0.5)]
    write_sparameters(folder / steps.point_file(code), [1.5e9, 1.6e9, 1.7e9], rows)


def write_node_pair(path, c2, dump):
    wrdata.write(path, {"frequency": np.array([1.6e9]), steps.NODES[0]: np.array([c2]),
                        steps.NODES[1]: np.array([dump])})


def make_steps(folder, gains=GAINS, s11=S11, s22=S22, sweeps=None, probe_c2=0.01j):
    sweeps = sweeps or [[SECOND_K, SECOND_DELTA]] * 4
    for code in range(4):
        write_code_point(folder, code, gains[code], s11[code], s22[code])
        write_sparameters(folder / steps.sweep_file(code), [1e9, 2e9], sweeps[code])
    write_node_pair(folder / steps.SIGNAL_FILE, 1.0 + 0j, 0.5 + 0j)
    write_node_pair(folder / steps.PROBE_FILE, probe_c2, -1.0 + 0j)


def run(folder):
    return steps.measure(folder, steps.build_parser().parse_args([]))


def test_gains_and_largest_step_error(tmp_path):
    print("four codes with step errors of 0.3, 0.7 and 0.1 dB")
    make_steps(tmp_path)
    figures = run(tmp_path)
    for code in range(4):
        assert figures[f"s21_code{code}_db"] == pytest.approx(GAINS[code], abs=1e-6)
    assert figures["step_error_max_db"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("gains, largest", [
    ([17.0, 17.0 - STEP - 0.9, 17.0 - 2 * STEP + 0.2, 17.0 - 3 * STEP], 0.9),
    ([17.0, 17.0 - STEP, 17.0 - 2 * STEP + 0.2, 17.0 - 3 * STEP + 0.9], 0.9),
    ([17.0, 17.0 - STEP, 17.0 - 2 * STEP, 17.0 - 3 * STEP], 0.0),
])
def test_step_error_either_sign_and_position(tmp_path, gains, largest):
    print(f"largest step error {largest} dB")
    make_steps(tmp_path, gains=gains)
    assert run(tmp_path)["step_error_max_db"] == pytest.approx(largest, abs=1e-6)


def test_steps_of_half_a_code_are_caught(tmp_path):
    print("steps of 3.01 dB a code, half of what they should be")
    gains = [17.0 - STEP / 2 * code for code in range(4)]
    make_steps(tmp_path, gains=gains)
    assert run(tmp_path)["step_error_max_db"] == pytest.approx(1.5 * STEP, abs=1e-6)


@pytest.mark.parametrize("s11", [S11, S11[::-1]])
def test_worst_s11_in_both_orders(tmp_path, s11):
    print("worst S11 over the codes, in both orders")
    make_steps(tmp_path, s11=s11)
    assert run(tmp_path)["s11_steps_max_db"] == pytest.approx(-12.0, abs=1e-6)


@pytest.mark.parametrize("s22", [S22, S22[::-1]])
def test_worst_s22_in_both_orders(tmp_path, s22):
    print("worst S22 over the codes, in both orders")
    make_steps(tmp_path, s22=s22)
    assert run(tmp_path)["s22_steps_max_db"] == pytest.approx(-11.0, abs=1e-6)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_worst_k_and_delta_over_codes(tmp_path, order):
    print("lowest K and largest delta over the codes, in both orders")
    pool = [[SECOND_K, SECOND_DELTA], [HIGH_DELTA, SECOND_K], [LOW_K, SECOND_DELTA], [SECOND_K, SECOND_K]]
    make_steps(tmp_path, sweeps=[pool[index] for index in order])
    figures = run(tmp_path)
    assert figures["k_steps_min"] == pytest.approx(1.10125, abs=1e-6)
    assert figures["delta_steps_max"] == pytest.approx(0.809, abs=1e-6)


@pytest.mark.parametrize("probe_c2, expected", [(0.01j, 46.0206), (0.02 + 0j, 40.0)])
def test_isolation(tmp_path, probe_c2, expected):
    print(f"DUMP's share of C2 {expected} dB below the signal")
    make_steps(tmp_path, probe_c2=probe_c2)
    assert run(tmp_path)["dump_isolation_db"] == pytest.approx(expected, abs=1e-3)


def test_missing_code_fails(tmp_path):
    print("code 2's point file missing")
    make_steps(tmp_path)
    (tmp_path / steps.point_file(2)).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        run(tmp_path)


def test_garbled_probe_fails(tmp_path):
    print("probe file cut short")
    make_steps(tmp_path)
    path = tmp_path / steps.PROBE_FILE
    path.write_text(path.read_text().splitlines()[0] + "\n 1.6e9 0.1\n")
    with pytest.raises(MeasurementError):
        run(tmp_path)


def test_still_dump_fails(tmp_path):
    print("DUMP did not move in the probe run")
    make_steps(tmp_path)
    write_node_pair(tmp_path / steps.PROBE_FILE, 0.01 + 0j, 0j)
    with pytest.raises(MeasurementError, match="did not move"):
        run(tmp_path)


def test_two_frequencies_fail(tmp_path):
    print("signal file with two frequencies")
    make_steps(tmp_path)
    wrdata.write(tmp_path / steps.SIGNAL_FILE, {"frequency": np.array([1.6e9, 1.7e9]),
                                                steps.NODES[0]: np.array([1.0 + 0j, 1.0 + 0j]),
                                                steps.NODES[1]: np.array([0.5 + 0j, 0.5 + 0j])})
    with pytest.raises(MeasurementError, match="one frequency"):
        run(tmp_path)
