"""Block simulations that the model is fitted from"""

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna_meas import MeasurementError, wrdata
from lna_model import ModelError, netlist, steering

DECK = "blocks.sp"
LOG = "blocks.log"
OPERATING_POINT = "blocks_op.txt"
PROBES = "blocks_probes.txt"
SPARAMETERS = "blocks_sp.dat"
F0 = 1.6e9

# sweep of the core's three-port, with F0 on the grid
SWEEP_START = 0.2e9
SWEEP_STOP = 4.2e9
SWEEP_POINTS = 41

# port numbers: the core at IN, C2 and E1, the whole amplifier at RFIN and RFOUT
CORE_PORTS = (1, 2, 3)
AMPLIFIER_PORTS = (4, 5)

# operating point of the core, by name
OPERATING = {
    "ie1": "i(Vemitter)",
    "ic2": "i(Vcollector)",
    "v_b1": "v(xcore.b1)",
    "v_cx": "v(xcore.cx)",
    "v_b2": "v(xcore.b2)",
    "v_c2": "v(c2)",
}
OPERATING_NAMES = tuple(OPERATING)

# one pad protection cell, its pad at the 0 V that the 50 ohm ports give RFIN
# and RFOUT and VCC at the corner's supply
ESD_LINES = """\
Vesd_supply vcc_esd 0 {vdd}
Vesd_pad pad_esd 0 dc 0 ac 1
Xesd pad_esd vcc_esd 0 rf_esd"""
ESD_NAMES = ("esd_conductance", "esd_capacitance")

# supply, enable, reference and logic supply as in the benches, for one circuit
SUPPLIES = """\
Vsup{suffix} vsup{suffix} 0 {{vdd}}
Lbond{suffix} vsup{suffix} vbond{suffix} 1n
Rbond{suffix} vbond{suffix} vcc{suffix} 0.1
Ven{suffix} en_drive{suffix} 0 {{vdd}}
Ren{suffix} en_drive{suffix} en{suffix} 1k
Iref{suffix} 0 iref{suffix} 100u
Rref{suffix} iref{suffix} 0 1meg
Cref{suffix} iref{suffix} 0 0.5p
Vdd{suffix} vdd_drive{suffix} 0 {{vdd_logic}}
Rdd{suffix} vdd_drive{suffix} vdd{suffix} 1"""

# the same with every unit control held low (code 0)
BIAS = SUPPLIES + """
Vcode{suffix} code_low{suffix} 0 0
Ru1{suffix} code_low{suffix} u1{suffix} 1k
Ru2{suffix} code_low{suffix} u2{suffix} 1k
Ru3{suffix} code_low{suffix} u3{suffix} 1k
Ru4{suffix} code_low{suffix} u4{suffix} 1k
Ru5{suffix} code_low{suffix} u5{suffix} 1k
Ru6{suffix} code_low{suffix} u6{suffix} 1k
Ru7{suffix} code_low{suffix} u7{suffix} 1k"""

TEMPLATE = """\
* LNA model block simulations
.include {header}
.include {netlist}
.include {root}/netlist/lna.spice

* core biased as in the amplifier, supply through the bond wire
{core_bias}
Xcore in e1 c2 dump en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna_core
Xld vcc dump coil l={{lna_ld}}

* DC feeds with current sensors, and DC blocks to the ports
Vemitter e1 e1_feed 0
Lemitter e1_feed 0 1m
Vcollector vcc c2_feed 0
Lcollector c2_feed c2 1m
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cblock2 p2 c2 1
V3 p3 0 dc 0 ac 0 portnum 3 z0 50
Cblock3 p3 e1 1

* whole amplifier as in the S-parameter bench
{amplifier_bias}
V4 rfin 0 dc 0 ac 0 portnum 4 z0 50
Xpad rfin 0 cparasitic c=150f
Xamplifier rfin rfout en_a iref_a vcc_a 0 vdd_a u1_a u2_a u3_a u4_a u5_a u6_a u7_a lna
Xpadout rfout 0 cparasitic c=150f
V5 rfout 0 dc 0 ac 0 portnum 5 z0 50

* kit passives of the model, one copy each
{probes}

* pad protection alone
{esd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
{operating_lines}
echo "probe value" > {probe_file}
{resistances}
sp lin {points} {start} {stop}
wrdata {sparameters} {columns}
ac lin 1 {f0} {f0}
{capacitances}
{esd_measures}
.endc
.end
"""


