"""Behavioural model tests"""

import json
import math
import shutil
from dataclasses import asdict, replace

import numpy as np
import pytest

from lna_model import BOLTZMANN, CHARGE, T0, ModelError, blocks, codes, netlist, steering
from lna_model.amplifier import PadProtection, from_dict, friis
from lna_model.bench import worst_error
from lna_model.core import Core, CorePassives, OperatingPoint, fit_coupling, steered_conductance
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


# gain states


def old_record():
    """Model and figures that the bench wrote before the gain states were modelled."""
    text = (CASES / "model_code0_tt.json").read_text()
    return json.loads(text.split("\n", 1)[1])


def s21_db(network):
    return 20 * np.log10(abs(network.s[0, 1, 0]))


def test_code_table():
    print("units to C2 and share of every code")
    assert [steering.units_to_c2(code) for code in steering.CODES] == [8, 4, 2, 1]
    assert [steering.share(code) for code in steering.CODES] == [1.0, 0.5, 0.25, 0.125]
    assert steering.HIGH_CONTROLS[1] == (4, 5, 6, 7)
    assert steering.HIGH_CONTROLS[2] == (2, 3, 4, 5, 6, 7)
    assert steering.HIGH_CONTROLS[3] == (1, 2, 3, 4, 5, 6, 7)
    for wrong in (4, -1, 1.5, "1", True, None):
        with pytest.raises(ModelError, match="gain code"):
            steering.share(wrong)


def test_partition_noise_of_a_current_divider():
    print("2 q I s (1 - s) of 1 mA split a quarter to one side")
    assert steering.partition_noise(1e-3, 0.25) == pytest.approx(6.0e-23, rel=0.01)
    assert steering.partition_noise(1e-3, 0.75) == pytest.approx(6.0e-23, rel=0.01)
    assert steering.partition_noise(2e-3, 0.5) == pytest.approx(2 * CHARGE * 2e-3 * 0.25, rel=1e-12)
    assert steering.partition_noise(1e-3, 1.0) == 0.0
    assert steering.partition_noise(1e-3, 0.0) == 0.0
    with pytest.raises(ModelError):
        steering.partition_noise(1e-3, 1.5)
    with pytest.raises(ModelError):
        steering.partition_noise(-1e-3, 0.5)


def test_a_split_device_carries_its_own_shot_noise_with_its_signal():
    print("collector noise at C2 of a split device fed from an open emitter")
    device = HybridPi(gm=0.04, r_pi=1e6, c_pi=1e-15, c_mu=1e-18, rb=1e-3, re=1e-3, ic=1e-3)
    circuit = Circuit([1e6], T0)
    device.stamp(circuit, "q", "0", "c2", "e", share=0.25)
    _, correlation = circuit.ports("c2")

    # one current split in fixed proportions adds no noise of its own
    assert correlation[0, 0, 0].real < 0.01 * steering.partition_noise(1e-3, 0.25)

    # at a share of 1 the collector takes the whole shot noise when the emitter is held
    circuit = Circuit([1e6], T0)
    device.stamp(circuit, "q", "0", "c2", "0")
    _, correlation = circuit.ports("c2")
    assert correlation[0, 0, 0].real == pytest.approx(2 * CHARGE * 1e-3, rel=0.01)


def test_split_core_adds_partition_and_base_noise_at_c2():
    print("C2's short-circuit noise of the core at each code, at 10 MHz")
    core = from_dict(old_record()["model"]).core

    def c2_noise(share):
        circuit = Circuit([1e7], T0)
        circuit.resistor("in", "0", 50.0, noisy=False)
        core.stamp(circuit, share=share)
        circuit.series_rl("e1", "0", 0.7e-9, 0.0)
        _, correlation = circuit.ports("c2")
        return correlation[0, 0, 0].real

    whole = c2_noise(1.0)
    base = core.units_base_noise(np.array([1e7]), T0)[0]
    for code in (1, 2, 3):
        share = steering.share(code)
        expected = share**2 * whole + share * (1 - share) * (2 * CHARGE * core.q1.ic + base)
        assert c2_noise(share) == pytest.approx(expected, rel=2e-3)


def test_units_base_noise_is_rb_seen_through_the_junction():
    print("collector noise of rb alone, base at AC ground")
    q2 = HybridPi(gm=0.1, r_pi=2000.0, c_pi=1e-18, c_mu=1e-18, rb=10.0, re=1e-6, ic=2.6e-3)
    core = Core(q2, q2, CorePassives(c_dc=1e-12, c_be=0.0, r_feed=5e3, c_b2=1.0), 1e-15, 1e-15, 1e-15, 1e-15, 1e-15)
    noise = core.units_base_noise(np.array([1e6]), T0)[0]
    expected = 0.1**2 * 4 * BOLTZMANN * T0 * 10.0 * (2000.0 / 2010.0) ** 2
    assert noise == pytest.approx(expected, rel=1e-3)


