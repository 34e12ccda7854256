"""Known-answer layouts for scripts/layout_rules.py."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
BIPOLAR = (26, 0)


def write(path, shapes):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for spec, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        values[name] = int(value)
    assert set(values) == {"lu_b_violations", "wide_metal_violations", "wide_metal_in_devices"}
    return values


def tie_and_nplus(distance, nwell=False):
    """A 1 um substrate tie at the origin and a 2 um N+ area whose far side is `distance` um away."""
    shapes = [
        (ACTIV, 0, 0, 1, 1),
        (PSD, -0.03, -0.03, 1.03, 1.03),
        (ACTIV, distance - 1, 0, distance + 1, 1),
    ]
    if nwell:
        shapes.append((NWELL, distance - 2, -1, distance + 2, 2))
    return shapes


def lines(spec, width, gap, run, other_width=None):
    """A line `width` wide and a second line `other_width` wide, `gap` apart over `run`."""
    other_width = width if other_width is None else other_width
    return [
        (spec, 0, 0, width, run),
        (spec, width + gap, 0, width + gap + other_width, run),
    ]


# LU.b

@pytest.mark.parametrize("distance, expected", [
    (15.0, 0),
    (25.0, 1),
    (19.99, 0),
    (20.0, 0),
    (20.01, 1),
])
def test_tie_distance(tmp_path, distance, expected):
    path = write(tmp_path / "lu.gds", tie_and_nplus(distance))
    assert figures(path)["lu_b_violations"] == expected


def test_part_of_an_area_beyond_reach(tmp_path):
    # a bar from 5 um to 30 um away, so only its far end is out of reach
    shapes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.03, -0.03, 1.03, 1.03), (ACTIV, 6, 0, 31, 1)]
    assert figures(write(tmp_path / "lu.gds", shapes))["lu_b_violations"] == 1


def test_diagonal_distance(tmp_path):
    # a far corner 14.1 um off along each axis is 19.94 um away, 14.2 um is 20.08 um away
    near = [(ACTIV, 0, 0, 1, 1), (PSD, -0.03, -0.03, 1.03, 1.03), (ACTIV, 14.8, 14.8, 15.1, 15.1)]
    far = [(ACTIV, 0, 0, 1, 1), (PSD, -0.03, -0.03, 1.03, 1.03), (ACTIV, 14.9, 14.9, 15.2, 15.2)]
    assert figures(write(tmp_path / "near.gds", near))["lu_b_violations"] == 0
    assert figures(write(tmp_path / "far.gds", far))["lu_b_violations"] == 1


def test_nplus_in_nwell_needs_no_substrate_tie(tmp_path):
    path = write(tmp_path / "lu.gds", tie_and_nplus(25.0, nwell=True))
    assert figures(path)["lu_b_violations"] == 0


def test_tie_in_nwell_is_no_substrate_tie(tmp_path):
    shapes = tie_and_nplus(15.0) + [(NWELL, -1, -1, 2, 2)]
    assert figures(write(tmp_path / "lu.gds", shapes))["lu_b_violations"] == 1


def test_no_tie_at_all(tmp_path):
    shapes = [(ACTIV, 0, 0, 2, 1), (ACTIV, 5, 0, 7, 1)]
    assert figures(write(tmp_path / "lu.gds", shapes))["lu_b_violations"] == 2


# space beside wide Metal1

@pytest.mark.parametrize("width, gap, run, expected", [
    (0.5, 0.2, 2.0, 1),
    (0.5, 0.22, 2.0, 0),
    (0.5, 0.215, 2.0, 1),
    (0.3, 0.2, 2.0, 0),
    (0.31, 0.2, 2.0, 1),
    (0.5, 0.2, 1.0, 0),
    (0.5, 0.2, 1.01, 1),
])
def test_metal1(tmp_path, width, gap, run, expected):
    # the neighbour is a narrow 0.2 um line, so only the first line can be wide
    path = write(tmp_path / "m1.gds", lines(METAL1, width, gap, run, other_width=0.2))
    assert figures(path)["wide_metal_violations"] == expected


# space beside wide Metal3, both tiers

@pytest.mark.parametrize("width, gap, run, expected", [
    (12.0, 0.5, 15.0, 1),
    (12.0, 0.6, 15.0, 0),
    (12.0, 0.59, 15.0, 1),
    (10.0, 0.5, 15.0, 0),
    (12.0, 0.5, 10.0, 0),
    (12.0, 0.5, 10.01, 1),
    (1.0, 0.23, 2.0, 1),
    (1.0, 0.24, 2.0, 0),
])
def test_metal3(tmp_path, width, gap, run, expected):
    path = write(tmp_path / "m3.gds", lines(METAL3, width, gap, run))
    assert figures(path)["wide_metal_violations"] == expected


def test_metal3_gap_that_breaks_both_tiers(tmp_path):
    path = write(tmp_path / "m3.gds", lines(METAL3, 12.0, 0.2, 15.0))
    assert figures(path)["wide_metal_violations"] == 2


def test_rules_stay_on_their_layer(tmp_path):
    # 0.31 um is wide on Metal1 but not on Metal3
    metal1 = write(tmp_path / "m1.gds", lines(METAL1, 0.31, 0.21, 2.0))
    metal3 = write(tmp_path / "m3.gds", lines(METAL3, 0.31, 0.21, 2.0))
    assert figures(metal1)["wide_metal_violations"] == 1
    assert figures(metal3)["wide_metal_violations"] == 0


def write_with_device(path, device_shapes, own_shapes, device_name="npn13G2$1"):
    """A GDS whose top cell draws `own_shapes` and places a cell `device_name` that draws
    `device_shapes`, each a (layer, x1, y1, x2, y2) box in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    device = layout.create_cell(device_name)
    for cell, shapes in ((device, device_shapes), (top, own_shapes)):
        for spec, x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(10.0, 0.0)))
    layout.write(str(path))
    return path


