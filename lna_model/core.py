"""The core's small-signal network and its fit to the block simulations"""

import math
from dataclasses import dataclass, replace

import numpy as np
import skrf
from scipy.optimize import least_squares

from lna_model import ModelError, kelvin, thermal_voltage
from lna_model.devices import HybridPi
from lna_model.nodal import GROUND, Z0, Circuit
from lna_model.steering import partition_noise

# DUMP's decoupling is about 1.7 ohm at 1.6 GHz against its feed of 47 ohm and Ld
DUMP = GROUND

FIT_START = 0.4e9
FIT_STOP = 4.2e9

# fitted elements and their first guesses
GUESS = {
    "q1_c_pi": 1.0e-12,
    "q1_c_mu": 0.1e-12,
    "q1_rb": 5.0,
    "q1_re": 1.0,
    "q2_c_pi": 0.5e-12,
    "q2_c_mu": 0.05e-12,
    "q2_rb": 10.0,
    "q2_re": 1.0,
    "c_cx": 0.1e-12,
    "c_c2": 0.1e-12,
    "c_c2_cx": 0.01e-12,
    "c_b1": 0.05e-12,
    "c_e1": 0.05e-12,
}


@dataclass
class CorePassives:
    """Kit passives of the core valued at the corner."""

    c_dc: float
    c_be: float
    r_feed: float
    c_b2: float


@dataclass
class OperatingPoint:
    ic1: float
    ic2: float
    beta: float
    temperature_c: float

    @classmethod
    def from_currents(cls, ie1, ic2, temperature_c):
        """Split the emitter current of Q1 and the collector current of Q2.

        Q1 and Q2 carry one current, so with one beta for both
        ie1 = ic2 (1 + 1/beta)^2.
        """
        if ie1 <= 0.0 or ic2 <= 0.0:
            raise ModelError(f"core is not biased (Ie1 {ie1:g} A, Ic2 {ic2:g} A)")
        ratio = math.sqrt(ie1 / ic2)
        if ratio <= 1.0:
            raise ModelError(f"Ie1 {ie1:g} A is not above Ic2 {ic2:g} A, so beta is undefined")
        beta = 1.0 / (ratio - 1.0)
        return cls(ic1=ic2 * (1.0 + 1.0 / beta), ic2=ic2, beta=beta, temperature_c=temperature_c)


@dataclass
class Core:
    """The cascode with its DC block, Cbe and the bias feed of B1."""

    q1: HybridPi
    q2: HybridPi
    passives: CorePassives
    c_cx: float
    c_c2: float
    c_c2_cx: float
    c_b1: float
    c_e1: float
    base_coupling: float = 0.0

    def stamp(self, circuit, input_node="in", c2="c2", e1="e1", share=1.0):
        """Stamp the core with a share s of the common-base stage's current reaching C2.

        The rest goes to DUMP, which is held at AC ground. The split adds a
        partition noise current between C2 and DUMP of 2 q Ic1 s (1 - s),
        which Le does not degenerate, and the units' base resistances add
        s (1 - s) times their own collector noise. C2's voltage reaches the bases of the
        units on C2 and not those on DUMP, so it steers a current
        s (1 - s) gm2 k v(C2) from C2 to DUMP, with k the base coupling.
        """
        circuit.capacitor(input_node, "b1", self.passives.c_dc)
        if self.passives.c_be > 0.0:
            circuit.capacitor("b1", e1, self.passives.c_be)
        circuit.resistor("b1", "0", self.passives.r_feed)
        circuit.capacitor("b1", "0", self.c_b1)
        circuit.capacitor(e1, "0", self.c_e1)
        self.q1.stamp(circuit, "q1", "b1", "cx", e1)
        circuit.capacitor("b2", "0", self.passives.c_b2)
        self.q2.stamp(circuit, "q2", "b2", c2, "cx", share=share, dump=DUMP)
        circuit.noise(c2, DUMP, partition_noise(self.q1.ic, share))
        if share < 1.0:
            circuit.noise(c2, DUMP, share * (1.0 - share) * self.units_base_noise(circuit.frequency, circuit.temperature))
        circuit.transconductance(c2, DUMP, c2, GROUND, steered_conductance(self.q2.gm, self.base_coupling, share))
        circuit.capacitor("cx", "0", self.c_cx)
        circuit.capacitor(c2, "0", self.c_c2)
        circuit.capacitor(c2, "cx", self.c_c2_cx)

    def units_base_noise(self, frequency, temperature):
        """Short-circuit collector noise of Q2's rb and re with its emitter held, in A^2/Hz.

        Each unit has its own base resistance, so this noise is independent
        between units, and once they are split its differential part reaches
        C2. The emitter is held by the other units, and the base shot noise
        (about 0.1% of the partition noise) is left out.
        """
        circuit = Circuit(frequency, temperature)
        circuit.capacitor("b2", "0", self.passives.c_b2)
        replace(self.q2, ic=0.0).stamp(circuit, "q2", "b2", "c", "0")
        _, correlation = circuit.ports("c")
        return correlation[:, 0, 0].real

    def three_port(self, frequency, temperature):
        circuit = Circuit(frequency, temperature)
        self.stamp(circuit)
        return circuit.ports("in", "c2", "e1")


