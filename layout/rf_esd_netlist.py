"""Extracted netlist of the RF pad protection"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELL = "rf_esd"
PORTS = ("PAD", "VCC", "GND")

# The kit's LVS deck extracts each ESD diode as a three-terminal device and
# writes its nets in the order C B E. The kit's subcircuits take VDD PAD VSS.
DECK_TERMINALS = ("C", "B", "E")
KIT_PINS = {
    "diodevdd_2kv": {"VDD": "B", "PAD": "E", "VSS": "C"},
    "diodevss_2kv": {"VDD": "C", "PAD": "E", "VSS": "B"},
}

NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def progress(text):
    print(f"rf_esd_netlist: {text}", file=sys.stderr, flush=True)


def read_lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no {what} at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NetlistError(f"{what} {path} is empty")

    # join continuation lines, drop comments and blanks
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{what} {path} starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def net_name(word):
    return word.replace("\\", "")


def farads(word):
    match = NUMBER.match(word)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"cannot read the value {word!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_deck_netlist(path):
    """Subcircuits of the kit deck's netlist: name -> (ports, devices, instances)."""
    circuits, current = {}, None
    for line in read_lines(path, "LVS netlist"):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"misplaced line in {path}: {line}")
            current = {"ports": [net_name(word) for word in words[2:]], "devices": [], "instances": []}
            circuits[words[1]] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends without .subckt in {path}")
            current = None
        elif keyword in (".global", ".end"):
            continue
        elif current is None:
            raise NetlistError(f"line outside a subcircuit in {path}: {line}")
        elif keyword.startswith("d"):
            current["devices"].append(parse_device(line, path))
        elif keyword.startswith("x"):
            if len(words) < 3 or "=" in words[-1]:
                raise NetlistError(f"cannot read the instance {line!r} in {path}")
            current["instances"].append((words[-1], [net_name(word) for word in words[1:-1]]))
        else:
            raise NetlistError(f"unexpected device {line!r} in {path}")
    if current is not None:
        raise NetlistError(f"{path} ends inside a subcircuit")
    return circuits


def parse_device(line, path):
    words = line.split()
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    model = plain[-1]
    if len(plain) != 5 or model not in KIT_PINS:
        raise NetlistError(f"unexpected or garbled device in {path}: {line}")
    if set(parameters) - {"m"}:
        raise NetlistError(f"unexpected parameters in {path}: {line}")
    multiplier = parameters.get("m", "1")
    if not re.fullmatch(r"\d+", multiplier) or int(multiplier) < 1:
        raise NetlistError(f"cannot read the multiplier in {path}: {line}")
    nets = dict(zip(DECK_TERMINALS, map(net_name, plain[1:4])))
    return {"model": model, "nets": nets, "m": int(multiplier)}


def flatten(circuits, top):
    """Every device of the top cell, its terminals on the top cell's nets."""
    if top not in circuits:
        raise NetlistError(f"the LVS netlist has no subcircuit {top}")

    # walk the instances, mapping each level's ports onto its parent's nets
    def walk(name, mapping, depth):
        if depth > 20:
            raise NetlistError(f"instances nested too deep under {top}")
        circuit = circuits[name]
        inner = lambda net: mapping.get(net, f"{name}/{net}" if depth else net)
        found = [dict(device, nets={term: inner(net) for term, net in device["nets"].items()}) for device in circuit["devices"]]
        for child, nets in circuit["instances"]:
            if child not in circuits:
                raise NetlistError(f"instance of unknown cell {child} in {name}")
            ports = circuits[child]["ports"]
            if len(ports) != len(nets):
                raise NetlistError(f"instance of {child} in {name} has {len(nets)} nets for {len(ports)} ports")
            found += walk(child, {port: inner(net) for port, net in zip(ports, nets)}, depth + 1)
        return found

    ports = circuits[top]["ports"]
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"the LVS netlist's {top} has the ports {' '.join(ports) or 'none'}, not {' '.join(PORTS)}")
    devices = walk(top, {port: port for port in ports}, 0)
    if not devices:
        raise NetlistError(f"the LVS netlist holds no device in {top}")
    for device in devices:
        stray = [net for net in device["nets"].values() if net not in PORTS]
        if stray:
            raise NetlistError(f"a {device['model']} has a terminal on the unlabelled net {stray[0]}")
    return devices


