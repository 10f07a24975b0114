import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import ties

FAULTS = ROOT / "tests" / "faults"


# p+ ties and N+ Activ as boxes in um, written as one top cell
def cell_with(path, ties_um, nplus_um, nwell_um=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    for layer, boxes in [(ties.ACTIV, list(ties_um) + list(nplus_um)), (ties.PSD, ties_um), (ties.NWELL, nwell_um)]:
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def test_farthest_point_of_one_shape_is_measured_not_its_nearest(tmp_path):
    path = cell_with(tmp_path / "probe.gds", [(0, 0, 1, 1)], [(5, 0, 26, 1)])
    lines, passed = ties.check(path, 20.0)
    assert not passed
    assert "farthest N+ Activ 25.00 um" in lines[0]
    assert "beyond 20 um: x 21.00 to 26.00" in lines[1]


def test_corner_distance_is_euclidean(tmp_path):
    path = cell_with(tmp_path / "probe.gds", [(0, 0, 1, 1)], [(13, 13, 15, 15)])
    lines, passed = ties.check(path, 20.0)
    assert passed
    assert f"farthest N+ Activ {14 * 2 ** 0.5:.2f} um" in lines[0]


def test_nplus_in_a_well_is_not_judged(tmp_path):
    path = cell_with(tmp_path / "probe.gds", [(0, 0, 1, 1)], [(40, 0, 41, 1)], [(39, -1, 42, 2)])
    lines, passed = ties.check(path, 20.0)
    assert passed
    assert lines == ["ties probe: no N+ Activ outside NWell"]


def test_nplus_without_a_tie_fails(tmp_path):
    path = cell_with(tmp_path / "probe.gds", [], [(0, 0, 1, 1)])
    lines, passed = ties.check(path, 20.0)
    assert not passed
    assert "no substrate tie: fail" in lines[0]


def test_missing_file_fails(tmp_path):
    lines, passed = ties.check(str(tmp_path / "absent.gds"), 20.0)
    assert not passed
    assert "cannot read" in lines[0]


def test_limit_is_the_kits_lu_b():
    assert ties.kit_limit() == 20.0


def drawn(tmp_path, patch=None):
    work = tmp_path / "tree"
    (work / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "draw.py", work / "layout" / "draw.py")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=work, check=True, capture_output=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, "layout/draw.py", "gds"], cwd=work, check=True, capture_output=True)
    return str(work / "gds" / "almos_fold.gds")


def test_fold_cell_as_drawn_passes(tmp_path):
    lines, passed = ties.check(drawn(tmp_path), ties.kit_limit())
    assert passed, lines


def test_planted_fault_no_sink_strip_is_caught(tmp_path):
    lines, passed = ties.check(drawn(tmp_path, "no_sink_strip.patch"), ties.kit_limit())
    assert not passed
    assert "almos_fold: farthest N+ Activ" in lines[0]
    assert len(lines) > 1