def steered_conductance(gm, coupling, share):
    """Conductance from C2 to DUMP of the units' bases moving apart, s (1 - s) gm k."""
    return share * (1.0 - share) * gm * coupling


def build(values, operating, passives):
    vt = thermal_voltage(operating.temperature_c)
    devices = {}
    for name, current in (("q1", operating.ic1), ("q2", operating.ic2)):
        gm = current / vt
        devices[name] = HybridPi(
            gm=gm,
            r_pi=operating.beta / gm,
            c_pi=values[f"{name}_c_pi"],
            c_mu=values[f"{name}_c_mu"],
            rb=values[f"{name}_rb"],
            re=values[f"{name}_re"],
            ic=current,
        )
    return Core(
        devices["q1"], devices["q2"], passives,
        values["c_cx"], values["c_c2"], values["c_c2_cx"], values["c_b1"], values["c_e1"],
    )


def fit(frequency, s_core, operating, passives):
    """Fit the core's elements to its simulated three-port."""
    chosen = (frequency >= FIT_START * 0.999) & (frequency <= FIT_STOP * 1.001)
    if chosen.sum() < 8:
        raise ModelError("fewer than 8 frequencies of the core's three-port in the fitting band")
    frequency = frequency[chosen]
    target = skrf.Network(frequency=frequency, f_unit="Hz", s=s_core[chosen], z0=Z0).y

    # weigh each entry against the self-admittances of its two ports
    own = np.sqrt(np.mean(np.abs(np.diagonal(target, axis1=1, axis2=2)) ** 2, axis=0))
    scale = np.sqrt(np.outer(own, own))
    temperature = kelvin(operating.temperature_c)
    names = list(GUESS)

    def residual(logs):
        values = dict(zip(names, np.exp(logs)))
        y, _ = build(values, operating, passives).three_port(frequency, temperature)
        error = (y - target) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    start = np.log([GUESS[name] for name in names])
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not result.success:
        raise ModelError(f"fit of the core did not converge: {result.message}")
    values = dict(zip(names, np.exp(result.x)))
    rms = float(np.sqrt(np.mean(result.fun**2)))
    return build(values, operating, passives), rms


def fit_coupling(frequency, s_core, fitted, share, temperature_c):
    """Fit the base coupling k to the core's three-port at a share s below 1, all else held."""
    if not 0.0 < share < 1.0:
        raise ModelError(f"the base coupling cannot be fitted at a share of {share:g}")
    chosen = (frequency >= FIT_START * 0.999) & (frequency <= FIT_STOP * 1.001)
    if chosen.sum() < 8:
        raise ModelError("fewer than 8 frequencies of the steered core's three-port in the fitting band")
    frequency = frequency[chosen]
    target = skrf.Network(frequency=frequency, f_unit="Hz", s=s_core[chosen], z0=Z0).y
    own = np.sqrt(np.mean(np.abs(np.diagonal(target, axis1=1, axis2=2)) ** 2, axis=0))
    scale = np.sqrt(np.outer(own, own))
    temperature = kelvin(temperature_c)

    def three_port(coupling):
        circuit = Circuit(frequency, temperature)
        replace(fitted, base_coupling=coupling).stamp(circuit, share=share)
        y, _ = circuit.ports("in", "c2", "e1")
        return y

    def residual(parameters):
        error = (three_port(parameters[0]) - target) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    result = least_squares(residual, [0.0], method="lm", xtol=1e-12, ftol=1e-12, max_nfev=200)
    if not result.success:
        raise ModelError(f"fit of the base coupling did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun**2)))
    return replace(fitted, base_coupling=float(result.x[0])), rms
