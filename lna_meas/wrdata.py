"""ngspice wrdata files"""

from pathlib import Path

import numpy as np

from lna_meas import MeasurementError


class Table:
    """Columns of one wrdata file, real or complex, in header order."""

    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    @property
    def names(self):
        return list(self.columns)

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.real(self.scale_name)

    def fail(self, message):
        raise MeasurementError(f"{self.path.name}: {message}")

    def expect_scale(self, name):
        if self.scale_name.lower() != name.lower():
            self.fail(f"first column is '{self.scale_name}', expected '{name}'")

    def find(self, name):
        if name in self.columns:
            return self.columns[name]

        # ngspice vector names are case-insensitive
        matches = [key for key in self.columns if key.lower() == name.lower()]
        if len(matches) == 1:
            return self.columns[matches[0]]
        if len(matches) > 1:
            self.fail(f"column '{name}' is ambiguous ({', '.join(matches)})")
        self.fail(f"no column '{name}' (columns: {', '.join(self.names)})")

    def real(self, name):
        values = self.find(name)
        if np.iscomplexobj(values):
            self.fail(f"column '{name}' is complex, expected real")
        return values

    def complex(self, name):
        values = self.find(name)
        if not np.iscomplexobj(values):
            self.fail(f"column '{name}' is real, expected complex (real and imaginary columns)")
        return values


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def group_header(path, names):
    """Pair adjacent equal names into complex columns."""
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        width = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        if any(name == other for other, _, _ in groups):
            raise MeasurementError(
                f"{path.name}: column '{name}' appears twice; write with wr_singlescale set"
            )
        groups.append((name, index, width))
        index += width
    return groups


def data_lines(lines, first):
    """Return (line number, text) of the non-blank lines after the header."""
    numbered = enumerate(lines[first + 1 :], first + 2)
    return [(number, line) for number, line in numbered if line.strip()]


def explain(path, body, width):
    """Name the first data line that does not parse."""
    for number, line in body:
        fields = line.split()
        if len(fields) != width:
            return f"{path.name}: line {number} has {len(fields)} fields, header has {width}"
        bad = [field for field in fields if not is_number(field)]
        if bad:
            return f"{path.name}: line {number} has a non-numeric value '{bad[0]}'"
    return None


def read(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: no such file in {path.parent}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path.name}: cannot be read ({error})") from None

    # find the header line
    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise MeasurementError(f"{path.name}: file is empty")
    names = lines[first].split()
    if all(is_number(name) for name in names):
        raise MeasurementError(f"{path.name}: no header line; write with wr_vecnames set")
    groups = group_header(path, names)

    # parse the data rows in bulk, and line by line only to explain a failure
    rows = lines[first + 1 :]
    if not any(line.strip() for line in rows):
        raise MeasurementError(f"{path.name}: no data rows")
    try:
        data = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        message = explain(path, data_lines(lines, first), len(names))
        raise MeasurementError(message or f"{path.name}: {error}") from None
    if data.shape[1] != len(names):
        raise MeasurementError(
            f"{path.name}: rows have {data.shape[1]} fields, header has {len(names)}"
        )

    # reject nan and inf
    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise MeasurementError(
            f"{path.name}: line {data_lines(lines, first)[row][0]} has a non-finite value"
            f" in column {column + 1}"
        )

    # build real and complex columns
    columns = {}
    for name, index, width in groups:
        if width == 2:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            columns[name] = data[:, index]
    return Table(path, columns)


def write(path, columns):
    """Write columns in the layout of ngspice wrdata, complex ones as two columns."""
    names = []
    arrays = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            arrays += [values.real, values.imag]
        else:
            names.append(name)
            arrays.append(values)

    header = " " + " ".join(f"{name:<15s}" for name in names)
    np.savetxt(path, np.column_stack(arrays), fmt="% .8e", header=header, comments="")
