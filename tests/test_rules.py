"""Layout rule measurement tests"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "rules.py"
FIGURE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?$")

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

# a tie with a near N+ area, far from every other test shape
ANCHOR = [
    (ACTIV, (-500, -500, -499, -499)),
    (PSD, (-500.1, -500.1, -498.9, -498.9)),
    (ACTIV, (-497, -500, -496, -499)),
]


def write_gds(path, boxes, anchor=True, cell="lna_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, shape in (ANCHOR if anchor else []) + list(boxes):
        index = layout.layer(*layer)
        if isinstance(shape[0], tuple):
            top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in shape]))
        else:
            top.shapes(index).insert(db.DBox(*shape))
    layout.write(str(path))
    return path


def run(tmp_path, boxes, anchor=True, capsys=None):
    gds = write_gds(tmp_path / "case.gds", boxes, anchor)
    status = rules.main([str(gds)])
    output = capsys.readouterr()
    assert status == 0, output.err
    figures = {}
    for line in output.out.splitlines():
        assert FIGURE.match(line), line
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, output.err


def tie(x, y, width, height):
    return [(ACTIV, (x, y, x + width, y + height)), (PSD, (x - 0.1, y - 0.1, x + width + 0.1, y + height + 0.1))]


def nplus(x, y, width, height):
    return [(ACTIV, (x, y, x + width, y + height))]


def frame(outer_low, outer_high, inner_low, inner_high):
    """Return a square ring as one polygon, cut open along its bottom left."""
    outer = [(outer_low, outer_low), (outer_low, outer_high), (outer_high, outer_high), (outer_high, outer_low)]
    inner = [(inner_low, inner_low), (inner_high, inner_low), (inner_high, inner_high), (inner_low, inner_high)]
    return tuple(outer + [(outer_low, outer_low)] + inner + [(inner_low, inner_low)])


def lub_group(x, far):
    """Return a tall tie at x and an N+ area whose far side is far um from the tie."""
    return tie(x, -10, 1, 30) + nplus(x + 6, 0, far - 5, 5)


def pair(layer, x, y, wide, narrow, gap, length, run_length=None):
    """Return a wide line at x and a narrow one gap to its right, overlapping by run_length."""
    run_length = length if run_length is None else run_length
    return [
        (layer, (x, y, x + wide, y + length)),
        (layer, (x + wide + gap, y + length - run_length, x + wide + gap + narrow, y + 2 * length - run_length)),
    ]


def mirrored(boxes, axis):
    return [(layer, (2 * axis - right, bottom, 2 * axis - left, top)) for layer, (left, bottom, right, top) in boxes]


@pytest.fixture(autouse=True)
def no_bench_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


# LU.b

@pytest.mark.parametrize("far", [19.0, 21.0])
def test_lub_single_area(tmp_path, capsys, far):
    figures, _ = run(tmp_path, lub_group(0, far), anchor=False, capsys=capsys)
    assert figures["lub_resolution_um"] <= 0.01
    assert far <= figures["lub_distance_max_um"] <= far + figures["lub_resolution_um"]
    assert (figures["lub_distance_max_um"] <= rules.LUB_LIMIT_UM) == (far < rules.LUB_LIMIT_UM)


@pytest.mark.parametrize("order", [(19.0, 21.0), (21.0, 19.0)])
def test_lub_worst_of_two(tmp_path, capsys, order):
    boxes = lub_group(0, order[0]) + lub_group(200, order[1])
    figures, _ = run(tmp_path, boxes, anchor=False, capsys=capsys)
    assert figures["lub_nplus_areas"] == 2
    assert figures["lub_ties"] == 2
    assert 21.0 <= figures["lub_distance_max_um"] <= 21.0 + figures["lub_resolution_um"]


def test_lub_diagonal_is_euclidean(tmp_path, capsys):
    # far corner (13, 13) against the tie corner (1, 1)
    boxes = tie(0, 0, 1, 1) + nplus(5, 5, 8, 8)
    figures, _ = run(tmp_path, boxes, anchor=False, capsys=capsys)
    expected = 12.0 * 2 ** 0.5
    assert expected <= figures["lub_distance_max_um"] <= expected + figures["lub_resolution_um"]


def test_lub_inside_ring(tmp_path, capsys):
    # the centre of the ring, 15 um from every side, is farther than any N+ corner
    boxes = [(ACTIV, frame(-1, 31, 0, 30)), (PSD, frame(-1.1, 31.1, 0.1, 29.9)), (ACTIV, (5, 5, 25, 25))]
    figures, _ = run(tmp_path, boxes, anchor=False, capsys=capsys)
    assert figures["lub_ties"] == 1
    assert 15.0 <= figures["lub_distance_max_um"] <= 15.0 + figures["lub_resolution_um"]


def test_lub_slanted_tie(tmp_path, capsys):
    # far corner (21, 21) lies (42 - 10) / sqrt 2 from the side x + y = 10
    boxes = [(ACTIV, ((0, 0), (10, 0), (0, 10))), (PSD, (-0.5, -0.5, 10.5, 10.5))] + nplus(20, 20, 1, 1)
    figures, _ = run(tmp_path, boxes, anchor=False, capsys=capsys)
    expected = 32.0 / 2 ** 0.5
    assert expected <= figures["lub_distance_max_um"] <= expected + figures["lub_resolution_um"]


def test_lub_wells_and_implants(tmp_path, capsys):
    boxes = lub_group(0, 15)
    # N+ in a well, a p+ area in a well, nSD-blocked and PWell-blocked Activ
    boxes += nplus(40, 0, 5, 5) + [(NWELL, (39, -1, 46, 6))]
    boxes += tie(20, 0, 1, 5) + [(NWELL, (19, -1, 22, 6))]
    boxes += nplus(0, 50, 5, 5) + [(NSD_BLOCK, (-1, 49, 6, 56))]
    boxes += nplus(0, -60, 5, 5) + [(PWELL_BLOCK, (-1, -61, 6, -54))]
    figures, _ = run(tmp_path, boxes, anchor=False, capsys=capsys)
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_ties"] == 1
    assert 15.0 <= figures["lub_distance_max_um"] <= 15.0 + figures["lub_resolution_um"]


@pytest.mark.parametrize("boxes", [nplus(0, 0, 5, 5), tie(0, 0, 1, 1)], ids=["no_tie", "no_nplus"])
def test_lub_cannot_run(tmp_path, capsys, boxes):
    gds = write_gds(tmp_path / "case.gds", boxes, anchor=False)
    assert rules.main([str(gds)]) != 0
    output = capsys.readouterr()
    assert "lub_distance_max_um" not in output.out
    assert "error" in output.err


# wide-metal spacing

# layer, rule, the violating and the passing gap, wide and narrow widths, run, pitch of the groups
WIDE_PAIRS = [
    (METAL2, "metal2_wide", 0.23, 0.25, 0.5, 0.2, 2.0, 20),
    (TOPMETAL2, "topmetal2_wide", 4.9, 5.1, 6.0, 2.0, 60.0, 100),
]


@pytest.mark.parametrize("layer, rule, bad, good, wide, narrow, run_um, pitch", WIDE_PAIRS)
@pytest.mark.parametrize("violating_first", [True, False])
@pytest.mark.parametrize("wide_left", [True, False])
def test_wide_space(tmp_path, capsys, layer, rule, bad, good, wide, narrow, run_um, pitch,
                    violating_first, wide_left):
    gaps = [bad, good] if violating_first else [good, bad]
    boxes = []
    for index, gap in enumerate(gaps):
        group = pair(layer, pitch * index, 0, wide, narrow, gap, run_um)
        boxes += group if wide_left else mirrored(group, pitch * index)
    figures, _ = run(tmp_path, boxes, capsys=capsys)
    assert figures[f"{rule}_lines"] == 2
    assert figures[f"{rule}_violations"] == 1
    assert figures[f"{rule}_space_min_um"] == pytest.approx(bad, abs=1e-4)
    assert figures["wide_space_violations"] == 1
    if layer == METAL2:
        assert figures["metal2_wide10_lines"] == 0


def test_two_wide_lines_count_once(tmp_path, capsys):
    boxes = pair(METAL2, 0, 0, 0.5, 0.5, 0.23, 2.0)
    figures, _ = run(tmp_path, boxes, capsys=capsys)
    assert figures["metal2_wide_lines"] == 2
    assert figures["metal2_wide_violations"] == 1


@pytest.mark.parametrize("run_length, violations", [(0.9, 0), (1.1, 1)])
def test_run_limit(tmp_path, capsys, run_length, violations):
    boxes = pair(METAL2, 0, 0, 0.5, 0.2, 0.23, 5.0, run_length)
    figures, _ = run(tmp_path, boxes, capsys=capsys)
    assert figures["metal2_wide_violations"] == violations
    assert ("metal2_wide_space_min_um" in figures) == bool(violations)


def test_narrow_lines_do_not_count(tmp_path, capsys):
    # 0.39 um on Metal2 and 0.3 um on Metal1 are not wider than the rule width
    boxes = pair(METAL2, 0, 0, 0.39, 0.39, 0.2, 5.0) + pair(METAL1, 0, 0, 0.3, 0.3, 0.19, 5.0)
    figures, messages = run(tmp_path, boxes, capsys=capsys)
    assert figures["metal2_wide_lines"] == 0
    assert figures["metal1_wide_lines"] == 0
    assert "metal2_wide_violations" not in figures
    assert figures["wide_space_violations"] == 0
    assert "no Metal2 line wider than 0.39 um" in messages


@pytest.mark.parametrize("wide_left", [True, False])
def test_metal1_against_metal4(tmp_path, capsys, wide_left):
    # 0.23 um meets Metal1's 0.22 um and misses the 0.24 um of Metal2 to Metal5
    group = pair(METAL1, 0, 0, 0.31, 0.2, 0.23, 2.0) + pair(METAL4, 0, 0, 0.4, 0.2, 0.23, 2.0)
    group += pair(METAL1, 10, 0, 0.31, 0.2, 0.21, 2.0)
    boxes = group if wide_left else mirrored(group, 0)
    figures, _ = run(tmp_path, boxes, capsys=capsys)
    assert figures["metal1_wide_lines"] == 2
    assert figures["metal1_wide_violations"] == 1
    assert figures["metal1_wide_space_min_um"] == pytest.approx(0.21, abs=1e-4)
    assert figures["metal4_wide_violations"] == 1
    assert figures["metal4_wide_space_min_um"] == pytest.approx(0.23, abs=1e-4)
    assert figures["wide_space_violations"] == 2


@pytest.mark.parametrize("violating_first", [True, False])
def test_metal3_ten_micron_rule(tmp_path, capsys, violating_first):
    gaps = [0.55, 0.65] if violating_first else [0.65, 0.55]
    boxes = []
    for index, gap in enumerate(gaps):
        boxes += pair(METAL3, 50 * index, 0, 11.0, 11.0, gap, 12.0)
    figures, _ = run(tmp_path, boxes, capsys=capsys)
    assert figures["metal3_wide10_lines"] == 4
    assert figures["metal3_wide10_violations"] == 1
    assert figures["metal3_wide10_space_min_um"] == pytest.approx(0.55, abs=1e-4)
    assert figures["metal3_wide_violations"] == 0
    assert figures["metal3_wide_space_min_um"] == pytest.approx(0.55, abs=1e-4)
    assert figures["wide_space_violations"] == 1


def test_topmetal2_short_run(tmp_path, capsys):
    boxes = pair(TOPMETAL2, 0, 0, 6.0, 2.0, 4.9, 60.0, 40.0)
    figures, _ = run(tmp_path, boxes, capsys=capsys)
    assert figures["topmetal2_wide_violations"] == 0
    assert figures["wide_space_violations"] == 0


def test_topmetal2_inductor_left_out(tmp_path, capsys):
    boxes = pair(TOPMETAL2, 0, 0, 6.0, 2.0, 4.9, 60.0) + [(IND, (-1, -1, 7, 121))]
    figures, _ = run(tmp_path, boxes, capsys=capsys)
    assert figures["topmetal2_wide_lines"] == 0
    assert figures["wide_space_violations"] == 0


def test_every_rule_is_reported(tmp_path, capsys):
    figures, messages = run(tmp_path, [], capsys=capsys)
    for rule in rules.WIDE_RULES:
        assert figures[f"{rule.name}_lines"] == 0
        assert f"{rule.name}: no {rule.label} line wider" in messages
    assert figures["wide_space_violations"] == 0


# inputs that must fail

def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) != 0
    assert capsys.readouterr().out == ""


def test_garbled_file(capsys):
    assert rules.main([str(CASES / "garbled_layout.txt")]) != 0
    assert capsys.readouterr().out == ""


def test_truncated_file(tmp_path, capsys):
    whole = write_gds(tmp_path / "whole.gds", pair(METAL2, 0, 0, 0.5, 0.2, 0.23, 2.0)).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    assert rules.main([str(truncated)]) != 0
    assert capsys.readouterr().out == ""


def test_no_top_cell(tmp_path, capsys):
    layout = db.Layout()
    empty = tmp_path / "empty.gds"
    layout.write(str(empty))
    assert rules.main([str(empty)]) != 0
    assert capsys.readouterr().out == ""


def test_cell_choice(tmp_path, capsys):
    gds = write_gds(tmp_path / "case.gds", pair(METAL2, 0, 0, 0.5, 0.2, 0.23, 2.0))
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("spare")
    layout.write(str(gds))
    assert rules.main([str(gds)]) != 0
    assert rules.main([str(gds), "--cell", "other"]) != 0
    assert capsys.readouterr().out == ""
    assert rules.main([str(gds), "--cell", "lna_core"]) == 0
    assert "metal2_wide_violations = 1" in capsys.readouterr().out


def write_netlist(path, cell):
    path.write_text(f"* cells\n.subckt cascode IN B1 E1 GND\n.ends\n.SUBCKT {cell} IN E1 C2 EN IREF VCC GND\n.ends\n")
    return path


def test_netlist_names_the_cell(tmp_path, capsys, monkeypatch):
    gds = write_gds(tmp_path / "case.gds", pair(METAL2, 0, 0, 0.5, 0.2, 0.23, 2.0))
    right = write_netlist(tmp_path / "right.spice", "lna_core")
    wrong = write_netlist(tmp_path / "wrong.spice", "output_match")
    assert rules.main([str(gds), "--netlist", str(right)]) == 0
    assert "wide_space_violations = 1" in capsys.readouterr().out
    assert rules.main([str(gds), "--netlist", str(wrong)]) != 0
    assert rules.main([str(gds), "--netlist", str(tmp_path / "absent.spice")]) != 0
    assert capsys.readouterr().out == ""

    # take the netlist from the bench environment
    monkeypatch.setenv("SIGNOFF_NETLIST", str(wrong))
    assert rules.main([str(gds)]) != 0
    monkeypatch.setenv("SIGNOFF_NETLIST", str(right))
    assert rules.main([str(gds)]) == 0


def test_command_line(tmp_path):
    gds = write_gds(tmp_path / "case.gds", pair(METAL2, 0, 0, 0.5, 0.2, 0.23, 2.0))
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert "wide_space_violations = 1" in result.stdout.splitlines()
    assert "lub_distance_max_um = " in result.stdout
    missing = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True, check=False
    )
    assert missing.returncode != 0
    assert missing.stdout == ""
