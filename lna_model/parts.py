"""Passives of the model read from the cells' netlist"""

import re

from lna_model import ModelError, netlist
from lna_model.amplifier import Passive
from lna_model.blocks import Probe
from lna_model.core import CorePassives

CORE = "lna_core"
LOAD = "load"
GROUND_NETS = ("gnd", "0")


def ground(node):
    return "0" if node in GROUND_NETS else node


class Parts:
    """The kit devices that the model values by simulation, and the rest by their lines."""

    def __init__(self, path, top_path):
        subcircuits = netlist.read(path)
        top = netlist.read(top_path)
        if LOAD not in top:
            raise ModelError(f"{top_path} has no subcircuit {LOAD}")
        subcircuits[LOAD] = top[LOAD]
        parameters = netlist.parameters(top_path)
        core = netlist.flatten(subcircuits, CORE)
        self.probes = []

        # core passives on B1 and B2
        self.c_dc = self.take("c_dc", netlist.between(core, "cap_cmim", "in", "b1"), required=True)
        self.c_be = self.take("c_be", netlist.between(core, "cap_cmim", "b1", "e1"))
        self.r_feed = self.take("r_feed", netlist.between(core, "rppd", "b1", "iref"), required=True)
        # B2's bypass may sit on VCC, which the model holds at AC ground as it does GND
        b2_bypass = netlist.between(core, "cap_cmim", "b2", "gnd") + netlist.between(core, "cap_cmim", "b2", "vcc")
        self.c_b2 = self.take("c_b2", b2_bypass, required=True)
        if len(self.r_feed) != 1:
            raise ModelError(f"{CORE}: {len(self.r_feed)} resistors from B1 to IREF, expected one")

        # load coil and output match, element by element
        self.output_match = []
        for device in netlist.flatten(subcircuits, LOAD, leaves=("coil",)):
            a, b = ground(device.nodes[0]), ground(device.nodes[1])
            if device.model == "coil":
                inductance = netlist.value(device.parameters["l"], parameters)
                self.output_match.append((Passive("coil", a, b, inductance), None))
            elif device.model in ("cparasitic", "capacitor"):
                self.output_match.append((Passive("capacitor", a, b, netlist.value(device.parameters["c"])), None))
            elif device.model in ("rppd", "cap_cmim"):
                kind = "resistor" if device.model == "rppd" else "capacitor"
                probe = Probe("om_" + re.sub(r"\W", "_", device.name), device)
                self.probes.append(probe)
                self.output_match.append((Passive(kind, a, b, 0.0), probe.label))
            else:
                raise ModelError(f"{LOAD}: no model of {device.name} ({device.model})")

    def take(self, role, devices, required=False):
        if required and not devices:
            raise ModelError(f"{CORE}: no {role} device")
        labels = []
        for number, device in enumerate(devices):
            probe = Probe(f"{role}_{number}", device)
            self.probes.append(probe)
            labels.append(probe.label)
        return labels

    def core_passives(self, values):
        def capacitance(labels):
            return sum(values[label] for label in labels)

        return CorePassives(
            c_dc=capacitance(self.c_dc),
            c_be=capacitance(self.c_be),
            r_feed=values[self.r_feed[0]],
            c_b2=capacitance(self.c_b2),
        )

    def output_elements(self, values):
        elements = []
        for element, label in self.output_match:
            if label is not None:
                element = Passive(element.kind, element.a, element.b, values[label])
            elements.append(element)
        return elements
