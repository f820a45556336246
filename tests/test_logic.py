"""Control logic testbench runner and d_cosim tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import write_port
from lna_meas import wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^[a-z_]+ = \d+$")


def run_logic(root, path=None, folder=None):
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        ["bash", str(root / "tb" / "run_logic.sh")],
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def copy_logic(target):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def test_runner_prints_three_figures(tmp_path):
    result = run_logic(ROOT, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines] == ["checks", "failures", "reset_unknowns"]
    assert all(FIGURE.match(line) for line in lines)
    assert "failures = 0" in lines
    assert "reset_unknowns = 0" in lines


def test_runner_fails_without_icarus(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for tool in ("bash", "mkdir", "grep", "sed", "cat", "dirname"):
        os.symlink(shutil.which(tool), bin_folder / tool)
    result = run_logic(ROOT, path=str(bin_folder), folder=tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing tool: iverilog" in result.stderr


def test_runner_fails_on_compile_error(tmp_path):
    root = copy_logic(tmp_path / "project")
    source = root / "rtl" / "lna_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run_logic(root, folder=tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not compile" in result.stderr


def test_runner_fails_on_missing_line(tmp_path):
    root = copy_logic(tmp_path / "project")
    bench = root / "tb" / "lna_ctrl_reset_tb.sv"
    text = bench.read_text()
    assert '$display("reset_unknowns' in text
    bench.write_text(text.replace('$display("reset_unknowns', '$display("unknown outputs'))
    result = run_logic(root, folder=tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "reset_unknowns" in result.stderr


def test_frame_bits():
    assert write_port.gain_frame(3) == [0, 0, 0, 1, 0, 0, 1, 1]
    assert write_port.gain_frame(0) == [0, 0, 0, 1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        write_port.gain_frame(4)


def test_write_port_refuses_fast_clock_and_short_frames():
    with pytest.raises(ValueError, match="26 MHz"):
        write_port.sources([(1e-6, [0] * 8, 2e-6)], 0.1e-6, period=30e-9)
    with pytest.raises(ValueError, match="before its frame ends"):
        write_port.sources([(1e-6, [0] * 8, 1.3e-6)], 0.1e-6)


def test_function_bench_sources_are_current():
    committed = (ROOT / "benches" / "write_port.inc").read_text()
    assert committed.split("\n", 1)[1] == write_port.function_bench() + "\n"


# frames of the d_cosim deck: (bits, unit controls u7 to u1 expected after it)
COSIM_FRAMES = [
    (write_port.gain_frame(1), "1111000"),
    (write_port.gain_frame(3)[1:], "1111000"),
    (write_port.gain_frame(3), "1111111"),
    ([1] + write_port.gain_frame(0), "1111111"),
    (write_port.gain_frame(2), "1111110"),
    ([0, 0, 1, 0] + write_port.gain_frame(0)[4:], "1111110"),
    (write_port.gain_frame(0), "0000000"),
]
FRAME_SPACING = 0.6e-6


def test_logic_through_d_cosim(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"missing tool: {tool}"

    # compile the logic as make does, beside the deck
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(tmp_path / "lna_ctrl.vvp"), str(ROOT / "rtl" / "lna_ctrl.sv")],
        check=True,
        timeout=60,
    )
    shutil.copy(CASES / "logic_cosim.sp", tmp_path)
    frames = []
    for index, (bits, _) in enumerate(COSIM_FRAMES):
        fall = 0.2e-6 + index * FRAME_SPACING
        frames.append((fall, bits, fall + 0.5e-6))
    (tmp_path / "write_port.inc").write_text(write_port.sources(frames, 0.1e-6) + "\n")

    # run the deck for exactly the frames above
    stop = 0.2e-6 + len(COSIM_FRAMES) * FRAME_SPACING
    deck = tmp_path / "logic_cosim.sp"
    deck.write_text(deck.read_text().replace("tran 1n 2.4u", f"tran 1n {stop * 1e6:.6g}u"))
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    table = wrdata.read(tmp_path / "logic_cosim.dat")
    time = table.scale

    # read the unit controls 50 ns after each SEN rising edge
    for index, (_, expected) in enumerate(COSIM_FRAMES):
        at = 0.2e-6 + index * FRAME_SPACING + 0.55e-6
        for position, level in enumerate(expected):
            unit = 7 - position
            value = np.interp(at, time, table.real(f"v(u{unit})"))
            target = 1.2 * 100 / 101 if level == "1" else 0.0
            assert value == pytest.approx(target, abs=0.01), f"frame {index}, u{unit}"
