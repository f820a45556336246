"""Noise contributors table"""

import argparse
import math
import re
import subprocess
import sys
import textwrap
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
OUT = Path("build/sweeps/noise_tt")
COMMAND = [
    "signoff", "sim", "-j", "1", "signoff/lna.toml", "noise", "--corner", CORNER,
    "--samples", "0", "--out", str(OUT),
]
RUN = OUT / "spec" / "noise" / CORNER
TABLE = ROOT / "sweeps" / f"noise_contributors_{CORNER}.txt"
KT0 = 1.380649e-23 * 290.0
SOURCE_OHM = 50.0
NF_TOLERANCE_DB = 0.005
PRINTED = re.compile(r"^[a-z0-9_]+=\S+(, [a-z0-9_]+=\S+)*$")

# group name, devices it holds and how they are found
GROUPS = {
    "Q1": "npn13g2 units of the core with collector CX, base B1 and emitter E1",
    "Q2": "npn13g2 units of the core with collector C2, base B2 and emitter CX",
    "Lb_loss": "series resistance of the base coil (xdut.xlb)",
    "Le_loss": "series resistance of the emitter coil (xdut.xle)",
    "LL_loss": "series resistance of the output coil (xdut.xom.xll)",
    "RL": "load resistor from C2 to VCC (xdut.xom.xrl)",
    "Rfeed": "rppd of the core from B1 to IREF",
    "bias_mirror": (
        "reference units (npn13g2 with collector IREF), Rmatch (rppd pieces from IREF"
        " to the reference base), CF, CF2 and CL (cap_cmim on IREF), and the IREF"
        " pull-down (HV NMOS on IREF)"
    ),
    "EN_inverter": "HV MOS devices with gate EN",
    "cascode_bias": (
        "divider (rppd from B2 to the header and from B2 to BD), diode QD (npn13g2 on BD),"
        " header (HV PMOS with gate ENB) and B2 bypass (cap_cmim from B2 to GND)"
    ),
    "CX_keeper": "keeper (HV PMOS on CX), RH (rppd from CX) and CH (cap_cmim from its far end)",
    "Cdc": "cap_cmim from IN to B1",
    "Cbe": "cap_cmim from B1 to E1",
    "decoupling": "Rd and Cdec1 to Cdec4 of the output match (xdut.xom.xrd, xdut.xom.xcdec*)",
    "Cout": "output DC block (xdut.xom.xcout)",
    "bond_wire": "series resistance of the supply bond wire (Rbond)",
    "EN_driver": "driver resistance on EN (Ren)",
    "IREF_source": "output resistance of the reference source (Rref)",
    "extraction_ties": "1e15 ohm ties that the extraction puts on floating nets (Rfloat*)",
}

# elements of the bench and of the output match, by their flattened path
BENCH = {"rbond": "bond_wire", "ren": "EN_driver", "rref": "IREF_source"}
MATCH = {"xll": "LL_loss", "xrl": "RL", "xrd": "decoupling", "xcout": "Cout"}

# the input-stage copy of the deck drives rfoutn, never rfout
FIXTURE_PATHS = ("xcoren", "xlen", "xomn")
FIXTURE_NAMES = {"rbondn", "renn", "rrefn"}


class ContributorError(Exception):
    pass


