"""Tests of scripts/kit_rules.py on small layouts drawn here."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "kit_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(path, boxes, dbu=0.001, names=("TOP",)):
    layout = db.Layout()
    layout.dbu = dbu
    for name in names:
        cell = layout.create_cell(name)
        for spec, box in boxes:
            cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(path, *top):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *top], capture_output=True, text=True)


def figure(done, rule):
    found = re.search(rf"^{re.escape(rule)} .*? (?:distance|space) ([\d.]+) um", done.stdout, re.M)
    assert found, done.stdout + done.stderr
    return float(found.group(1))


def tie(x1, y1, x2, y2, contact=True):
    boxes = [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]
    if contact:
        boxes.append((CONT, (x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)))
    return boxes


# LU.b: a tie left of x = 0 and an N+ strip whose far end sets the distance
def strip(near, far):
    return tie(-1, 0, 0, 1) + [(ACTIV, (near, 0, far, 1))]


@pytest.mark.parametrize("far, status", [(19.5, 0), (20.5, 1)])
def test_lu_b_at_the_limit(tmp_path, far, status):
    done = measure(draw(tmp_path / "lu.gds", strip(far - 1, far)))
    assert done.returncode == status, done.stdout
    assert figure(done, "LU.b") == pytest.approx(far, abs=0.003)


def test_lu_b_fails_a_strip_butted_to_its_tie_at_its_far_end(tmp_path):
    done = measure(draw(tmp_path / "lu.gds", strip(0, 25.1)))
    assert done.returncode == 1
    # the tie's pSD takes the strip's first 0.1 um
    assert figure(done, "LU.b") == pytest.approx(25, abs=0.003)


@pytest.mark.parametrize("corner, status", [(14, 0), (15, 1)])
def test_lu_b_measures_a_diagonal_as_euclidean(tmp_path, corner, status):
    boxes = tie(-1, -1, 0, 0) + [(ACTIV, (corner - 0.5, corner - 0.5, corner, corner))]
    done = measure(draw(tmp_path / "lu.gds", boxes))
    assert done.returncode == status, done.stdout
    assert figure(done, "LU.b") == pytest.approx(corner * 2 ** 0.5, abs=0.003)


# A halved or doubled distance, or a database unit taken as 1 nm, moves one of the pair across
# the limit and both figures off their values.
@pytest.mark.parametrize("dbu", [0.0005, 0.001, 0.005])
@pytest.mark.parametrize("far, status", [(15, 0), (30, 1)])
def test_lu_b_scale(tmp_path, dbu, far, status):
    done = measure(draw(tmp_path / "lu.gds", strip(far - 2, far), dbu=dbu))
    assert done.returncode == status, done.stdout
    assert figure(done, "LU.b") == pytest.approx(far, abs=0.002 + 2 * dbu)


@pytest.mark.parametrize("hole, status", [(39, 0), (41, 1)])
def test_lu_b_finds_the_worst_point_inside_a_guard_ring(tmp_path, hole, status):
    inner = (60 - hole) / 2
    ring = [(inner, 0, 60 - inner, inner), (inner, 60 - inner, 60 - inner, 60),
            (0, 0, inner, 60), (60 - inner, 0, 60, 60)]
    boxes = [(layer, box) for box in ring for layer in (ACTIV, PSD)]
    boxes += [(CONT, (1, 1, 1.16, 1.16)), (ACTIV, (29, 29, 31, 31))]
    done = measure(draw(tmp_path / "lu.gds", boxes))
    assert done.returncode == status, done.stdout
    assert figure(done, "LU.b") == pytest.approx(hole / 2, abs=0.003)


def test_lu_b_leaves_n_plus_in_nwell_alone(tmp_path):
    boxes = strip(4, 5) + [(ACTIV, (49, 0, 50, 1)), (NWELL, (45, -5, 55, 5))]
    done = measure(draw(tmp_path / "lu.gds", boxes))
    assert done.returncode == 0, done.stdout
    assert figure(done, "LU.b") == pytest.approx(5, abs=0.003)


def test_lu_b_takes_no_p_plus_in_nwell_as_a_tie(tmp_path):
    boxes = strip(4, 5) + [(NWELL, (-2, -1, 0.5, 2))]
    done = measure(draw(tmp_path / "lu.gds", boxes))
    assert done.returncode == 1
    assert "no substrate tie" in done.stdout


def test_lu_b_takes_no_uncontacted_p_plus_as_a_tie(tmp_path):
    boxes = tie(-1, 0, 0, 1, contact=False) + [(ACTIV, (4, 0, 5, 1))]
    done = measure(draw(tmp_path / "lu.gds", boxes))
    assert done.returncode == 1
    assert "no substrate tie" in done.stdout


def test_lu_b_without_n_plus_says_so(tmp_path):
    done = measure(draw(tmp_path / "lu.gds", tie(-1, 0, 0, 1)))
    assert done.returncode == 0
    assert "LU.b no N+ area outside NWell" in done.stdout


# wide-line spacing: a wide line and a narrow neighbour beside its right edge over the given run
def beside(layer, width, space, run, neighbour=0.2):
    length = run + 2
    return [(METALS[layer], (0, 0, width, length)),
            (METALS[layer], (width + space, length - run, width + space + neighbour, length + 2))]


WIDE_CASES = [
    ("M1.e", "Metal1", 1.0, 0.23, 3.0, 0),
    ("M1.e", "Metal1", 1.0, 0.21, 3.0, 1),
    ("M1.e", "Metal1", 1.0, 0.21, 1.01, 1),
    ("M1.e", "Metal1", 0.31, 0.21, 3.0, 1),
    ("M2.e", "Metal2", 0.5, 0.25, 3.0, 0),
    ("M2.e", "Metal2", 0.5, 0.23, 3.0, 1),
    ("M3.e", "Metal3", 0.5, 0.25, 3.0, 0),
    ("M3.e", "Metal3", 0.5, 0.23, 3.0, 1),
    ("M4.e", "Metal4", 0.5, 0.25, 3.0, 0),
    ("M4.e", "Metal4", 0.5, 0.23, 3.0, 1),
    ("M5.e", "Metal5", 0.5, 0.25, 1.01, 0),
    ("M5.e", "Metal5", 0.5, 0.23, 1.01, 1),
    ("M2.e", "Metal2", 0.4, 0.23, 3.0, 1),
    ("M1.f", "Metal1", 11.0, 0.61, 12.0, 0),
    ("M1.f", "Metal1", 11.0, 0.59, 12.0, 1),
    ("M3.f", "Metal3", 11.0, 0.61, 10.01, 0),
    ("M3.f", "Metal3", 11.0, 0.59, 10.01, 1),
]


@pytest.mark.parametrize("rule, layer, width, space, run, status", WIDE_CASES)
def test_wide_line_space(tmp_path, rule, layer, width, space, run, status):
    done = measure(draw(tmp_path / "wide.gds", beside(layer, width, space, run)))
    assert done.returncode == status, done.stdout
    assert figure(done, rule) == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("space, status", [(5.1, 0), (4.9, 1)])
def test_topmetal2_wide_line_space(tmp_path, space, status):
    done = measure(draw(tmp_path / "wide.gds", beside("TopMetal2", 6.0, space, 60.0, neighbour=2.0)))
    assert done.returncode == status, done.stdout
    assert figure(done, "TM2.bR") == pytest.approx(space, abs=1e-6)


# below the width or the run that the rule names, the same space passes
@pytest.mark.parametrize("rule, layer, width, space, run, neighbour", [
    ("M1.e", "Metal1", 1.0, 0.21, 0.99, 0.2),
    ("M1.e", "Metal1", 1.0, 0.21, 1.0, 0.2),
    ("M1.e", "Metal1", 0.30, 0.21, 3.0, 0.2),
    ("M2.e", "Metal2", 0.39, 0.23, 3.0, 0.2),
    ("M1.f", "Metal1", 11.0, 0.59, 9.99, 0.2),
    ("M4.f", "Metal4", 10.0, 0.59, 12.0, 0.2),
    ("TM2.bR", "TopMetal2", 6.0, 4.9, 49.0, 2.0),
    ("TM2.bR", "TopMetal2", 5.0, 4.9, 60.0, 2.0),
])
def test_wide_line_space_outside_the_rule_passes(tmp_path, rule, layer, width, space, run, neighbour):
    done = measure(draw(tmp_path / "wide.gds", beside(layer, width, space, run, neighbour)))
    assert done.returncode == 0, done.stdout
    assert re.search(rf"^{re.escape(rule)} {layer} no ", done.stdout, re.M), done.stdout


def test_topmetal2_under_ind_is_no_wide_line(tmp_path):
    boxes = beside("TopMetal2", 6.0, 4.9, 60.0, neighbour=2.0) + [(IND, (-1, -1, 7, 65))]
    done = measure(draw(tmp_path / "wide.gds", boxes))
    assert done.returncode == 0, done.stdout
    assert "TM2.bR TopMetal2 no wide line" in done.stdout


@pytest.mark.parametrize("dbu", [0.0005, 0.005])
@pytest.mark.parametrize("space, status", [(0.23, 0), (0.21, 1)])
def test_wide_line_space_scale(tmp_path, dbu, space, status):
    done = measure(draw(tmp_path / "wide.gds", beside("Metal1", 1.0, space, 3.0), dbu=dbu))
    assert done.returncode == status, done.stdout
    assert figure(done, "M1.e") == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("notch, status", [(0.23, 0), (0.21, 1)])
def test_wide_line_space_inside_one_polygon(tmp_path, notch, status):
    metal = METALS["Metal1"]
    boxes = [(metal, (0, 0, 3, 1)), (metal, (0, 1, 1, 4)), (metal, (1 + notch, 1, 3, 4))]
    done = measure(draw(tmp_path / "notch.gds", boxes))
    assert done.returncode == status, done.stdout
    assert figure(done, "M1.e") == pytest.approx(notch, abs=1e-6)


# inputs that must fail
def test_a_missing_file_fails(tmp_path):
    done = measure(tmp_path / "absent.gds")
    assert done.returncode == 2 and "no such file" in done.stderr


def test_a_file_that_is_not_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file\n" * 8)
    done = measure(path)
    assert done.returncode == 2 and "cannot read" in done.stderr


def test_a_truncated_file_fails(tmp_path):
    path = draw(tmp_path / "whole.gds", beside("Metal1", 1.0, 0.23, 3.0))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    done = measure(cut)
    assert done.returncode == 2, done.stdout


def test_an_empty_cell_fails(tmp_path):
    done = measure(draw(tmp_path / "empty.gds", []))
    assert done.returncode == 2 and "empty" in done.stderr


def test_a_layout_without_cells_fails(tmp_path):
    done = measure(draw(tmp_path / "none.gds", [], names=()))
    assert done.returncode == 2, done.stdout


def test_a_missing_top_cell_fails(tmp_path):
    done = measure(draw(tmp_path / "lu.gds", strip(4, 5)), "fc_core")
    assert done.returncode == 2 and "no cell fc_core" in done.stderr


def test_two_top_cells_need_a_name(tmp_path):
    path = draw(tmp_path / "two.gds", strip(4, 5), names=("first", "second"))
    assert measure(path).returncode == 2
    done = measure(path, "second")
    assert done.returncode == 0, done.stdout
    assert figure(done, "LU.b") == pytest.approx(5, abs=0.003)
