"""LNA behavioural model"""

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0
CELSIUS = 273.15


class ModelError(ValueError):
    """Block data that the model cannot be built from."""


def kelvin(celsius):
    return float(celsius) + CELSIUS


def thermal_voltage(celsius):
    return BOLTZMANN * kelvin(celsius) / CHARGE