def run_bench():
    logs = ROOT / "build" / "sweeps" / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    log = logs / f"noise_{CORNER}.log"
    print("run " + " ".join(COMMAND), flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(COMMAND, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    print(f"signoff exit {status}, log in {log.relative_to(ROOT)}", flush=True)
    return log


def check_run(log):
    """Fail unless signoff printed the noise figures of the run."""
    if not log.is_file():
        raise ContributorError(f"no log {log}")
    pattern = re.compile(rf"^noise {CORNER}: (.*)$")
    for line in log.read_text().splitlines():
        match = pattern.match(line)
        if match:
            if not PRINTED.match(match.group(1)):
                raise ContributorError(f"the noise run failed: {match.group(1)}")
            return
    raise ContributorError(f"{log} has no result of the noise run at {CORNER}")


def read_vectors(path):
    """Return {name: value} of a 'print all' listing, names with spaces included."""
    if not path.is_file():
        raise ContributorError(f"no {path}")
    vectors = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if " = " not in line:
            raise ContributorError(f"{path.name}: line {number} is not 'name = value': {line}")
        name, text = line.rsplit(" = ", 1)
        try:
            vectors[name.strip()] = float(text)
        except ValueError:
            raise ContributorError(f"{path.name}: line {number} has no number: {line}") from None
    for name in ("inoise_spectrum", "onoise_spectrum", "nf_db"):
        if name not in vectors:
            raise ContributorError(f"{path.name}: no {name}")
    return vectors


def device_totals(vectors):
    """Return the output noise of each device, in V/sqrt(Hz), without its parts.

    A device's parts are named as the device followed by '_'.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    ordered = sorted(names)
    parts = set()
    for index, name in enumerate(ordered):
        for other in ordered[index + 1 :]:
            if not other.startswith(name):
                break
            if other.startswith(name + "_"):
                parts.add(other)
    return {name[len("onoise_") :]: vectors[name] for name in names if name not in parts}


def read_core(path):
    """Return {element: (model, terminals)} of lna_core in a run's cells.spice."""
    if not path.is_file():
        raise ContributorError(f"no {path}")
    text = path.read_text()
    if "* lna_core, extracted by Magic" not in text:
        raise ContributorError(f"{path}: lna_core is not the netlist extracted by Magic")
    match = re.search(r"^\.subckt lna_core .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ContributorError(f"{path}: no subcircuit lna_core")
    elements = {}
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name.startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            elements[name] = (words[-1].lower(), [net.lower() for net in words[:-1]])
        else:
            elements[name] = (name[0], [net.lower() for net in fields[1:3]])
    return elements


def resistor_chains(elements):
    """Return {rppd element: set of the named nets at the ends of its chain}.

    A net that joins exactly two rppd pieces and no other device terminal is
    a joint inside one drawn resistor.
    """
    terminals = defaultdict(list)
    for name, (model, nets) in elements.items():
        if not name.startswith("x"):
            continue
        for index, net in enumerate(nets):
            terminals[net].append((name, model, index))
    pieces = [name for name, (model, _) in elements.items() if model == "rppd"]
    joints = {
        net
        for net, users in terminals.items()
        if len(users) == 2 and all(model == "rppd" and index < 2 for _, model, index in users)
    }

    # join the pieces across their joints
    parent = {piece: piece for piece in pieces}

    def root(piece):
        while parent[piece] != piece:
            piece = parent[piece]
        return piece

    for net in joints:
        first, second = (user[0] for user in terminals[net])
        parent[root(first)] = root(second)
    ends = defaultdict(set)
    for piece in pieces:
        ends[root(piece)] |= {net for net in elements[piece][1][:2] if net not in joints}
    return {piece: ends[root(piece)] for piece in pieces}


def core_group(name, elements, chains):
    """Return the group of one element of the extracted core, by its model and nets."""
    if name.startswith("rfloat"):
        return "extraction_ties"
    if name not in elements:
        raise ContributorError(f"the noise run names {name}, which the extracted core lacks")
    model, nets = elements[name]
    if model == "npn13g2":
        collector, base, emitter = nets[:3]
        bipolar = {
            ("cx", "b1", "e1"): "Q1",
            ("c2", "b2", "cx"): "Q2",
            ("bd", "bd", "gnd"): "cascode_bias",
        }
        if (collector, base, emitter) in bipolar:
            return bipolar[collector, base, emitter]
        if collector == "iref" and emitter == "gnd":
            return "bias_mirror"
    elif model == "rppd":
        ends = chains[name]
        if ends == {"b1", "iref"}:
            return "Rfeed"
        if "iref" in ends and len(ends) == 2:
            return "bias_mirror"
        if "b2" in ends and len(ends) == 2:
            return "cascode_bias"
        if "cx" in ends and len(ends) == 2:
            return "CX_keeper"
    elif model == "cap_cmim":
        plates = set(nets[:2])
        capacitors = {
            frozenset({"in", "b1"}): "Cdc",
            frozenset({"b1", "e1"}): "Cbe",
            frozenset({"iref", "gnd"}): "bias_mirror",
            frozenset({"b2", "gnd"}): "cascode_bias",
        }
        if frozenset(plates) in capacitors:
            return capacitors[frozenset(plates)]
        if "iref" in plates:
            return "bias_mirror"
        # CH sits between the far end of RH and GND
        if "gnd" in plates and any(ends == {"cx", *(plates - {"gnd"})} for ends in chains.values()):
            return "CX_keeper"
    elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        drain, gate, source = nets[:3]
        if gate == "en":
            return "EN_inverter"
        if "cx" in (drain, gate, source):
            return "CX_keeper"
        if gate == "enb" and "iref" in (drain, source):
            return "bias_mirror"
        if gate == "enb":
            return "cascode_bias"
    raise ContributorError(f"no group for core element {name} ({model} on {' '.join(nets)})")


def group_of(device, elements, chains):
    """Return the group of a flattened device name, or None for the input-stage copy."""
    if "." not in device:
        if device in FIXTURE_NAMES:
            return None
        if device in BENCH:
            return BENCH[device]
        raise ContributorError(f"no group for bench element {device}")

    # letter, instance path, local name
    path = device.split(".")[1:-1]
    local = device.split(".")[-1]
    if path and path[0] in FIXTURE_PATHS:
        return None
    if path[:2] == ["xdut", "xcore"]:
        return core_group(path[2] if len(path) > 2 else local, elements, chains)
    if path == ["xdut", "xlb"]:
        return "Lb_loss"
    if path == ["xdut", "xle"]:
        return "Le_loss"
    if path[:2] == ["xdut", "xom"] and len(path) == 3:
        part = path[2]
        if part.startswith("xcdec"):
            return "decoupling"
        if part in MATCH:
            return MATCH[part]
    raise ContributorError(f"no group for device {device}")


def contributions(vectors, elements):
    """Return the output noise power of each group, the negative ones and the total."""
    totals = device_totals(vectors)
    total = vectors["onoise_spectrum"] ** 2
    chains = resistor_chains(elements)
    powers = defaultdict(float)
    unknown = []
    for device, value in totals.items():
        group = group_of(device, elements, chains)
        if group is None:
            if value != 0.0:
                raise ContributorError(f"{device} of the input-stage copy adds {value:g} V/rtHz")
            continue
        if math.isnan(value):
            unknown.append((device, group))
            continue
        if value < 0.0 or math.isinf(value):
            raise ContributorError(f"{device} has an output noise of {value}")
        powers[group] += value**2

    # ngspice prints the root of a negative density as nan, so the total
    # less every other device gives it back, for one group at a time
    negative = {}
    if unknown:
        groups = {group for _, group in unknown}
        if len(groups) > 1:
            listed = ", ".join(device for device, _ in unknown)
            raise ContributorError(f"devices of several groups print nan: {listed}")
        group = groups.pop()
        rest = total - sum(powers.values())
        powers[group] += rest
        negative[group] = [device for device, _ in unknown]

    # the groups must add up to the printed total
    if not math.isclose(sum(powers.values()), total, rel_tol=1e-6):
        raise ContributorError(
            f"the devices add up to {sum(powers.values()):.6g} V2/Hz,"
            f" onoise_spectrum gives {total:.6g}"
        )
    missing = [group for group in ("Q1", "Q2", "Lb_loss", "Le_loss", "Rfeed") if group not in powers]
    if missing:
        raise ContributorError(f"no devices found for {', '.join(missing)}")
    return dict(powers), negative, total


def unit_counts(elements):
    counts = defaultdict(int)
    for model, nets in elements.values():
        if model == "npn13g2":
            counts[tuple(nets[:3])] += 1
    return counts[("cx", "b1", "e1")], counts[("c2", "b2", "cx")]


def bench_nf(path):
    """Return nf_db as the deck printed it in run.log."""
    if not path.is_file():
        raise ContributorError(f"no {path}")
    found = re.findall(r"^nf_db = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise ContributorError(f"{path}: {len(found)} lines of nf_db, expected 1")
    return float(found[0])


def write_table(powers, negative, total, vectors, nf_printed, units):
    gain_squared = total / vectors["inoise_spectrum"] ** 2
    source = 4.0 * KT0 * SOURCE_OHM * gain_squared
    nf = 10.0 * math.log10(1.0 + sum(powers.values()) / source)
    if abs(nf - nf_printed) > NF_TOLERANCE_DB:
        raise ContributorError(f"the contributions give NF {nf:.4f} dB, the run printed {nf_printed:.4f} dB")

    lines = [
        "# Written by sweeps/noise_contributors.py from",
        "#   " + " ".join(COMMAND),
        f"# Corner {CORNER}: tt, 2.0 V, 27 C. Figures come from the transistors, with lna_core",
        "# extracted by Magic and output_match simulated from its schematic.",
        "# The contributions are those of the whole amplifier's first noise run in",
        "# benches/noise.sp (v(rfout) against Vs at 1.6 GHz), whose 50 ohm source and load",
        "# are noiseless. share_pct is each group's part of the amplifier's own output",
        "# noise power, and onoise_v2_hz that power density at RFOUT. The transducer gain",
        "# below is |2 v(rfout) / v(vs)| squared, between the two 50 ohm ports.",
        "# ngspice names each device's vector onoise_<letter>.<instance path>.<device>, and",
        "# its parts carry a further suffix. The extraction renumbers the core's devices,",
        "# so they are grouped by model and nets in the run's cells.spice:",
        *[
            line
            for group, words in GROUPS.items()
            for line in textwrap.wrap(
                f"{group}: {words}",
                88,
                initial_indent="#   ",
                subsequent_indent="#     ",
                break_on_hyphens=False,
            )
        ],
        f"# Q1 has {units[0]} units and Q2 {units[1]} in the extracted core. The input-stage copy of",
        "# the deck (Xcoren, Xlen, Xomn and their bench elements) adds nothing to v(rfout).",
    ]
    for group, devices in negative.items():
        lines.append(
            f"# {group} holds {', '.join(devices)}, whose density is negative and prints as nan."
            " Its power is the total less every other device. The kit's thick-oxide MOS"
            " model gives a fully-on switch negative thermal noise."
        )
    lines.append("group share_pct onoise_v2_hz")
    for group, power in sorted(powers.items(), key=lambda item: -item[1]):
        note = "  negative" if power < 0.0 else ""
        lines.append(f"{group} {power / total * 100.0:.3f} {power:.4e}{note}")
    lines += [
        f"# onoise_v2_hz_total = {total:.4e}",
        f"# transducer_gain_db = {10.0 * math.log10(4.0 * gain_squared):.3f}",
        f"# nf_db = {nf:.3f}",
        f"# nf_db_printed = {nf_printed:.3f}",
    ]
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}: NF {nf:.3f} dB, the run printed {nf_printed:.3f} dB")
    for group, power in sorted(powers.items(), key=lambda item: -item[1])[:8]:
        print(f"  {group} {power / total * 100.0:.1f}%")


def main():
    parser = argparse.ArgumentParser(description="Run the noise bench and write its contributors.")
    parser.add_argument("--table-only", action="store_true", help="read the run in build/sweeps")
    arguments = parser.parse_args()

    log = ROOT / "build" / "sweeps" / "logs" / f"noise_{CORNER}.log"
    if not arguments.table_only:
        log = run_bench()
    try:
        check_run(log)
        folder = ROOT / RUN
        vectors = read_vectors(folder / "noise_contributions.txt")
        elements = read_core(folder / "cells.spice")
        units = unit_counts(elements)
        if units != (14, 7):
            raise ContributorError(f"the extracted core has {units[0]} Q1 and {units[1]} Q2 units")
        powers, negative, total = contributions(vectors, elements)
        write_table(powers, negative, total, vectors, bench_nf(folder / "run.log"), units)
    except ContributorError as error:
        print(f"noise_contributors: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
