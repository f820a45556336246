"""Noise parameter fit tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from lna_meas import MeasurementError, noisefit, wrdata

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
IMPEDANCES = [(50, 0), (25, 50), (100, 100), (50, 150), (200, 0), (30, 120), (75, 60)]


def write_points(folder, factor, impedances=IMPEDANCES):
    """Write rs, xs and the vn that gives noise factor(rs, xs) at 290 K."""
    rs = np.array([r for r, _ in impedances], dtype=float)
    xs = np.array([x for _, x in impedances], dtype=float)
    vn = np.sqrt((factor(rs, xs) - 1.0) * 4.0 * BOLTZMANN * 290.0 * rs)
    wrdata.write(folder / noisefit.DATA_FILE, {"rs": rs, "xs": xs, "vn": vn})


def two_port(fmin, gn, ropt, xopt):
    return lambda rs, xs: fmin + gn / rs * ((rs - ropt) ** 2 + (xs - xopt) ** 2)


def run(folder):
    return noisefit.measure(folder, noisefit.build_parser().parse_args([]))


@pytest.mark.parametrize("xopt", [100.0, -100.0])
def test_recovers_noise_parameters(tmp_path, xopt):
    fmin = 10 ** (0.5 / 10)
    write_points(tmp_path, two_port(fmin, 5e-3, 50.0, xopt))
    figures = run(tmp_path)
    assert figures["ropt_ohm"] == pytest.approx(50.0, rel=1e-3)
    assert figures["xopt_ohm"] == pytest.approx(xopt, rel=1e-3)
    assert figures["nfmin_db"] == pytest.approx(0.5, abs=1e-3)
    assert figures["gn_ms"] == pytest.approx(5.0, rel=1e-3)
    assert figures["fit_rms_db"] < 1e-4


def test_ngspice_resistor_pair(tmp_path):
    # ngspice .noise at 290 K of 20 ohm in series and then 1 kohm to ground,
    # driven through a noiseless source resistor and a coil or capacitor
    shutil.copy(CASES / "resistor_pair_noise.dat", tmp_path / noisefit.DATA_FILE)
    figures = run(tmp_path)

    # F = 1 + R1 / Rs + |Zs + R1|^2 / (R2 Rs)
    series, shunt = 20.0, 1000.0
    ropt = np.sqrt(series * (series + shunt))
    assert figures["ropt_ohm"] == pytest.approx(ropt, rel=1e-4)
    assert figures["xopt_ohm"] == pytest.approx(0.0, abs=1e-3)
    fmin = 1 + 2 * series / shunt + 2 * ropt / shunt
    assert figures["nfmin_db"] == pytest.approx(10 * np.log10(fmin), abs=1e-4)
    assert figures["gn_ms"] == pytest.approx(1e3 / shunt, rel=1e-4)


def test_four_points_fit_exactly(tmp_path):
    write_points(tmp_path, two_port(1.5, 2e-3, 30.0, 40.0), IMPEDANCES[:4])
    figures = run(tmp_path)
    assert figures["ropt_ohm"] == pytest.approx(30.0, rel=1e-3)
    assert figures["xopt_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert figures["nfmin_db"] == pytest.approx(10 * np.log10(1.5), abs=1e-3)
    assert figures["gn_ms"] == pytest.approx(2.0, rel=1e-3)


def test_small_scatter_passes(tmp_path):
    scatter = 10 ** (np.array([0.01, -0.01, 0.005, -0.005, 0.01, -0.01, 0.0]) / 10)
    exact = two_port(1.2, 5e-3, 50.0, 100.0)
    write_points(tmp_path, lambda rs, xs: exact(rs, xs) * scatter)
    figures = run(tmp_path)
    assert 0.0 < figures["fit_rms_db"] < 0.05
    assert figures["ropt_ohm"] == pytest.approx(50.0, rel=0.05)


def test_large_scatter_fails(tmp_path):
    scatter = 10 ** (np.array([0.2, -0.2, 0.1, -0.1, 0.2, -0.2, 0.0]) / 10)
    exact = two_port(1.2, 5e-3, 50.0, 100.0)
    write_points(tmp_path, lambda rs, xs: exact(rs, xs) * scatter)
    with pytest.raises(MeasurementError, match="rms"):
        run(tmp_path)


def test_negative_gn_fails(tmp_path):
    write_points(tmp_path, two_port(10.0, -1e-3, 50.0, 0.0))
    with pytest.raises(MeasurementError, match="Gn"):
        run(tmp_path)


def test_imaginary_ropt_fails(tmp_path):
    # d = -2 ohm leaves Ropt^2 = -2000 ohm^2
    write_points(tmp_path, lambda rs, xs: 3.0 + 1e-3 * (rs**2 + xs**2) / rs - 2.0 / rs)
    with pytest.raises(MeasurementError, match="Ropt"):
        run(tmp_path)


def test_fmin_below_one_fails(tmp_path):
    write_points(tmp_path, two_port(0.9, 5e-3, 50.0, 100.0))
    with pytest.raises(MeasurementError, match="below 1"):
        run(tmp_path)


def test_too_few_impedances_fail(tmp_path):
    repeated = IMPEDANCES[:3] + IMPEDANCES[:1]
    write_points(tmp_path, two_port(1.2, 5e-3, 50.0, 100.0), repeated)
    with pytest.raises(MeasurementError, match="3 distinct"):
        run(tmp_path)


def test_one_reactance_fails(tmp_path):
    flat = [(25, 50), (50, 50), (100, 50), (200, 50)]
    write_points(tmp_path, two_port(1.2, 5e-3, 50.0, 100.0), flat)
    with pytest.raises(MeasurementError, match="rank"):
        run(tmp_path)


def test_bad_resistance_fails(tmp_path):
    write_points(tmp_path, two_port(1.2, 5e-3, 50.0, 100.0))
    path = tmp_path / noisefit.DATA_FILE
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace(" 5.00000000e+01", "-5.00000000e+01", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="every rs must be positive"):
        run(tmp_path)