# core alone at a gain code, for the coupling of the steered units' bases
STEERED_DECK = "steered.sp"
STEERED_LOG = "steered.log"
STEERED_SPARAMETERS = "steered_sp.dat"
STEERED_TEMPLATE = """\
* LNA model core at gain code {code}
.include {header}
.include {netlist}
.include {root}/netlist/lna.spice

* core biased as in the amplifier, units {high} to DUMP
{supplies}
{controls}
Xcore in e1 c2 dump en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna_core
Xld vcc dump coil l={{lna_ld}}

* DC feeds and DC blocks to the ports
Lemitter e1 0 1m
Lcollector vcc c2 1m
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cblock2 p2 c2 1
V3 p3 0 dc 0 ac 0 portnum 3 z0 50
Cblock3 p3 e1 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin {points} {start} {stop}
wrdata {sparameters} {columns}
.endc
.end
"""


def controls(levels, suffix=""):
    """Unit controls U1 to U7, each from its own level through 1 kohm, {unit: level}."""
    lines = []
    for unit in steering.CONTROLS:
        lines += [
            f"Vu{unit}{suffix} u{unit}_drive{suffix} 0 {levels[unit]}",
            f"Ru{unit}{suffix} u{unit}_drive{suffix} u{unit}{suffix} 1k",
        ]
    return "\n".join(lines)


def code_levels(code):
    """Levels of a fixed code: VDD's on the units sent to DUMP, 0 V on the rest."""
    high = steering.HIGH_CONTROLS[code]
    return {unit: "{vdd_logic}" if unit in high else "0" for unit in steering.CONTROLS}


@dataclass
class Probe:
    """One kit device copied into the deck, valued at this corner."""

    label: str
    device: netlist.Instance

    @property
    def kind(self):
        if self.device.model == "rppd":
            return "resistance"
        if self.device.model == "cap_cmim":
            return "capacitance"
        raise ModelError(f"{self.device.name}: no probe for model {self.device.model}")

    def lines(self):
        parameters = " ".join(f"{key}={text}" for key, text in self.device.parameters.items())
        node = f"probe_{self.label}"
        if self.kind == "resistance":
            return f"Vprobe_{self.label} {node} 0 dc 0.1\nXprobe_{self.label} {node} 0 0 rppd {parameters}"
        return f"Vprobe_{self.label} {node} 0 dc 0 ac 1\nXprobe_{self.label} {node} 0 cap_cmim {parameters}"

    def measure(self, probe_file):
        if self.kind == "resistance":
            expression = f"-0.1/i(Vprobe_{self.label})"
        else:
            expression = f"imag(i(Vprobe_{self.label}))/(-2*pi*{F0:g})"
        return f"let value = {expression}\necho \"{self.label} $&value\" >> {probe_file}"


def esd_measures(probe_file):
    """Lines that write the pad admittance at F0 as a conductance and a capacitance."""
    return "\n".join(
        [
            "let esd_admittance = -i(Vesd_pad)",
            "let esd_conductance = real(esd_admittance)",
            f"let esd_capacitance = imag(esd_admittance)/(2*pi*{F0:g})",
            f"echo \"esd_conductance $&esd_conductance\" >> {probe_file}",
            f"echo \"esd_capacitance $&esd_capacitance\" >> {probe_file}",
        ]
    )


@dataclass
class Results:
    frequency: np.ndarray
    core: np.ndarray
    amplifier: np.ndarray
    operating: dict
    values: dict


def write_deck(folder, header, netlist_path, root, probes):
    columns = " ".join(f"S_{i}_{j}" for i in range(1, 6) for j in range(1, 6))
    operating_lines = []
    for number, (name, expression) in enumerate(OPERATING.items()):
        redirect = ">" if number == 0 else ">>"
        operating_lines += [f"let {name} = {expression}", f"echo \"{name} $&{name}\" {redirect} {OPERATING_POINT}"]
    text = TEMPLATE.format(
        header=header,
        netlist=netlist_path,
        root=root,
        core_bias=BIAS.format(suffix=""),
        amplifier_bias=BIAS.format(suffix="_a"),
        probes="\n".join(probe.lines() for probe in probes),
        operating_lines="\n".join(operating_lines),
        probe_file=PROBES,
        resistances="\n".join(probe.measure(PROBES) for probe in probes if probe.kind == "resistance"),
        capacitances="\n".join(probe.measure(PROBES) for probe in probes if probe.kind == "capacitance"),
        esd=ESD_LINES,
        esd_measures=esd_measures(PROBES),
        points=SWEEP_POINTS,
        start=f"{SWEEP_START:g}",
        stop=f"{SWEEP_STOP:g}",
        sparameters=SPARAMETERS,
        columns=columns,
        f0=f"{F0:g}",
    )
    path = Path(folder) / DECK
    path.write_text(text)
    return path