def test_code_0_is_the_old_model_exactly():
    print("S21, S11 and noise figure of code 0 against the old bench's figures")
    record = old_record()
    model = from_dict(record["model"])
    assert model.code == 0
    network = model.at_code(0).two_port(np.array([1.6e9]))
    assert s21_db(network) == pytest.approx(record["figures"]["s21_db"], rel=1e-12)
    assert 20 * np.log10(abs(network.s[0, 0, 0])) == pytest.approx(record["figures"]["s11_db"], rel=1e-12)
    assert 10 * np.log10(network.nf(50.0)[0]) == pytest.approx(record["figures"]["nf_db"], rel=1e-12)

    # the base coupling acts only on a split array
    coupled = from_dict(record["model"])
    coupled.core.base_coupling = 0.05
    assert s21_db(coupled.two_port(np.array([1.6e9]))) == pytest.approx(record["figures"]["s21_db"], rel=1e-12)


def test_each_code_steps_s21_by_about_6_db():
    print("model S21 of every code against 6.02 dB a code")
    model = from_dict(old_record()["model"])
    frequency = np.array([1.6e9])
    gains = [s21_db(model.at_code(code).two_port(frequency)) for code in steering.CODES]
    for code in (1, 2, 3):
        assert gains[0] - gains[code] == pytest.approx(20 * np.log10(2) * code, abs=0.3)

    # the noise figure rises with the partition noise
    figures = [10 * np.log10(model.at_code(code).two_port(frequency).nf(50.0)[0]) for code in steering.CODES]
    assert figures == sorted(figures)
    assert figures[3] - figures[0] > 3.0


def test_steered_conductance():
    assert steered_conductance(0.1, 0.02, 0.5) == pytest.approx(5e-4, rel=1e-12)
    assert steered_conductance(0.1, 0.02, 0.125) == pytest.approx(0.1 * 0.02 * 0.125 * 0.875, rel=1e-12)
    assert steered_conductance(0.1, 0.02, 1.0) == 0.0
    assert steered_conductance(0.1, 0.02, 0.0) == 0.0


def test_fit_recovers_a_known_base_coupling():
    print("fit of k to a three-port that the model made with k = 0.02")
    core = from_dict(old_record()["model"]).core
    frequency = np.linspace(0.2e9, 4.2e9, 41)
    known = Core(**{**core.__dict__, "base_coupling": 0.02})
    circuit = Circuit(frequency, T0)
    known.stamp(circuit, share=0.5)
    y, _ = circuit.ports("in", "c2", "e1")
    s = __import__("skrf").network.y2s(y, 50.0)
    fitted, rms = fit_coupling(frequency, s, core, 0.5, T0 - 273.15)
    assert fitted.base_coupling == pytest.approx(0.02, rel=1e-4)
    assert rms < 1e-6
    with pytest.raises(ModelError):
        fit_coupling(frequency, s, core, 1.0, 27.0)


def test_worst_error_over_the_codes():
    print("largest |model - transistors| in both orders")
    assert worst_error({0: 17.0, 1: 11.0}, {0: 17.3, 1: 10.9}) == pytest.approx(0.3)
    assert worst_error({0: 17.0, 1: 11.0}, {0: 17.1, 1: 10.7}) == pytest.approx(0.3)
    assert worst_error({0: 17.3, 1: 10.9}, {0: 17.0, 1: 11.0}) == pytest.approx(0.3)
    with pytest.raises(ModelError):
        worst_error({0: 17.0, 1: 11.0}, {0: 17.0})
    with pytest.raises(ModelError):
        worst_error({}, {})


def test_code_run_figures_read_back(tmp_path):
    print("S21 and noise figure of every code from the code run's file")
    shutil.copy(CASES / "model_codes.txt", tmp_path / codes.FIGURES)
    results = codes.read_results(tmp_path)
    assert [round(results[code].s21_db, 3) for code in steering.CODES] == [13.979, 7.959, 1.938, -4.437]
    assert results[1].s11 == complex(0, -0.05)
    assert results[3].nf_db == 6.7


@pytest.mark.parametrize("case, message", [
    ("model_codes_garbled.txt", "line 14"),
    ("model_codes_missing.txt", "nf_db_code3"),
    (None, "no such file"),
])
def test_code_run_garbled_or_missing_figure_fails(tmp_path, case, message):
    if case:
        shutil.copy(CASES / case, tmp_path / codes.FIGURES)
    with pytest.raises(ModelError, match=message):
        codes.read_results(tmp_path)


def test_code_run_must_use_sparse():
    codes.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(ModelError):
        codes.check_solver("Using KLU as Direct Linear Solver\n")
    with pytest.raises(ModelError):
        codes.check_solver("Error: Noise simulation is not (yet) supported with 'option KLU'.\n")
    with pytest.raises(ModelError):
        codes.check_solver("")


