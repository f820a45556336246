"""Tests of the project's Python launcher"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LAUNCHER = ROOT / "bin" / "venv-python"


def test_runs_the_environment_from_another_folder(tmp_path):
    result = subprocess.run([str(LAUNCHER), "-c", "import skrf, sys; print(sys.prefix)"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()) == ROOT / "build" / "venv"


def test_missing_environment_names_make(tmp_path):
    # copy the launcher into a tree with no build/venv
    (tmp_path / "bin").mkdir()
    shutil.copy2(LAUNCHER, tmp_path / "bin")

    result = subprocess.run([str(tmp_path / "bin" / "venv-python"), "-c", "print(1)"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "'make'" in result.stderr


def test_half_built_environment_names_make(tmp_path):
    # a venv folder without the marker that make writes last
    (tmp_path / "bin").mkdir()
    shutil.copy2(LAUNCHER, tmp_path / "bin")
    (tmp_path / "build" / "venv" / "bin").mkdir(parents=True)
    (tmp_path / "build" / "venv" / "bin" / "python3").symlink_to(shutil.which("python3"))

    result = subprocess.run([str(tmp_path / "bin" / "venv-python"), "-c", "print(1)"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "'make'" in result.stderr
