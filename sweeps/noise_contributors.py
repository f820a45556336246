"""Noise contributors table"""

import argparse
import math
import re
import subprocess
import sys
import textwrap
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
CODES = (0, 3)
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
STEP_CODES = (0, 1, 2, 3)
LOGS = Path("build/sweeps/logs")
TABLE = ROOT / "sweeps" / f"noise_contributors_{CORNER}.txt"
CODES_TABLE = ROOT / "sweeps" / "noise_codes.txt"
PARALLEL = 2
KT0 = 1.380649e-23 * 290.0
SOURCE_OHM = 50.0
NF_TOLERANCE_DB = 0.005
PRINTED = re.compile(r"^[a-z0-9_]+=\S+(, [a-z0-9_]+=\S+)*$")

# group name, devices it holds and how they are found
GROUPS = {
    "Q1": "npn13g2 units of the core with collector CX, base B1 and emitter E1",
    "Q2": "npn13g2 units of the core with collector C2 and emitter CX (unit 0 and the QL units)",
    "QD": "npn13g2 units of the core with collector DUMP and emitter CX (the QD units)",
    "unit_bases": (
        "base switches of the common-base units (HV PMOS on a unit base) and each base's"
        " bypass (cap_cmim from a unit base)"
    ),
    "level_shifters": "LV and HV MOS of the seven level shifters (on U1 to U7, SLk, SDk and their own nets)",
    "DUMP_feed": "RD (rppd from DUMP to VCC) and CD (cap_cmim on DUMP)",
    "Lb_loss": "series resistance of the base coil (xdut.xlb)",
    "Le_loss": "series resistance of the emitter coil (xdut.xle)",
    "Ld_loss": "series resistance of DUMP's feed coil (xdut.xld)",
    "LL_loss": "series resistance of the load coil (xdut.xload.xll)",
    "RL": "load resistor of the output match (rppd from C2 to VCC)",
    "Rfeed": "rppd of the core from B1 to IREF",
    "bias_mirror": (
        "reference units (npn13g2 with collector IREF), Rmatch (rppd pieces from IREF"
        " to the reference base), CF, CF2 and CL (cap_cmim on IREF), and the IREF"
        " pull-down (HV NMOS on IREF)"
    ),
    "EN_inverter": "HV MOS devices with gate EN",
    "cascode_bias": (
        "divider (rppd from B2 to the header, from B2 to BOFF and from BOFF to BD), diode"
        " (npn13g2 on BD),"
        " header (HV PMOS with gate ENB) and B2 bypass (cap_cmim from B2 to VCC)"
    ),
    "CX_keeper": "keeper (HV PMOS on CX), RH (rppd from CX) and CHL, CHU (cap_cmim from its far end)",
    "Cdc": "cap_cmim from IN to B1",
    "Cbe": "cap_cmim from B1 to E1",
    "decoupling": "Rd and the Cdec pieces of the output match (rppd from VCC to DEC, cap_cmim on DEC)",
    "Cout": "output DC block (cap_cmim from C2 to RFOUT)",
    "RFIN_protection": "the two ESD diodes and wiring of rf_esd at RFIN (xdut.xesdin)",
    "RFOUT_protection": "the two ESD diodes and wiring of rf_esd at RFOUT (xdut.xesdout)",
    "bond_wire": "series resistance of the supply bond wire (Rbond)",
    "EN_driver": "driver resistance on EN (Ren)",
    "IREF_source": "output resistance of the reference source (Rref)",
    "VDD_driver": "series resistance of the logic supply (Rdd)",
    "code_drivers": "1 kohm drivers of the unit controls (Ru1 to Ru7)",
    "extraction_ties": "1e15 ohm ties that the extraction puts on floating nets (Rfloat*)",
}

# elements of the bench, by their flattened path
BENCH = {"rbond": "bond_wire", "ren": "EN_driver", "rref": "IREF_source", "rdd": "VDD_driver"}
BENCH.update({f"ru{unit}": "code_drivers" for unit in range(1, 8)})

