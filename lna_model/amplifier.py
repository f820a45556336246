"""The whole amplifier composed from its parts"""

from dataclasses import dataclass, replace

import numpy as np

from lna_model import BOLTZMANN, ModelError, kelvin, steering, thermal_voltage
from lna_model.core import Core, CorePassives
from lna_model.nodal import Z0, Circuit, noisy_two_port, solve
from lna_model.devices import Coil, HybridPi

# application circuit of the benches
PAD_CAPACITANCE = 150e-15
BOND_INDUCTANCE = 1e-9
BOND_RESISTANCE = 0.1


@dataclass
class Passive:
    """An element of the output match: kind is resistor, capacitor or coil."""

    kind: str
    a: str
    b: str
    value: float


@dataclass
class PadProtection:
    """A pad's protection diodes as the series resistance and capacitance that give their admittance at F0."""

    resistance: float
    capacitance: float

    @classmethod
    def from_admittance(cls, conductance, capacitance, frequency):
        if conductance <= 0.0 or capacitance <= 0.0:
            raise ModelError(
                f"pad protection of {conductance:g} S and {capacitance:g} F at {frequency:g} Hz is not a lossy capacitor"
            )
        impedance = 1.0 / (conductance + 2j * np.pi * frequency * capacitance)
        return cls(impedance.real, -1.0 / (2.0 * np.pi * frequency * impedance.imag))

    def stamp(self, circuit, node):
        """Stamp from node to ground, with the thermal noise of its loss."""
        admittance = 1.0 / (self.resistance + 1.0 / (1j * circuit.omega * self.capacitance))
        circuit.admittance(node, "0", admittance)
        circuit.noise(node, "0", 4.0 * BOLTZMANN * circuit.temperature * admittance.real)


@dataclass
class Amplifier:
    core: Core
    output_match: list
    lb: float
    le: float
    temperature_c: float
    q: float = 15.0
    q_frequency: float = 1.6e9
    pad: float = PAD_CAPACITANCE
    output_pad: float = PAD_CAPACITANCE
    code: int = 0
    protection: PadProtection = None

    @property
    def temperature(self):
        return kelvin(self.temperature_c)

    @property
    def share(self):
        return steering.share(self.code)

    def at_code(self, code):
        return replace(self, code=code)

    def coil(self, inductance):
        return Coil(inductance, self.q, self.q_frequency)

    # parts
    def stamp_protection(self, circuit, node):
        # the diodevdd half returns to VCC, which the model holds at AC ground
        if self.protection is not None:
            self.protection.stamp(circuit, node)

    def stamp_input(self, circuit):
        circuit.capacitor("rfin", "0", self.pad)
        self.stamp_protection(circuit, "rfin")
        self.coil(self.lb).stamp(circuit, "rfin", "in")

    def stamp_stage(self, circuit):
        self.core.stamp(circuit, share=self.share)
        self.coil(self.le).stamp(circuit, "e1", "0")

    def input_network(self, frequency):
        circuit = Circuit(frequency, self.temperature)
        self.stamp_input(circuit)
        return noisy_two_port(circuit, "rfin", "in", "pad and Lb")

    def stage(self, frequency):
        circuit = Circuit(frequency, self.temperature)
        self.stamp_stage(circuit)
        return noisy_two_port(circuit, "in", "c2", "core with Le")

    def stamp_output_match(self, circuit):
        for element in self.output_match:
            if element.kind == "resistor":
                circuit.resistor(element.a, element.b, element.value)
            elif element.kind == "capacitor":
                circuit.capacitor(element.a, element.b, element.value)
            elif element.kind == "coil":
                self.coil(element.value).stamp(circuit, element.a, element.b)
            else:
                raise ModelError(f"output match element of kind {element.kind}")

        # supply through the bond wire, and the output's bond pad
        circuit.series_rl("vcc", "0", BOND_INDUCTANCE, BOND_RESISTANCE)
        circuit.capacitor("rfout", "0", self.output_pad)
        self.stamp_protection(circuit, "rfout")

    def output(self, frequency):
        circuit = Circuit(frequency, self.temperature)
        self.stamp_output_match(circuit)
        return noisy_two_port(circuit, "c2", "rfout", "output match")

    # compositions
    def two_port(self, frequency):
        """The amplifier from RFIN to RFOUT."""
        return self.input_network(frequency) ** self.stage(frequency) ** self.output(frequency)

    def input_stage(self, frequency):
        """The core with Le and the output match, from IN, as the noise bench sees it."""
        return self.stage(frequency) ** self.output(frequency)

    def iip3_dbm(self, frequency):
        """Input IP3 per tone from the cubic term of Q1's exponential.

        Q1's collector current is expanded as gm v + g3 v^3 with g3 = gm / (6 VT^2)
        of its junction voltage v. The cubic current is injected across the
        junction, so the degeneration and the matching network act on it as on
        the signal. The second-order products that mix back through the bias
        feed are left out.
        """
        circuit = Circuit(frequency, self.temperature)
        circuit.resistor("rfin", "0", Z0, noisy=False)
        self.stamp_input(circuit)
        self.stamp_stage(circuit)
        self.stamp_output_match(circuit)
        circuit.resistor("rfout", "0", Z0, noisy=False)

        # signal from a 1 V source EMF behind 50 ohm
        signal = solve(circuit, {"rfin": 1.0 / Z0})
        junction_signal = signal["q1.bi"] - signal["q1.ei"]

        # unit current across the junction, collector to emitter
        injected = solve(circuit, {"cx": -1.0, "q1.ei": 1.0})

        vt = thermal_voltage(self.temperature_c)
        g3 = self.core.q1.gm / (6.0 * vt**2)
        emf_squared = np.abs(signal["rfout"]) / (
            0.75 * g3 * np.abs(injected["rfout"]) * np.abs(junction_signal) ** 3
        )
        return 10.0 * np.log10(emf_squared / (8.0 * Z0) / 1e-3)


def friis(first_factor, first_gain, next_factor):
    """Noise factor of two stages, gain as available power ratio."""
    return first_factor + (next_factor - 1.0) / first_gain


def available_gain(network):
    """Available gain from a 50 ohm source."""
    s = network.s
    return np.abs(s[:, 1, 0]) ** 2 / (1.0 - np.abs(s[:, 1, 1]) ** 2)


def db(ratio):
    return 10.0 * np.log10(ratio)


def stability(network):
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1.0 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (
        2.0 * np.abs(s[:, 0, 1] * s[:, 1, 0])
    )
    return k, np.abs(delta)


def from_dict(record):
    """Rebuild an amplifier from the record that the model bench saves."""
    core_record = dict(record["core"])
    q1 = HybridPi(**core_record.pop("q1"))
    q2 = HybridPi(**core_record.pop("q2"))
    passives = CorePassives(**core_record.pop("passives"))
    fields = dict(record)
    fields["core"] = Core(q1=q1, q2=q2, passives=passives, **core_record)
    fields["output_match"] = [Passive(**element) for element in record["output_match"]]

    # a record saved before RFOUT became a pad has no output pad, and one saved
    # before the pads were protected has no protection
    fields.setdefault("output_pad", 0.0)
    if fields.get("protection") is not None:
        fields["protection"] = PadProtection(**fields["protection"])
    return Amplifier(**fields)
