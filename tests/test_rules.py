import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import rules

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "rules.py"


# CASES
def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


def write_gds(path, drawn, child=None, base=True):
    """Writes cell TOP with boxes in um by layer name; child boxes go into a cell placed once at the origin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    if base:
        # Far-off tie with its Metal1 pad, so the required layers exist
        drawn = {name: list(boxes) for name, boxes in drawn.items()}
        for name in ("Activ", "pSD"):
            drawn.setdefault(name, []).append(box(-500, -500, -499, -499))
        drawn.setdefault("Metal1", []).append(box(-499.8, -499.8, -499.6, -499.6))
    for cell, content in ((top, drawn), (None, child)):
        if content is None:
            continue
        if cell is None:
            cell = layout.create_cell("CHILD")
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        for name, boxes in content.items():
            index = layout.layer(*rules.LAYERS[name])
            for item in boxes:
                cell.shapes(index).insert(item)
    layout.write(str(path))
    return path


def counts(path, top=None):
    layout, cell, results = rules.check(path, top)
    return {result.rule: len(result.markers) for result in results}, results


def found(results, rule):
    return next(result for result in results if result.rule == rule)


def tie(left, width=1.0):
    return box(left, 0, left + width, 1)


# LU.B
@pytest.mark.parametrize("gap, expected", [(19.0, 0), (40.0, 1)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_latchup_distance(tmp_path, gap, expected, side):
    n_active = box(0, 0, 0.5, 1)
    place = -gap - 1 if side == "left" else 0.5 + gap
    path = write_gds(tmp_path / "lu.gds", {"Activ": [n_active, tie(place)], "pSD": [tie(place)]})
    number, results = counts(path)
    assert number["LU.b"] == expected


@pytest.mark.parametrize("near_side", ["left", "right"])
def test_latchup_takes_the_nearest_tie(tmp_path, near_side):
    n_active = box(0, 0, 0.5, 1)
    left, right = (tie(-19 - 1), tie(0.5 + 40)) if near_side == "left" else (tie(-40 - 1), tie(0.5 + 19))
    path = write_gds(tmp_path / "lu.gds", {"Activ": [n_active, left, right], "pSD": [left, right]})
    assert counts(path)[0]["LU.b"] == 0


@pytest.mark.parametrize("side", ["left", "right"])
def test_latchup_flags_only_the_far_part(tmp_path, side):
    if side == "right":
        n_active, ties = box(10, 0, 30, 1), tie(-1)
        start, end = 20.0, 30.0
    else:
        n_active, ties = box(-30, 0, -10, 1), tie(0)
        start, end = -30.0, -20.0
    path = write_gds(tmp_path / "lu.gds", {"Activ": [n_active, ties], "pSD": [ties]})
    layout, cell, results = rules.check(path)
    result = found(results, "LU.b")
    assert len(result.markers) == 1
    marker = result.markers[0].to_dtype(layout.dbu)
    assert marker.left == pytest.approx(start, abs=0.005)
    assert marker.right == pytest.approx(end, abs=0.005)


def test_latchup_ignores_pplus_inside_nwell_as_a_tie(tmp_path):
    n_active, well_tie, real_tie = box(0, 0, 0.5, 1), tie(5), tie(45)
    path = write_gds(tmp_path / "lu.gds", {
        "Activ": [n_active, well_tie, real_tie], "pSD": [well_tie, real_tie], "NWell": [box(4, -1, 7, 2)]})
    assert counts(path)[0]["LU.b"] == 1


def test_latchup_ignores_nplus_inside_nwell(tmp_path):
    path = write_gds(tmp_path / "lu.gds", {"Activ": [box(0, 0, 0.5, 1)], "NWell": [box(-1, -1, 2, 2)]})
    number, results = counts(path)
    assert number["LU.b"] == 0
    assert "nothing to check" in found(results, "LU.b").note


def test_latchup_sees_a_tie_inside_a_placed_cell(tmp_path):
    path = write_gds(tmp_path / "lu.gds", {"Activ": [box(0, 0, 0.5, 1)]},
                     child={"Activ": [tie(10)], "pSD": [tie(10)]})
    assert counts(path)[0]["LU.b"] == 0


# WIDE-METAL SPACING
WIDE_M2 = box(0, 0, 0.5, 5)


def neighbour(gap, side, width=0.2, bottom=0.0, top=5.0, line=WIDE_M2):
    if side == "right":
        return box(line.right + gap, bottom, line.right + gap + width, top)
    return box(line.left - gap - width, bottom, line.left - gap, top)


@pytest.mark.parametrize("gap, expected", [(0.12, 1), (0.235, 1), (0.24, 0)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_metal2_wide_space(tmp_path, gap, expected, side):
    path = write_gds(tmp_path / "m2.gds", {"Metal2": [WIDE_M2, neighbour(gap, side)]})
    number, results = counts(path)
    assert number["M2.e"] == expected
    assert sum(number.values()) == expected
    if expected:
        assert found(results, "M2.e").spaces[0] * 0.001 == pytest.approx(gap)


@pytest.mark.parametrize("close_side", ["left", "right"])
def test_metal2_close_neighbour_on_either_side(tmp_path, close_side):
    far_side = "left" if close_side == "right" else "right"
    path = write_gds(tmp_path / "m2.gds", {"Metal2": [WIDE_M2, neighbour(0.12, close_side), neighbour(0.3, far_side)]})
    layout, cell, results = rules.check(path)
    result = found(results, "M2.e")
    assert len(result.markers) == 1
    marker = result.markers[0].to_dtype(layout.dbu)
    assert (marker.left >= WIDE_M2.right - 0.01) == (close_side == "right")
    assert result.spaces[0] * layout.dbu == pytest.approx(0.12)


@pytest.mark.parametrize("run, expected", [(0.8, 0), (1.0, 0), (1.5, 1)])
def test_metal2_run_length(tmp_path, run, expected):
    path = write_gds(tmp_path / "m2.gds", {"Metal2": [WIDE_M2, neighbour(0.12, "right", bottom=1, top=1 + run)]})
    assert counts(path)[0]["M2.e"] == expected


@pytest.mark.parametrize("width, expected", [(0.30, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, width, expected):
    line = box(0, 0, width, 5)
    path = write_gds(tmp_path / "m1.gds", {"Metal1": [line, neighbour(0.2, "right", line=line)]})
    number, results = counts(path)
    assert number["M1.e"] == expected
    if not expected:
        assert "nothing to check" in found(results, "M1.e").note


def test_metal2_two_wide_lines_count_once(tmp_path):
    path = write_gds(tmp_path / "m2.gds", {"Metal2": [WIDE_M2, neighbour(0.22, "right", width=0.5)]})
    assert counts(path)[0]["M2.e"] == 1


@pytest.mark.parametrize("gap, expected", [(0.3, 1), (0.6, 0)])
def test_metal3_very_wide_space(tmp_path, gap, expected):
    line = box(0, 0, 12, 12)
    path = write_gds(tmp_path / "m3.gds", {"Metal3": [line, neighbour(gap, "left", top=12, line=line)]})
    number = counts(path)[0]
    assert number["M3.f"] == expected
    assert number["M3.e"] == 0


@pytest.mark.parametrize("gap, run, inductor, expected", [
    (4.0, 60.0, False, 1), (5.0, 60.0, False, 0), (4.0, 40.0, False, 0), (4.0, 60.0, True, 0)])
def test_topmetal2_wide_space(tmp_path, gap, run, inductor, expected):
    line = box(0, 0, 6, 60)
    drawn = {"TopMetal2": [line, neighbour(gap, "right", width=2, top=run, line=line)]}
    if inductor:
        drawn["IND"] = [box(-1, -1, 7, 61)]
    assert counts(write_gds(tmp_path / "tm2.gds", drawn))[0]["TM2.bR"] == expected


def test_absent_metal_is_reported_as_nothing_to_check(tmp_path):
    number, results = counts(write_gds(tmp_path / "empty.gds", {}))
    assert sum(number.values()) == 0
    assert "no Metal4 drawn" in found(results, "M4.e").note


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.check(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(rules.RuleError, match="unreadable"):
        rules.check(path)


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", {"Metal2": [WIDE_M2, neighbour(0.12, "right")]})
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(rules.RuleError, match="unreadable"):
        rules.check(path)


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    with pytest.raises(rules.RuleError, match="no top cell"):
        rules.check(path)


def test_two_top_cells_need_a_choice(tmp_path):
    path = write_gds(tmp_path / "two.gds", {"Metal2": [WIDE_M2, neighbour(0.12, "right")]})
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("OTHER")
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="2 top cells"):
        rules.check(path)
    assert counts(path, top="TOP")[0]["M2.e"] == 1
    with pytest.raises(rules.RuleError, match="no cell named"):
        rules.check(path, top="MISSING")


def test_missing_layer_fails(tmp_path):
    path = write_gds(tmp_path / "metal.gds", {"Metal1": [box(0, 0, 1, 1)]}, base=False)
    with pytest.raises(rules.RuleError, match="Activ"):
        rules.check(path)


# COMMAND LINE
def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_command_exit_codes(tmp_path):
    clean = run(write_gds(tmp_path / "clean.gds", {"Metal2": [WIDE_M2, neighbour(0.24, "right")]}))
    assert clean.returncode == 0, clean.stderr
    assert "M2.e violations = 0" in clean.stdout

    broken = run(write_gds(tmp_path / "broken.gds", {"Metal2": [WIDE_M2, neighbour(0.12, "left")]}))
    assert broken.returncode == 1
    assert "M2.e violations = 1" in broken.stdout
    assert "space 0.120 um" in broken.stdout

    missing = run(tmp_path / "none.gds")
    assert missing.returncode not in (0, 1)
    assert "no such file" in missing.stderr
