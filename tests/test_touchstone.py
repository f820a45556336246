"""Touchstone writer tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from lna_meas import sparam, touchstone
from test_sparam import write_sparameters

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# rows of (S11, S21, S12, S22), every entry different so that a swap shows
ROWS = [
    (0.5, 10.0, 0.01j, -0.2),
    (0.1j, 5.0 * np.exp(1j), 0.02, 0.3 - 0.1j),
    (-0.25, -2.0j, 0.001 * np.exp(-1j), 0.05j),
]
FREQUENCIES = [1e9, 1.6e9, 2.5e9]


def run_folder(folder, sweep=None, cells="extracted_cells.spice"):
    if sweep is not None:
        shutil.copy(CASES / sweep, folder / sparam.SWEEP_FILE)
    if cells is not None:
        shutil.copy(CASES / cells, folder / touchstone.CELLS_FILE)
    return folder


def test_rows_read_back_with_skrf(tmp_path):
    write_sparameters(tmp_path / sparam.SWEEP_FILE, FREQUENCIES, ROWS)
    run_folder(tmp_path)
    output = tmp_path / "out" / "lna_slow_hot.s2p"
    print(f"write {output}")
    assert touchstone.main([str(tmp_path), str(output), "--corner", "slow_hot"]) == 0

    network = skrf.Network(str(output))
    assert network.nports == 2
    assert network.f == pytest.approx(FREQUENCIES, rel=1e-12)
    assert np.all(network.z0 == 50.0)
    # compare to the nine digits of the sweep file
    expected = np.array(ROWS)
    assert network.s[:, 0, 0] == pytest.approx(expected[:, 0], abs=1e-7)
    assert network.s[:, 1, 0] == pytest.approx(expected[:, 1], abs=1e-7)
    assert network.s[:, 0, 1] == pytest.approx(expected[:, 2], abs=1e-7)
    assert network.s[:, 1, 1] == pytest.approx(expected[:, 3], abs=1e-7)
    assert network.s_db[0, 1, 0] == pytest.approx(20.0, abs=1e-6)

    # check the comment lines
    header = output.read_text().splitlines()
    assert header[0].startswith("! Written by lna_meas/touchstone.py from ")
    assert "corner slow_hot" in header[1]
    assert "lna_core and output_match extracted by Magic" in header[2]


def test_steps_sweep_of_one_code(tmp_path):
    # the steps bench names its sweep by the code
    write_sparameters(tmp_path / "steps_sweep_code3.dat", FREQUENCIES, ROWS)
    run_folder(tmp_path)
    output = tmp_path / "lna_tt_code3.s2p"
    arguments = [str(tmp_path), str(output), "--corner", "tt", "--sweep", "steps_sweep_code3.dat",
                 "--code", "3"]
    print(" ".join(arguments))
    assert touchstone.main(arguments) == 0
    network = skrf.Network(str(output))
    assert network.s[:, 1, 0] == pytest.approx(np.array(ROWS)[:, 1], abs=1e-7)
    header = output.read_text().splitlines()
    assert "steps_sweep_code3.dat" in header[0]
    assert "corner tt, gain code 3," in header[1]


def test_missing_code_sweep_and_bad_code_fail(tmp_path, capsys):
    write_sparameters(tmp_path / "steps_sweep_code1.dat", FREQUENCIES, ROWS)
    run_folder(tmp_path)
    output = tmp_path / "lna_tt_code2.s2p"
    arguments = [str(tmp_path), str(output), "--corner", "tt", "--sweep", "steps_sweep_code2.dat"]
    assert touchstone.main(arguments) == 1
    assert "steps_sweep_code2.dat: no such file" in capsys.readouterr().err
    assert not output.exists()
    with pytest.raises(SystemExit):
        touchstone.build_parser().parse_args([str(tmp_path), str(output), "--corner", "tt",
                                              "--code", "4"])


def test_ngspice_series_network(tmp_path):
    # ngspice .sp of 50 ohm in series with 1 pF between two 50 ohm ports
    folder = run_folder(tmp_path, "series_rc_sweep.dat")
    output = tmp_path / "series.s2p"
    assert touchstone.main([str(folder), str(output), "--corner", "tt"]) == 0

    network = skrf.Network(str(output))
    impedance = 50.0 + 1.0 / (2j * np.pi * network.f * 1e-12)
    assert network.f[0] == pytest.approx(1e8)
    assert network.s[:, 1, 0] == pytest.approx(100 / (impedance + 100), abs=1e-6)
    assert network.s[:, 0, 0] == pytest.approx(impedance / (impedance + 100), abs=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    run_folder(tmp_path)
    output = tmp_path / "lna_tt.s2p"
    assert touchstone.main([str(tmp_path), str(output), "--corner", "tt"]) == 1
    assert "sparam_sweep.dat: no such file" in capsys.readouterr().err
    assert not output.exists()


def test_truncated_file_fails_from_the_command_line(tmp_path):
    folder = run_folder(tmp_path, "truncated_sparam_sweep.dat")
    output = tmp_path / "lna_tt.s2p"
    command = [sys.executable, "-m", "lna_meas.touchstone", str(folder), str(output), "--corner", "tt"]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "touchstone: error: sparam_sweep.dat: line 5" in result.stderr
    assert not output.exists()


def test_schematic_run_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "series_rc_sweep.dat", cells="schematic_cells.spice")
    assert touchstone.main([str(folder), str(tmp_path / "lna_tt.s2p"), "--corner", "tt"]) == 1
    assert "did not use lna_core extracted by Magic" in capsys.readouterr().err


def test_missing_cells_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "series_rc_sweep.dat", cells=None)
    assert touchstone.main([str(folder), str(tmp_path / "lna_tt.s2p"), "--corner", "tt"]) == 1
    assert "cells.spice: no such file" in capsys.readouterr().err


def test_other_extension_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "series_rc_sweep.dat")
    assert touchstone.main([str(folder), str(tmp_path / "lna_tt.txt"), "--corner", "tt"]) == 1
    assert "must end in .s2p" in capsys.readouterr().err