def parse_magic_netlist(path):
    """Magic's wiring capacitors as (net, net, farads)."""
    capacitors = []
    for line in read_lines(path, "Magic netlist"):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends", ".end"):
            continue
        if not keyword.startswith("c") or len(words) != 4:
            raise NetlistError(f"Magic's netlist {path} holds more than capacitors: {line}")
        first, second, value = net_name(words[1]), net_name(words[2]), farads(words[3])
        for net in (first, second):
            if net not in PORTS:
                raise NetlistError(f"Magic's netlist {path} has the unlabelled net {net}")
        if value < 0:
            raise NetlistError(f"negative capacitor in {path}: {line}")
        if first != second:
            capacitors.append((first, second, value))
    if not capacitors:
        raise NetlistError(f"Magic's netlist {path} holds no capacitor")
    return capacitors


def write_netlist(path, devices, capacitors, source):
    lines = [f"* {CELL} from {source}, written by layout/rf_esd_netlist.py",
             "* diodes and connections from the kit's KLayout LVS deck, wiring capacitance from Magic",
             f".subckt {CELL} {' '.join(PORTS)}"]
    for number, device in enumerate(sorted(devices, key=lambda one: (one["model"], sorted(one["nets"].items()))), 1):
        pins = [device["nets"][KIT_PINS[device["model"]][pin]] for pin in ("VDD", "PAD", "VSS")]
        lines.append(f"XD{number} {' '.join(pins)} {device['model']} m={device['m']}")
    for number, (first, second, value) in enumerate(capacitors):
        lines.append(f"Cw{number} {first} {second} {value * 1e15:.6g}f")
    lines += [f".ends {CELL}", ""]
    Path(path).write_text("\n".join(lines))


def run(command, log, what, folder=None):
    progress(f"run {what}")
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=folder).returncode
    if status != 0:
        raise NetlistError(f"{what} exited with {status}, see {log}")


MAGIC_SCRIPT = """gds readonly true
gds rescale false
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice format ngspice
ext2spice -o {cell}_flat.spice
quit -noprompt
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--work", required=True, help="folder for the LVS run and Magic's extraction")
    parser.add_argument("--out", required=True)
    parser.add_argument("--python", required=True, help="Python with the klayout module")
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--magicrc", required=True)
    args = parser.parse_args(argv)

    try:
        gds = Path(args.gds).resolve()
        if not gds.is_file():
            raise NetlistError(f"no layout {gds}")
        work = Path(args.work)
        shutil.rmtree(work, ignore_errors=True)
        (work / "magic").mkdir(parents=True)

        # devices and connections from the kit's LVS deck
        deck = Path(args.pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
        run([args.python, str(deck), f"--layout={gds}", f"--topcell={CELL}", f"--run_dir={(work / 'lvs').resolve()}",
             "--net_only", "--run_mode=deep"], work / "lvs.log", "the kit's LVS deck")
        devices = flatten(parse_deck_netlist(work / "lvs" / f"{CELL}_extracted.cir"), CELL)
        progress(f"{len(devices)} devices from the LVS deck")

        # wiring capacitance from Magic's extraction of the flattened cell
        (work / "magic" / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=gds, cell=CELL))
        run(["magic", "-dnull", "-noconsole", "-rcfile", args.magicrc, "extract.tcl"], work / "magic.log", "Magic", work / "magic")
        capacitors = parse_magic_netlist(work / "magic" / f"{CELL}_flat.spice")
        total = sum(value for *_, value in capacitors)
        progress(f"{len(capacitors)} wiring capacitors from Magic, {total * 1e15:.2f} fF in all")

        write_netlist(args.out, devices, capacitors, gds.name)
        progress(f"wrote {args.out}")
    except NetlistError as error:
        Path(args.out).unlink(missing_ok=True)
        progress(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
