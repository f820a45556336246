"""Command-line tests of the tools"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from lna_meas import wrdata
from test_enable import TONE, piecewise, tone
from test_noisefit import two_port, write_points
from test_sparam import LOW_K, SECOND_K, write_point, write_sparameters
from test_steps import make_steps
from test_twotone import amplifier_output
from test_waveform import uneven_time

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?(e[+-]\d+)?$")


def make_sparam(folder):
    write_point(folder)
    write_sparameters(folder / "sparam_sweep.dat", [1e9, 2e9, 3e9], [LOW_K, SECOND_K, LOW_K])


def make_noisefit(folder):
    write_points(folder, two_port(1.2, 5e-3, 50.0, 100.0))


def make_twotone(folder):
    time = uneven_time(60e-9, 5e-12, 15e-12)
    output = amplifier_output(time, -70.0, -64.0)
    wrdata.write(folder / "iip3.dat", {"time": time, "v(rfout)": output})


def make_enable(folder):
    coarse = np.arange(0.0, TONE, 2e-9)
    time = np.concatenate((coarse, TONE + uneven_time(30e-9, 5e-12, 15e-12)))
    current = piecewise(time, [(0.5, 1.2), (1.5, 1.0)])
    output = tone(time, -25.0)
    wrdata.write(folder / "function.dat", {"time": time, "i_vcc": current, "v(rfout)": output})


# tool, data maker, files it reads, one column of each file that it needs
TOOLS = {
    "sparam": (make_sparam, {"sparam_f0.dat": "S_2_1", "sparam_sweep.dat": "S_1_2"}),
    "noisefit": (make_noisefit, {"noise_fit.dat": "vn"}),
    "twotone": (make_twotone, {"iip3.dat": "v(rfout)"}),
    "enable": (make_enable, {"function.dat": "i_vcc"}),
    "steps": (make_steps, {"steps_f0_code3.dat": "S_2_1", "steps_sweep_code0.dat": "S_1_2"}),
}


def replace_line(text, index, change):
    lines = text.splitlines()
    lines[index] = change(lines[index])
    return "\n".join(lines) + "\n"


def set_field(line, position, value):
    fields = line.split()
    fields[position] = value
    return " " + " ".join(fields)


def drop_column(column):
    def change(text):
        return replace_line(text, 0, lambda line: line.replace(column, "unused"))

    return change


FAULTS = {
    "empty": lambda text: "",
    "truncated line": lambda text: replace_line(text, 2, lambda line: line[: len(line) // 2]),
    "text line": lambda text: replace_line(text, 2, lambda line: "Error: simulation aborted"),
    "nan": lambda text: replace_line(text, 2, lambda line: set_field(line, -1, "nan")),
    "inf": lambda text: replace_line(text, 1, lambda line: set_field(line, 1, "-inf")),
}


def cases():
    """Yield (tool, file, fault) for every file of every tool."""
    for tool, (_, files) in TOOLS.items():
        for name in files:
            for fault in ["missing", "missing column", *FAULTS]:
                yield tool, name, fault


def command(tool, folder, options=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    return subprocess.run(
        [sys.executable, "-m", f"lna_meas.{tool}", *options],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Write every data set and fault, then run all tools four at a time."""
    base = tmp_path_factory.mktemp("data")
    jobs = {}
    for tool, (make, files) in TOOLS.items():
        good = base / tool / "good"
        good.mkdir(parents=True)
        make(good)
        jobs[(tool, "good")] = (tool, good, ())

        # read the good data through --dir while SIGNOFF_DIR is empty
        empty = base / tool / "nothing"
        empty.mkdir()
        jobs[(tool, "--dir")] = (tool, empty, ("--dir", str(good)))

        for name, column in files.items():
            for fault in ["missing", "missing column", *FAULTS]:
                folder = base / tool / f"{name}-{fault.replace(' ', '_')}"
                shutil.copytree(good, folder)
                path = folder / name
                if fault == "missing":
                    path.unlink()
                elif fault == "missing column":
                    path.write_text(drop_column(column)(path.read_text()))
                else:
                    path.write_text(FAULTS[fault](path.read_text()))
                jobs[(tool, name, fault)] = (tool, folder, ())

    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {key: pool.submit(command, *job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("tool", TOOLS)
@pytest.mark.parametrize("how", ["good", "--dir"])
def test_good_data_prints_figures(outcomes, tool, how):
    result = outcomes[(tool, how)]
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert len(lines) >= 4
    for line in lines:
        assert FIGURE.match(line), line


@pytest.mark.parametrize("tool, name, fault", list(cases()))
def test_bad_data_fails(outcomes, tool, name, fault):
    result = outcomes[(tool, name, fault)]
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert result.stderr.startswith(f"{tool}: error: "), result.stderr


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "lna_meas.noisefit"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