def simulate(folder, deck=DECK, log=LOG, outputs=(OPERATING_POINT, PROBES, SPARAMETERS)):
    """Run a deck in folder, after removing its old outputs, and fail on any ngspice error."""
    folder = Path(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    with open(folder / log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = (folder / log).read_text()
    if status != 0:
        raise ModelError(f"ngspice exited {status} on {deck}, see {folder / log}")
    # a singular matrix that gmin stepping recovers is only a warning, but an
    # operating point that falls back to a transient one is no DC solution
    for marker in ("error", "simulation interrupted", "timestep too small", "transient op started"):
        if marker in text.lower():
            raise ModelError(f"ngspice reported '{marker}' on {deck}, see {folder / log}")
    return text


def read_pairs(path, names):
    """Read 'name value' lines and check that every one of names is there."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name}: no such file in {path.parent}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if fields == ["probe", "value"]:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path.name}: line {number} is not 'name value'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path.name}: line {number} has no number") from None
        if not np.isfinite(values[fields[0]]):
            raise ModelError(f"{path.name}: {fields[0]} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path.name}: no value of {', '.join(missing)}")
    return values


def read_results(folder, probes):
    folder = Path(folder)
    operating = read_pairs(folder / OPERATING_POINT, OPERATING_NAMES)
    values = read_pairs(folder / PROBES, [probe.label for probe in probes] + list(ESD_NAMES))
    for label, number in values.items():
        if number <= 0.0:
            raise ModelError(f"{PROBES}: {label} is {number:g}, not positive")

    frequency, s = read_sparameters(folder / SPARAMETERS, 5)
    core = s[:, [p - 1 for p in CORE_PORTS]][:, :, [p - 1 for p in CORE_PORTS]]
    amplifier = s[:, [p - 1 for p in AMPLIFIER_PORTS]][:, :, [p - 1 for p in AMPLIFIER_PORTS]]
    return Results(frequency, core, amplifier, operating, values)


def read_sparameters(path, ports):
    """Return the sweep's frequencies and its S-matrices, one a frequency."""
    try:
        table = wrdata.read(path)
        table.expect_scale("frequency")
        s = np.stack(
            [np.stack([table.complex(f"S_{i}_{j}") for j in range(1, ports + 1)], axis=-1) for i in range(1, ports + 1)],
            axis=-2,
        )
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    frequency = table.scale
    if len(frequency) != SWEEP_POINTS:
        raise ModelError(f"{Path(path).name}: {len(frequency)} frequencies, expected {SWEEP_POINTS}")
    return frequency, s


def run(folder, header, netlist_path, root, probes):
    write_deck(folder, header, netlist_path, root, probes)
    simulate(folder)
    return read_results(folder, probes)


def run_steered(folder, header, netlist_path, root, code):
    """Simulate the core's three-port (IN, C2, E1) at a gain code."""
    text = STEERED_TEMPLATE.format(
        code=code,
        header=header,
        netlist=netlist_path,
        root=root,
        high=", ".join(map(str, steering.HIGH_CONTROLS[code])) or "none",
        supplies=SUPPLIES.format(suffix=""),
        controls=controls(code_levels(code)),
        points=SWEEP_POINTS,
        start=f"{SWEEP_START:g}",
        stop=f"{SWEEP_STOP:g}",
        sparameters=STEERED_SPARAMETERS,
        columns=" ".join(f"S_{i}_{j}" for i in range(1, 4) for j in range(1, 4)),
    )
    (Path(folder) / STEERED_DECK).write_text(text)
    simulate(folder, STEERED_DECK, STEERED_LOG, (STEERED_SPARAMETERS,))
    return read_sparameters(Path(folder) / STEERED_SPARAMETERS, 3)
