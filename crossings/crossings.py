"""Crossings table"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# the netlist labels that signoff writes in values.csv: "configured" where every
# cell of a run comes from its layout, "schematic" where one of them does not
NETLISTS = {"schematic", "configured"}
CELL_SPLIT = re.compile(r"(?<!\\)\|")


class CrossingError(Exception):
    pass


def read_config(path):
    """Return the corners and the rows of a configuration, in its order."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise CrossingError(f"{path}: no [[corner]] or no [[spec]] entries")
    for corner in corners:
        if "vdd_logic" not in corner.get("params", {}):
            raise CrossingError(f"{path}: corner {corner['name']} has no vdd_logic")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise CrossingError(f"{path}: row {row['name']} has no limit")
        row["bench"] = row["figure"].split(".", 1)[0]
        row["label"] = row.get("about", row["name"])
    return corners, rows


def split_line(line):
    return [cell.strip().replace("\\|", "|") for cell in CELL_SPLIT.split(line.strip())[1:-1]]


def read_table(path):
    """Return the Worst, Where and Status of each row in a table.md, keyed by its label."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossingError(f"{path}: no table")
    header = split_line(lines[0])
    for column in ("Row", "Worst", "Where", "Status"):
        if column not in header:
            raise CrossingError(f"{path}: no column {column}")
    table = {}
    for line in lines[2:]:
        cells = split_line(line)
        if len(cells) != len(header):
            raise CrossingError(f"{path}: a line of {len(cells)} cells: {line}")
        entry = dict(zip(header, cells))
        table[entry["Row"]] = entry
    return table


def read_netlists(path):
    """Return the netlist kinds named in a values.csv."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or "netlist" not in reader.fieldnames:
            raise CrossingError(f"{path}: no netlist column")
        return {entry["netlist"] for entry in reader}


def collect(root, corners, rows):
    """Read each bench's run at each corner into cells keyed by (row, corner)."""
    cells = {}
    netlists = set()
    problems = []
    benches = list(dict.fromkeys(row["bench"] for row in rows))
    for corner in corners:
        for bench in benches:
            folder = Path(root) / f"{bench}_{corner['name']}" / "spec"
            print(f"read {bench} at {corner['name']}")
            bench_rows = [row for row in rows if row["bench"] == bench]
            try:
                table = read_table(folder / "table.md")
                netlists |= read_netlists(folder / "values.csv")
            except (OSError, CrossingError) as error:
                problems.append(f"{bench} at {corner['name']}: {error}")
                for row in bench_rows:
                    cells[row["name"], corner["name"]] = "not run"
                continue

            # look up each row of the bench
            for row in bench_rows:
                entry = table.get(row["label"])
                if entry is None:
                    problems.append(f"{bench} at {corner['name']}: no row {row['name']}")
                    cells[row["name"], corner["name"]] = "not run"
                    continue
                status = entry["Status"]
                if not entry["Worst"]:
                    problems.append(f"{row['name']} at {corner['name']}: {status}")
                    cells[row["name"], corner["name"]] = status
                    continue
                verdict = status.split()[0]
                if verdict not in ("met", "missed"):
                    raise CrossingError(f"{folder}: status '{status}' of row {row['name']}")
                if verdict == "missed" and not row.get("stretch"):
                    problems.append(f"{row['name']} missed at {corner['name']}: {entry['Worst']}")
                cells[row["name"], corner["name"]] = f"{entry['Worst']} {verdict}"
    return cells, netlists, problems


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def row_text(row):
    text = row["name"]
    supply = row.get("at", {}).get("vdd")
    if supply is not None:
        text += f" (at {supply:g} V)"
    if row.get("stretch"):
        text += ", printed only"
    return text


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return out


def netlist_words(config_path, netlists):
    """Say what each cell was simulated from, after checking the runs' labels."""
    if not netlists:
        raise CrossingError("no run named its netlist")
    unknown = netlists - NETLISTS
    if unknown:
        raise CrossingError(f"unknown netlist kinds {sorted(unknown)}")
    cells = tomllib.loads(Path(config_path).read_text()).get("cell", [])
    if not cells:
        raise CrossingError(f"{config_path}: no [[cell]] entries")
    words = [
        f"{cell['name']} extracted from its layout" if cell.get("layout") else f"{cell['name']} from its schematic"
        for cell in cells
    ]
    return ", ".join(words[:-1]) + f" and {words[-1]}" if len(words) > 1 else words[0]


def write_rst(path, config_path, corners, rows, cells, netlists, problems):
    netlist = netlist_words(config_path, netlists)
    benches = list(dict.fromkeys(row["bench"] for row in rows))
    benches = ", ".join(benches[:-1]) + f" and {benches[-1]}" if len(benches) > 1 else benches[0]
    out = [
        f".. Generated by crossings/crossings.py (make crossings) from signoff sim runs of"
        f" {config_path} on {netlist}. Do not edit by hand.",
        "",
        "Crossings",
        "=========",
        "",
        "The crossings combine the ends of the specification's ranges that the signoff"
        " corners leave out. Each block's shortest bench runs once at each crossing,"
        f" outside CI, on {netlist}. The benches are {benches}. No other"
        " bench runs at the crossings, so rows of other benches are not judged here.",
        "",
        "Corners",
        "-------",
        "",
    ]

    # describe the corners
    header = ["crossing", "MOS", "HBT", "resistors", "capacitors", "supply (V)", "logic supply (V)", "temperature (C)"]
    lines = [
        [
            corner["name"],
            corner["process"],
            corner.get("hbt", "typical"),
            corner.get("res", "typical"),
            corner.get("cap", "typical"),
            f"{corner['vdd']:g}",
            f"{corner['params']['vdd_logic']:g}",
            f"{corner['temp']:g}",
        ]
        for corner in corners
    ]
    out += list_table(header, lines, [4, 1, 1, 1, 1, 1, 1, 1])

    # tabulate every row at every crossing
    out += [
        "",
        "Results",
        "-------",
        "",
        "Each cell gives the figure and whether the row was met. A row at 2.1 V runs at"
        " that supply whatever the crossing's own, and a row marked printed only gates"
        " nothing.",
        "",
    ]
    header = ["row", "limit", "unit"] + [corner["name"] for corner in corners]
    lines = [
        [row_text(row), limit_text(row), row.get("unit", "")]
        + [cells[row["name"], corner["name"]] for corner in corners]
        for row in rows
    ]
    out += list_table(header, lines, [3, 2, 1] + [2] * len(corners))

    # state what was not met
    out += ["", "Misses", "------", ""]
    if problems:
        out.append("These rows were not met or not measured:")
        out.append("")
        out.extend(f"- {problem}" for problem in problems)
    else:
        out.append("Every binding row was met at every crossing.")
    Path(path).write_text("\n".join(out) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings table from signoff sim runs.")
    parser.add_argument("runs", help="folder holding one BENCH_CORNER run folder each")
    parser.add_argument("config", help="the crossings configuration")
    parser.add_argument("output", help="the reStructuredText file to write")
    arguments = parser.parse_args(argv)
    try:
        corners, rows = read_config(arguments.config)
        cells, netlists, problems = collect(arguments.runs, corners, rows)
        write_rst(arguments.output, arguments.config, corners, rows, cells, netlists, problems)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