def test_code_deck_sets_the_units_of_each_code(tmp_path):
    print("alterparam lines of the code deck against the table")
    text = codes.write_deck(tmp_path, "header.spice", "cells.spice", "/root").read_text()
    blocks_of_codes = text.split("* code ")[1:]
    assert len(blocks_of_codes) == 4
    for code, block in zip(steering.CODES, blocks_of_codes):
        high = sorted(int(line.split("level_u")[1][0]) for line in block.splitlines()
                      if line.startswith("alterparam") and line.endswith("=1"))
        assert tuple(high) == steering.HIGH_CONTROLS[code]
    assert ".option sparse" in text


def test_steered_sparameters_missing_or_truncated_fail(tmp_path):
    with pytest.raises(ModelError, match="no such file|does not exist|not found"):
        blocks.read_sparameters(tmp_path / blocks.STEERED_SPARAMETERS, 3)
    (tmp_path / blocks.STEERED_SPARAMETERS).write_text("frequency S_1_1 S_1_1\n1e9 0.5 0.1\n")
    with pytest.raises(ModelError):
        blocks.read_sparameters(tmp_path / blocks.STEERED_SPARAMETERS, 3)


# pad protection


def test_pad_protection_gives_back_its_admittance():
    print("series R and C of the pad protection against the admittance they came from")
    f0, conductance, capacitance = 1.6e9, 2e-6, 77e-15
    protection = PadProtection.from_admittance(conductance, capacitance, f0)
    circuit = Circuit([f0], T0)
    protection.stamp(circuit, "pad")
    y, correlation = circuit.ports("pad")
    assert y[0, 0, 0].real == pytest.approx(conductance, rel=1e-9)
    assert y[0, 0, 0].imag / (2 * math.pi * f0) == pytest.approx(capacitance, rel=1e-9)

    # the loss is thermal, 4 k T G of short-circuit current
    assert correlation[0, 0, 0].real == pytest.approx(4 * BOLTZMANN * T0 * conductance, rel=1e-9)

    # Q of the junctions is about 1 / (omega R C)
    quality = 1.0 / (2 * math.pi * f0 * protection.resistance * protection.capacitance)
    assert quality == pytest.approx(2 * math.pi * f0 * capacitance / conductance, rel=1e-3)


@pytest.mark.parametrize("conductance, capacitance", [(0.0, 50e-15), (1e-6, -50e-15), (-1e-6, 50e-15)])
def test_pad_protection_that_is_no_lossy_capacitor_fails(conductance, capacitance):
    with pytest.raises(ModelError, match="not a lossy capacitor"):
        PadProtection.from_admittance(conductance, capacitance, 1.6e9)


def test_pad_protection_is_stamped_at_both_pads():
    print("a nearly lossless protection acts as more pad capacitance at RFIN and RFOUT")
    frequency = np.array([1.6e9])
    model = from_dict(old_record()["model"])
    model = replace(model, output_pad=150e-15)
    protection = PadProtection(resistance=1e-9, capacitance=60e-15)
    protected = replace(model, protection=protection).two_port(frequency)
    padded = replace(model, pad=model.pad + 60e-15, output_pad=model.output_pad + 60e-15).two_port(frequency)
    assert protected.s[0] == pytest.approx(padded.s[0], abs=1e-9)

    # on one pad alone it is not the same
    input_only = replace(model, pad=model.pad + 60e-15).two_port(frequency)
    assert abs(protected.s[0, 1, 1] - input_only.s[0, 1, 1]) > 1e-3

    # the record keeps the protection
    record = json.loads(json.dumps(asdict(replace(model, protection=protection))))
    assert from_dict(record).protection == protection


def test_block_results_need_the_pad_protection(tmp_path):
    print("a block run without the protection's admittance fails")
    (tmp_path / blocks.OPERATING_POINT).write_text(
        "\n".join(f"{name} 1.0" for name in blocks.OPERATING_NAMES) + "\n"
    )
    (tmp_path / blocks.PROBES).write_text("probe value\nesd_conductance 1e-6\n")
    with pytest.raises(ModelError, match="no value of esd_capacitance"):
        blocks.read_results(tmp_path, [])

    # a negative capacitance is refused with the rest of the probes
    (tmp_path / blocks.PROBES).write_text("probe value\nesd_conductance 1e-6\nesd_capacitance -5e-14\n")
    with pytest.raises(ModelError, match="not positive"):
        blocks.read_results(tmp_path, [])


def test_block_deck_measures_one_pad_protection(tmp_path):
    print("the block deck drives one rf_esd at 0 V with VCC at the supply")
    path = blocks.write_deck(tmp_path, "header.spice", "cells.spice", "/root", [])
    text = path.read_text()
    assert text.count(" rf_esd\n") == 1
    assert "Vesd_pad pad_esd 0 dc 0 ac 1" in text
    assert "Vesd_supply vcc_esd 0 {vdd}" in text
    assert "let esd_admittance = -i(Vesd_pad)" in text
