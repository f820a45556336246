"""Behavioural model tests"""

import math
import shutil

import numpy as np
import pytest

from lna_model import BOLTZMANN, T0, ModelError, blocks, netlist
from lna_model.amplifier import friis
from lna_model.core import OperatingPoint
from lna_model.devices import Coil, HybridPi
from lna_model.nodal import Circuit, noisy_two_port

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_coil_has_its_q_at_its_frequency():
    coil = Coil(10e-9, q=15.0, q_frequency=1.6e9)
    circuit = Circuit([1.6e9, 3.2e9], T0)
    coil.stamp(circuit, "a", "0")
    y, _ = circuit.ports("a")
    impedance = 1.0 / y[:, 0, 0]
    assert impedance[0].imag / impedance[0].real == pytest.approx(15.0, rel=1e-9)

    # the loss is fixed, so the Q doubles with frequency
    assert impedance[1].imag / impedance[1].real == pytest.approx(30.0, rel=1e-9)
    assert coil.resistance == pytest.approx(2 * math.pi * 1.6e9 * 10e-9 / 15, rel=1e-12)


def test_lossless_l_match_takes_200_ohm_to_50_ohm():
    f0, source, load = 1.6e9, 50.0, 200.0
    omega = 2 * math.pi * f0
    q = math.sqrt(load / source - 1.0)
    circuit = Circuit([f0], T0)
    circuit.series_rl("a", "b", q * source / omega, 0.0)
    circuit.capacitor("b", "0", q / (load * omega))
    y, correlation = circuit.ports("a", "b")
    y_in = y[0, 0, 0] - y[0, 0, 1] * y[0, 1, 0] / (y[0, 1, 1] + 1.0 / load)
    assert 1.0 / y_in == pytest.approx(source, rel=1e-9)
    assert np.all(correlation == 0)

    # detuned by a factor of 2 in C, the match is lost
    circuit = Circuit([f0], T0)
    circuit.series_rl("a", "b", q * source / omega, 0.0)
    circuit.capacitor("b", "0", 2 * q / (load * omega))
    y, _ = circuit.ports("a", "b")
    y_in = y[0, 0, 0] - y[0, 0, 1] * y[0, 1, 0] / (y[0, 1, 1] + 1.0 / load)
    assert abs(1.0 / y_in - source) > 20.0


def test_friis_for_two_stages():
    assert friis(2.0, 10.0, 11.0) == pytest.approx(3.0)
    assert friis(2.0, 100.0, 11.0) == pytest.approx(2.1)

    # the next stage counts less behind more gain, never more
    assert friis(1.5, 20.0, 5.0) < friis(1.5, 10.0, 5.0)


def series_resistor(resistance, temperature):
    circuit = Circuit([1.6e9], temperature)
    circuit.resistor("a", "b", resistance)
    circuit.resistor("b", "0", 1e9, noisy=False)
    return noisy_two_port(circuit, "a", "b", "series resistor")


def shunt_resistor(resistance, temperature):
    circuit = Circuit([1.6e9], temperature)
    circuit.resistor("a", "b", 1e-3, noisy=False)
    circuit.resistor("b", "0", resistance)
    return noisy_two_port(circuit, "a", "b", "shunt resistor")


def test_noise_of_a_lone_series_resistor():
    network = series_resistor(25.0, T0)
    assert network.rn[0] == pytest.approx(25.0, rel=1e-6)
    assert network.nf(50.0)[0] == pytest.approx(1.0 + 25.0 / 50.0, rel=1e-6)

    # at twice T0 it makes twice the noise
    hot = series_resistor(25.0, 2 * T0)
    assert hot.nf(50.0)[0] == pytest.approx(1.0 + 50.0 / 50.0, rel=1e-6)


def test_noise_of_a_lone_shunt_resistor():
    network = shunt_resistor(500.0, T0)
    assert network.nf(50.0)[0] == pytest.approx(1.0 + 50.0 / 500.0, rel=1e-5)
    assert network.nf(100.0)[0] == pytest.approx(1.0 + 100.0 / 500.0, rel=1e-5)
    assert network.rn[0] == pytest.approx(0.0, abs=1e-6)