# the input-stage copy of the deck drives rfoutn, never rfout
FIXTURE_PATHS = ("xcoren", "xlen", "xldn", "xloadn")
FIXTURE_NAMES = {"rbondn", "renn", "rrefn", "rddn", *(f"ru{unit}n" for unit in range(1, 8))}


class ContributorError(Exception):
    pass


def noise_out(code):
    return Path(f"build/sweeps/noise_{CORNER}_code{code}")


def noise_command(code):
    return [
        "signoff", "sim", "-j", "1", "signoff/lna.toml", "noise", "--corner", CORNER,
        "--samples", "0", "--at", f"code={code}", "--out", str(noise_out(code)),
    ]


def steps_out(corner):
    return Path(f"build/sweeps/noise_steps_{corner}")


def steps_command(corner):
    return [
        "signoff", "sim", "-j", "1", "signoff/lna.toml", "noise_steps", "--corner", corner,
        "--samples", "0", "--out", str(steps_out(corner)),
    ]


def run_command(job):
    name, command = job
    log = ROOT / LOGS / f"{name}.log"
    print("run " + " ".join(command), flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    print(f"signoff exit {status}, log in {log.relative_to(ROOT)}", flush=True)


def result_line(log, bench, corner):
    """Return the figures that signoff printed for the one run in a log."""
    if not log.is_file():
        raise ContributorError(f"no log {log}")
    pattern = re.compile(rf"^{bench} {corner}( code=\S+)?: (.*)$")
    found = [match.group(2) for match in map(pattern.match, log.read_text().splitlines()) if match]
    if len(found) != 1:
        raise ContributorError(f"{log} has {len(found)} results of {bench} at {corner}, expected 1")
    if not PRINTED.match(found[0]):
        raise ContributorError(f"the {bench} run at {corner} failed: {found[0]}")
    return dict(item.split("=") for item in found[0].split(", "))


def only_run(folder, bench, corner):
    runs = sorted((ROOT / folder / "spec" / bench).glob(f"{corner}*"))
    if len(runs) != 1:
        raise ContributorError(f"{len(runs)} runs of {bench} in {folder}, expected 1")
    return runs[0]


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


def read_cell(path, cell):
    """Return {element: (model, terminals)} of a cell extracted by Magic in a run's cells.spice."""
    if not path.is_file():
        raise ContributorError(f"no {path}")
    text = path.read_text()
    if f"* {cell}, extracted by Magic" not in text:
        raise ContributorError(f"{path}: {cell} is not the netlist extracted by Magic")
    match = re.search(rf"^\.subckt {cell} .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ContributorError(f"{path}: no subcircuit {cell}")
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


def read_core(path):
    return read_cell(path, "lna_core")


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


def is_unit_base(net):
    return re.fullmatch(r"xst_b[ld]\d", net) is not None


def is_level_shifter(net):
    return re.fullmatch(r"s[ld]\d|u\d|xlu\d_\w+", net) is not None


def core_group(name, elements, chains):
    """Return the group of one element of the extracted core, by its model and nets."""
    if name.startswith("rfloat"):
        return "extraction_ties"
    if name not in elements:
        raise ContributorError(f"the noise run names {name}, which the extracted core lacks")
    model, nets = elements[name]
    if model == "npn13g2":
        collector, base, emitter = nets[:3]
        if (collector, base, emitter) == ("cx", "b1", "e1"):
            return "Q1"
        if (collector, emitter) == ("c2", "cx"):
            return "Q2"
        if (collector, emitter) == ("dump", "cx"):
            return "QD"
        if (collector, base, emitter) == ("bd", "bd", "gnd"):
            return "cascode_bias"
        if collector == "iref" and emitter == "gnd":
            return "bias_mirror"
    elif model == "rppd":
        ends = chains[name]
        if ends == {"b1", "iref"}:
            return "Rfeed"
        if ends == {"dump", "vcc"}:
            return "DUMP_feed"
        if "iref" in ends and len(ends) == 2:
            return "bias_mirror"
        if ends & {"b2", "boff"} and len(ends) == 2:
            return "cascode_bias"
        if "cx" in ends and len(ends) == 2:
            return "CX_keeper"
    elif model == "cap_cmim":
        plates = set(nets[:2])
        capacitors = {
            frozenset({"in", "b1"}): "Cdc",
            frozenset({"b1", "e1"}): "Cbe",
            frozenset({"b2", "vcc"}): "cascode_bias",
        }
        if frozenset(plates) in capacitors:
            return capacitors[frozenset(plates)]
        if "iref" in plates:
            return "bias_mirror"
        if "dump" in plates:
            return "DUMP_feed"
        if any(is_unit_base(net) for net in plates):
            return "unit_bases"

        # CHL and CHU sit on the far end of RH
        if any(len(ends) == 2 and "cx" in ends and ends & plates for ends in chains.values()):
            return "CX_keeper"
    elif model in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"):
        drain, gate, source = nets[:3]
        if gate == "en":
            return "EN_inverter"
        if "cx" in (drain, gate, source):
            return "CX_keeper"
        if gate == "enb" and "iref" in (drain, source):
            return "bias_mirror"
        if gate == "enb":
            return "cascode_bias"
        if is_unit_base(drain) or is_unit_base(source):
            return "unit_bases"
        if any(is_level_shifter(net) for net in (drain, gate, source)):
            return "level_shifters"
    raise ContributorError(f"no group for core element {name} ({model} on {' '.join(nets)})")


def match_group(name, elements):
    """Return the group of one element of the extracted output match, by its model and nets."""
    if name.startswith("rfloat"):
        return "extraction_ties"
    if name not in elements:
        raise ContributorError(f"the noise run names {name}, which the extracted output match lacks")
    model, nets = elements[name]
    plates = frozenset(nets[:2])
    if model == "rppd" and plates == {"c2", "vcc"}:
        return "RL"
    if model == "rppd" and plates == {"vcc", "dec"}:
        return "decoupling"
    if model == "cap_cmim" and "dec" in plates:
        return "decoupling"
    if model == "cap_cmim" and plates == {"c2", "rfout"}:
        return "Cout"
    raise ContributorError(f"no group for output match element {name} ({model} on {' '.join(nets)})")


def group_of(device, elements, chains, match_elements):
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
    if path == ["xdut", "xld"]:
        return "Ld_loss"
    if path == ["xdut", "xload", "xll"]:
        return "LL_loss"
    if path[:3] == ["xdut", "xload", "xom"]:
        return match_group(path[3] if len(path) > 3 else local, match_elements)
    if path[:2] == ["xdut", "xesdin"]:
        return "RFIN_protection"
    if path[:2] == ["xdut", "xesdout"]:
        return "RFOUT_protection"
    raise ContributorError(f"no group for device {device}")


def contributions(vectors, elements, match_elements):
    """Return the output noise power of each group, the negative ones and the total."""
    totals = device_totals(vectors)
    total = vectors["onoise_spectrum"] ** 2
    chains = resistor_chains(elements)
    powers = defaultdict(float)
    unknown = []
    for device, value in totals.items():
        group = group_of(device, elements, chains, match_elements)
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
    """Return the npn13g2 instances of Q1, of the units to C2 and of the units to DUMP."""
    counts = defaultdict(int)
    for model, nets in elements.values():
        if model == "npn13g2":
            collector, base, emitter = nets[:3]
            if (collector, base, emitter) == ("cx", "b1", "e1"):
                counts["Q1"] += 1
            elif emitter == "cx" and collector in ("c2", "dump"):
                counts[collector] += 1
    return counts["Q1"], counts["c2"], counts["dump"]


def bench_nf(path):
    """Return nf_db as the deck printed it in run.log."""
    if not path.is_file():
        raise ContributorError(f"no {path}")
    found = re.findall(r"^nf_db = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise ContributorError(f"{path}: {len(found)} lines of nf_db, expected 1")
    return float(found[0])


def code_figures(code):
    """Return the contributions of one code's noise run, checked against its own NF."""
    result_line(ROOT / LOGS / f"noise_{CORNER}_code{code}.log", "noise", CORNER)
    folder = only_run(noise_out(code), "noise", CORNER)
    vectors = read_vectors(folder / "noise_contributions.txt")
    elements = read_core(folder / "cells.spice")
    match_elements = read_cell(folder / "cells.spice", "output_match")
    units = unit_counts(elements)
    if not units[0] or not units[2] or 7 * units[1] != 8 * units[2]:
        raise ContributorError(
            f"the extracted core has {units[0]} Q1, {units[1]} Q2 and {units[2]} QD instances,"
            " not eight equal units to C2 and seven to DUMP"
        )
    powers, negative, total = contributions(vectors, elements, match_elements)
    nf_printed = bench_nf(folder / "run.log")
    gain_squared = total / vectors["inoise_spectrum"] ** 2
    source = 4.0 * KT0 * SOURCE_OHM * gain_squared
    nf = 10.0 * math.log10(1.0 + sum(powers.values()) / source)
    if abs(nf - nf_printed) > NF_TOLERANCE_DB:
        raise ContributorError(
            f"code {code}: the contributions give NF {nf:.4f} dB, the run printed {nf_printed:.4f} dB"
        )
    return {
        "powers": powers, "negative": negative, "total": total, "units": units, "nf": nf,
        "nf_printed": nf_printed, "gain_db": 10.0 * math.log10(4.0 * gain_squared),
    }


def write_table(results):
    first = results[CODES[0]]
    lines = [
        "# Written by sweeps/noise_contributors.py from",
        *["#   " + " ".join(noise_command(code)) for code in CODES],
        f"# Corner {CORNER}: tt, 2.0 V, 27 C. Figures come from the transistors, with lna_core",
        "# and output_match extracted by Magic.",
        "# The contributions are those of the whole amplifier's first noise run in",
        "# benches/noise.sp (v(rfout) against Vs at 1.6 GHz), whose 50 ohm source and load",
        f"# are noiseless, at gain codes {' and '.join(map(str, CODES))}. share_codeN_pct is each group's",
        "# part of the amplifier's own output noise power at code N, and onoise_codeN_v2_hz",
        "# that power density at RFOUT. The transducer gain below is |2 v(rfout) / v(vs)|",
        "# squared, between the two 50 ohm ports.",
        "# ngspice names each device's vector onoise_<letter>.<instance path>.<device>, and",
        "# its parts carry a further suffix. The extraction renumbers the core's devices,",
        "# and the output match's devices, so they are grouped by model and nets in the run's",
        "# cells.spice:",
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
        f"# Q1 has {first['units'][0]} npn13g2 instances, the units to C2 {first['units'][1]} and the",
        f"# units to DUMP {first['units'][2]} in the extracted core. The input-stage copy of the deck",
        "# (Xcoren, Xlen, Xldn, Xloadn and their bench elements) adds nothing to v(rfout).",
    ]
    for code in CODES:
        for group, devices in results[code]["negative"].items():
            lines.append(
                f"# At code {code}, {group} holds {', '.join(devices)}, whose density is negative"
                " and prints as nan. Its power is the total less every other device. The kit's"
                " thick-oxide MOS model gives a fully-on switch negative thermal noise."
            )
    lines.append(" ".join(["group"] + [f"share_code{code}_pct onoise_code{code}_v2_hz" for code in CODES]))
    groups = sorted({group for code in CODES for group in results[code]["powers"]},
                    key=lambda group: -results[CODES[-1]]["powers"].get(group, 0.0))
    for group in groups:
        cells = [group]
        for code in CODES:
            power = results[code]["powers"].get(group, 0.0)
            cells += [f"{power / results[code]['total'] * 100.0:.3f}", f"{power:.4e}"]
        lines.append(" ".join(cells))
    for code in CODES:
        result = results[code]
        lines += [
            f"# onoise_code{code}_v2_hz_total = {result['total']:.4e}",
            f"# transducer_gain_code{code}_db = {result['gain_db']:.3f}",
            f"# nf_code{code}_db = {result['nf']:.3f}",
            f"# nf_code{code}_db_printed = {result['nf_printed']:.3f}",
        ]
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}")
    for code in CODES:
        result = results[code]
        print(f"  code {code}: NF {result['nf']:.3f} dB, the run printed {result['nf_printed']:.3f} dB")
        for group, power in sorted(result["powers"].items(), key=lambda item: -item[1])[:6]:
            print(f"    {group} {power / result['total'] * 100.0:.1f}%")


def step_figures(corner):
    """Return the noise figure of every code from one corner's noise_steps run."""
    printed = result_line(ROOT / LOGS / f"noise_steps_{corner}.log", "noise_steps", corner)
    only_run(steps_out(corner), "noise_steps", corner)
    figures = {}
    for code in STEP_CODES:
        name = f"nf_code{code}_db"
        if name not in printed:
            raise ContributorError(f"noise_steps at {corner} printed no {name}")
        figures[code] = float(printed[name])
        if not math.isfinite(figures[code]) or figures[code] <= 0.0:
            raise ContributorError(f"noise_steps at {corner}: {name} is {figures[code]}")
    return figures


def write_codes_table():
    """Write the noise figure of each code at every corner, and return whether all were read."""
    rows = []
    failed = []
    for corner in CORNERS:
        try:
            figures = step_figures(corner)
            rows.append(" ".join([corner] + [f"{figures[code]:.3f}" for code in STEP_CODES]))
        except ContributorError as error:
            rows.append(f"{corner} failed")
            failed.append(f"# {corner} failed: {error}")
    lines = [
        "# Written by sweeps/noise_contributors.py from",
        *["#   " + " ".join(steps_command(corner)) for corner in CORNERS],
        "# Noise figure at 1.6 GHz of each gain code, referred to 290 K, from benches/noise_steps.sp",
        "# with a noiseless 50 ohm source and load. Figures come from the transistors, with",
        "# lna_core and output_match extracted by Magic. Corners as",
        "# in signoff/lna.toml: tt (2.0 V, 27 C), slow_cold (ss, 1.9 V, -40 C), slow_hot (ss,",
        "# 1.9 V, 85 C) and fast_cold (ff, 2.1 V, -40 C).",
        *failed,
        "corner " + " ".join(f"nf_code{code}_db" for code in STEP_CODES),
        *rows,
    ]
    CODES_TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {CODES_TABLE.relative_to(ROOT)}: {len(failed)} failed corners")
    for row in rows:
        print(f"  {row}")
    return not failed


def main():
    parser = argparse.ArgumentParser(description="Run the noise benches and write their tables.")
    parser.add_argument("--table-only", action="store_true", help="read the runs in build/sweeps")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="runs at a time")
    arguments = parser.parse_args()
    if arguments.parallel < 1:
        parser.error("--parallel must be at least 1")

    # the contributors at two codes and the noise figure of every code at every corner
    jobs = [(f"noise_{CORNER}_code{code}", noise_command(code)) for code in CODES]
    jobs += [(f"noise_steps_{corner}", steps_command(corner)) for corner in CORNERS]
    if not arguments.table_only:
        (ROOT / LOGS).mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=arguments.parallel) as pool:
            list(pool.map(run_command, jobs))

    status = 0
    try:
        write_table({code: code_figures(code) for code in CODES})
    except ContributorError as error:
        TABLE.write_text(
            "# Written by sweeps/noise_contributors.py, whose runs failed\n"
            f"{CORNER} failed {error}\n"
        )
        print(f"noise_contributors: error: {error}", file=sys.stderr)
        status = 1
    if not write_codes_table():
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