def test_gap_between_the_shapes_of_a_device_cell_is_counted_apart(tmp_path):
    device = lines(METAL1, 0.7, 0.2, 1.5) + [(BIPOLAR, -1, -1, 2.4, 2.5)]
    values = figures(write_with_device(tmp_path / "npn.gds", device, []))
    assert values["wide_metal_violations"] == 0
    assert values["wide_metal_in_devices"] == 1


def test_gap_in_a_cell_of_ours_that_draws_the_marker_counts(tmp_path):
    device = lines(METAL1, 0.7, 0.2, 1.5) + [(BIPOLAR, -1, -1, 2.4, 2.5)]
    values = figures(write_with_device(tmp_path / "npn.gds", device, [], device_name="unit"))
    assert values["wide_metal_violations"] == 1
    assert values["wide_metal_in_devices"] == 0


@pytest.mark.parametrize("gap, expected", [(0.2, 1), (0.22, 0)])
def test_own_line_beside_a_device_cell_counts(tmp_path, gap, expected):
    # a 0.7 um strap in the device cell and a 0.355 um line of ours `gap` beside it, inside its marker
    device = [(METAL1, 0, 0, 0.7, 1.5), (BIPOLAR, -1, -1, 2.4, 2.5)]
    own = [(METAL1, 10.7 + gap, 0, 11.055 + gap, 1.5)]
    values = figures(write_with_device(tmp_path / "npn.gds", device, own))
    assert values["wide_metal_violations"] == expected
    assert values["wide_metal_in_devices"] == 0


def test_gap_under_a_marker_of_our_own_counts(tmp_path):
    shapes = lines(METAL1, 0.7, 0.2, 1.5) + [(BIPOLAR, -1, -1, 2.4, 2.5)]
    values = figures(write(tmp_path / "npn.gds", shapes))
    assert values["wide_metal_violations"] == 1
    assert values["wide_metal_in_devices"] == 0


def test_gap_leaving_a_bipolar_device_counts(tmp_path):
    shapes = lines(METAL1, 0.7, 0.2, 1.5) + [(BIPOLAR, -1, -1, 0.8, 2.5)]
    values = figures(write(tmp_path / "npn.gds", shapes))
    assert values["wide_metal_violations"] == 1
    assert values["wide_metal_in_devices"] == 0


# space beside wide TopMetal2

@pytest.mark.parametrize("width, gap, run, expected", [
    (6.0, 4.0, 60.0, 1),
    (6.0, 5.0, 60.0, 0),
    (6.0, 4.99, 60.0, 1),
    (5.0, 4.0, 60.0, 0),
    (6.0, 4.0, 50.0, 0),
    (6.0, 4.0, 50.01, 1),
])
def test_topmetal2(tmp_path, width, gap, run, expected):
    path = write(tmp_path / "tm2.gds", lines(TOPMETAL2, width, gap, run, other_width=2.0))
    assert figures(path)["wide_metal_violations"] == expected


# inputs

def test_several_layouts(tmp_path):
    clean = write(tmp_path / "clean.gds", lines(METAL1, 0.5, 0.22, 2.0))
    broken = write(tmp_path / "broken.gds", tie_and_nplus(25.0) + lines(METAL1, 0.5, 0.2, 2.0))
    result = run(clean, broken)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"# {clean}", "lu_b_violations = 0", "wide_metal_violations = 0",
        "wide_metal_in_devices = 0",
        f"# {broken}", "lu_b_violations = 1", "wide_metal_violations = 1",
        "wide_metal_in_devices = 0",
    ]


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 10)
    result = run(path)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run(path).returncode != 0


def test_one_bad_layout_among_good_ones_fails(tmp_path):
    clean = write(tmp_path / "clean.gds", lines(METAL1, 0.5, 0.22, 2.0))
    assert run(clean, tmp_path / "absent.gds").returncode != 0


def test_netlist_must_hold_the_top_cell(tmp_path):
    path = write(tmp_path / "m1.gds", lines(METAL1, 0.5, 0.22, 2.0))
    good = tmp_path / "good.spice"
    good.write_text(".subckt top a b\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text(".subckt ref_filter a b\n.ends\n")
    assert run("--netlist", good, path).returncode == 0
    assert run("--netlist", other, path).returncode != 0
    assert run("--netlist", tmp_path / "absent.spice", path).returncode != 0


def test_no_layout_given_fails():
    assert run().returncode != 0