def test_hybrid_pi_has_its_beta_and_ft():
    device = HybridPi(gm=0.1, r_pi=2000.0, c_pi=0.9e-12, c_mu=0.1e-12, rb=1e-3, re=1e-4, ic=2.6e-3)
    assert device.beta == pytest.approx(200.0)
    assert device.f_t == pytest.approx(0.1 / (2 * math.pi * 1e-12))

    # short-circuit current gain from a nodal run
    frequency = np.array([1e5, device.f_t / 10.0])
    circuit = Circuit(frequency, T0)
    device.stamp(circuit, "q", "b", "c", "0")
    y, _ = circuit.ports("b", "c")
    h21 = np.abs(y[:, 1, 0] / y[:, 0, 0])
    assert h21[0] == pytest.approx(200.0, rel=1e-3)
    assert h21[1] == pytest.approx(10.0, rel=0.02)


def test_hybrid_pi_shot_noise_sets_fmin():
    device = HybridPi(gm=0.1, r_pi=2000.0, c_pi=0.9e-12, c_mu=0.0, rb=1e-3, re=1e-4, ic=2.6e-3)
    circuit = Circuit([1e6], T0)
    device.stamp(circuit, "q", "b", "c", "0")
    network = noisy_two_port(circuit, "b", "c", "device")

    # at low frequency Fmin = 1 + 1/sqrt(beta) for shot noise alone
    assert network.nfmin[0] == pytest.approx(1.0 + 1.0 / math.sqrt(200.0), rel=0.01)


def test_beta_from_the_two_currents():
    beta = 150.0
    point = OperatingPoint.from_currents(1e-3 * (1 + 1 / beta) ** 2, 1e-3, 27.0)
    assert point.beta == pytest.approx(beta, rel=1e-9)
    assert point.ic1 == pytest.approx(1e-3 * (1 + 1 / beta))
    with pytest.raises(ModelError):
        OperatingPoint.from_currents(1e-3, 1.1e-3, 27.0)
    with pytest.raises(ModelError):
        OperatingPoint.from_currents(-1e-3, 1e-3, 27.0)


def test_netlist_values_and_flattening():
    assert netlist.value("8.9n") == pytest.approx(8.9e-9)
    assert netlist.value("30f") == pytest.approx(30e-15)
    assert netlist.value("28.38e-6") == pytest.approx(28.38e-6)
    assert netlist.value("1meg") == pytest.approx(1e6)
    with pytest.raises(ModelError):
        netlist.value("ten")

    devices = netlist.flatten(netlist.read(CASES / "two_level.spice"), "top", leaves=("coil",))
    names = [device.name for device in devices]
    assert names == ["xone.xr", "xone.xc", "xtwo.xr", "xtwo.xc", "xload"]
    assert netlist.between(devices, "rppd", "n1", "in")[0].name == "xone.xr"
    assert netlist.between(devices, "cap_cmim", "n1", "xtwo.mid")[0].parameters["l"] == "15e-6"
    with pytest.raises(ModelError):
        netlist.flatten(netlist.read(CASES / "two_level.spice"), "nokit_top")


def test_missing_block_files_fail(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        blocks.read_results(tmp_path, [])


def test_garbled_block_files_fail(tmp_path):
    shutil.copy(CASES / "blocks_op_garbled.txt", tmp_path / blocks.OPERATING_POINT)
    with pytest.raises(ModelError, match="line 3"):
        blocks.read_results(tmp_path, [])

    # a sane operating point with a garbled S-parameter file
    (tmp_path / blocks.OPERATING_POINT).write_text(
        "\n".join(f"{name} 1.0" for name in blocks.OPERATING_NAMES) + "\n"
    )
    (tmp_path / blocks.PROBES).write_text("probe value\n")
    (tmp_path / blocks.SPARAMETERS).write_text("frequency S_1_1 S_1_1\n1e9 0.5 x\n")
    with pytest.raises(ModelError):
        blocks.read_results(tmp_path, [])
