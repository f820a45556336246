"""Model bench: block simulations, fit, and the model's figures beside the transistors'"""

import argparse
import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from lna_model import ModelError, blocks, codes, core, netlist, steering
from lna_model.amplifier import Amplifier, PadProtection, available_gain, db, friis, stability
from lna_model.parts import Parts

MODEL_FILE = "model.json"
F0 = blocks.F0
TOP_NETLIST = "netlist/lna.spice"
TOP_PARAMETERS = ("lna_lb", "lna_le")
COUPLING_CODE = 1

# S21 of the code run and of the block run on one netlist, printed to 6 digits
CODE0_AGREEMENT_DB = 0.01


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set; run the model as a signoff command bench")
    return value


def top_parameters(path):
    """Read Lb and Le from the top level's .param lines."""
    found = netlist.parameters(path)
    missing = [name for name in TOP_PARAMETERS if name not in found]
    if missing:
        raise ModelError(f"{path}: no .param {', '.join(missing)}")
    return found["lna_lb"], found["lna_le"]


def build_model(folder, header, netlist_path, root, temperature_c):
    """Simulate the blocks, fit the core and compose the amplifier at coil Q 15."""
    top = Path(root) / TOP_NETLIST
    parts = Parts(netlist_path, top)
    results = blocks.run(folder, header, netlist_path, root, parts.probes)
    operating = core.OperatingPoint.from_currents(
        results.operating["ie1"], results.operating["ic2"], temperature_c
    )
    fitted, rms = core.fit(results.frequency, results.core, operating, parts.core_passives(results.values))

    # base coupling from the core at the code with the largest s (1 - s)
    frequency, s_steered = blocks.run_steered(folder, header, netlist_path, root, COUPLING_CODE)
    fitted, rms_steered = core.fit_coupling(
        frequency, s_steered, fitted, steering.share(COUPLING_CODE), temperature_c
    )

    # rf_esd at RFIN and at RFOUT, both pads at 0 V
    protection = PadProtection.from_admittance(
        results.values["esd_conductance"], results.values["esd_capacitance"], F0
    )

    lb, le = top_parameters(top)
    model = Amplifier(
        fitted, parts.output_elements(results.values), lb, le, temperature_c, protection=protection
    )
    return model, results, rms, rms_steered


def worst_error(model_db, transistors_db):
    """Largest |model - transistors| over the codes, {code: dB} each."""
    if not model_db or sorted(model_db) != sorted(transistors_db):
        raise ModelError(f"codes {sorted(model_db)} of the model against {sorted(transistors_db)} of the transistors")
    return max(abs(model_db[code] - transistors_db[code]) for code in model_db)


def code_figures(model, states, s21_transistors):
    """S21 and noise figure of the model and the transistors at every code."""
    frequency = np.array([F0])

    # the two transistor runs must agree at code 0
    if abs(states[0].s21_db - s21_transistors) > CODE0_AGREEMENT_DB:
        raise ModelError(
            f"S21 at code 0 is {states[0].s21_db:.3f} dB in {codes.DECK} and {s21_transistors:.3f} dB in {blocks.DECK}"
        )

    values = {}
    gains = {}
    for code in steering.CODES:
        network = model.at_code(code).two_port(frequency)
        gains[code] = 20.0 * np.log10(abs(network.s[0, 1, 0]))
        values[f"s21_code{code}_db"] = gains[code]
        values[f"s21_code{code}_transistors_db"] = states[code].s21_db
        values[f"nf_code{code}_db"] = db(network.nf(50.0)[0])
        values[f"nf_code{code}_transistors_db"] = states[code].nf_db
    values["s21_error_steps_max_db"] = worst_error(gains, {code: states[code].s21_db for code in steering.CODES})
    values["nf_code3_error_db"] = abs(values["nf_code3_db"] - values["nf_code3_transistors_db"])
    return values


def figures(model, results, rms, rms_steered, states, next_nf_db, next_gain_db):
    frequency = np.array([F0])
    network = model.two_port(frequency)
    stage = model.input_stage(frequency)
    k, delta = stability(network)

    # transistors at the same frequency
    row = int(np.argmin(np.abs(results.frequency - F0)))
    if abs(results.frequency[row] - F0) > 1e3:
        raise ModelError(f"no transistor S-parameters at {F0:g} Hz")
    s21_transistors = 20.0 * np.log10(abs(results.amplifier[row, 1, 0]))

    # two stages by Friis
    factor = network.nf(50.0)
    gain = available_gain(network)
    system = friis(factor, gain, 10.0 ** (next_nf_db / 10.0))
    s = network.s[0]
    s21 = 20.0 * np.log10(abs(s[1, 0]))
    return {
        "s21_error_db": abs(s21 - s21_transistors),
        "s21_db": s21,
        "s21_transistors_db": s21_transistors,
        "s11_db": 20.0 * np.log10(abs(s[0, 0])),
        "s22_db": 20.0 * np.log10(abs(s[1, 1])),
        "nf_db": db(factor[0]),
        "nf_system_db": db(system[0]),
        "gain_system_db": db(gain[0]) + next_gain_db,
        "nfmin_db": stage.nfmin_db[0],
        "ropt_ohm": stage.z_opt[0].real,
        "xopt_ohm": stage.z_opt[0].imag,
        "rn_ohm": stage.rn[0],
        "k": k[0],
        "delta": delta[0],
        "iip3_dbm": model.iip3_dbm(frequency)[0],
        "esd_capacitance_ff": model.protection.capacitance * 1e15,
        "esd_resistance_ohm": model.protection.resistance,
        "q1_ft_ghz": model.core.q1.f_t / 1e9,
        "q1_beta": model.core.q1.beta,
        "q1_ic_ma": model.core.q1.ic * 1e3,
        "fit_error_pct": 100.0 * rms,
        "fit_error_code1_pct": 100.0 * rms_steered,
        "base_coupling": model.core.base_coupling,
        **code_figures(model, states, s21_transistors),
    }


def save(path, model, values):
    record = {"figures": values, "model": asdict(model)}
    Path(path).write_text(json.dumps(record, indent=1, default=float) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna_model.bench", description=__doc__)
    parser.add_argument("--next-nf-db", type=float, default=10.0, help="noise figure of the next stage")
    parser.add_argument("--next-gain-db", type=float, default=10.0, help="gain of the next stage")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        print(f"model: block simulations in {folder}", file=sys.stderr)
        header = environment("SIGNOFF_HEADER")
        netlist_path = environment("SIGNOFF_NETLIST")
        model, results, rms, rms_steered = build_model(
            folder, header, netlist_path, Path.cwd(), float(environment("SIGNOFF_TEMP"))
        )
        print("model: whole amplifier at every gain code", file=sys.stderr)
        states = codes.run(folder, header, netlist_path, Path.cwd())
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            values = figures(model, results, rms, rms_steered, states, arguments.next_nf_db, arguments.next_gain_db)
        bad = [name for name, number in values.items() if not np.isfinite(number)]
        if bad:
            raise ModelError(f"not finite: {', '.join(bad)}")
        save(folder / MODEL_FILE, model, values)
    except (ModelError, FloatingPointError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, number in values.items():
        print(f"{name} = {float(number):.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
