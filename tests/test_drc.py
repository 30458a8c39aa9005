"""The project's own rule checks on SG13G2"""

import math

import klayout.db as db
import pytest

from scavolt import layout
from scavolt.drc import CheckError, LAYERS, lu_b, wide_metal
from conftest import ROOT

NOT_A_LAYOUT = ROOT / "tests" / "cases" / "drc" / "not_a_layout.txt"


def write(path, shapes):
    """A GDS of one top cell from (layer name, left, bottom, right, top) boxes in nm."""
    drawn = db.Layout()
    drawn.dbu = 0.001
    top = drawn.create_cell("case")
    for name, *box in shapes:
        top.shapes(drawn.layer(*LAYERS[name])).insert(db.Box(*box))
    drawn.write(str(path))
    return path


def tie(left, bottom, right, top):
    """A contacted pSD tie in PWell."""
    return [("Activ", left, bottom, right, top), ("pSD", left - 30, bottom - 30, right + 30, top + 30),
            ("Cont", left + 70, bottom + 70, left + 230, bottom + 230)]


def lines():
    found = []
    return found.append, found


# LU.b

@pytest.mark.parametrize("far, status", [(20000, 0), (20005, 1)])
def test_lu_b_at_the_limit_and_one_step_past(tmp_path, far, status):
    print(f"checking N+ whose far edge lies {far / 1000:.3f} um from the tie")
    case = write(tmp_path / "lu_b.gds", tie(0, 0, 1000, 1000) + [("Activ", 5000, 100, far + 1000, 900)])
    say, printed = lines()
    assert lu_b.check(case, say=say) == status
    assert f"worst distance {far / 1000:.3f} um" in printed[-1]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_lu_b_reports_the_greater_of_two_distances(tmp_path, order):
    print(f"checking two N+ areas at 12 and 15 um, drawn {order}")
    near, far = ("Activ", 2000, 100, 13000, 900), ("Activ", 100, -15000, 900, -14000)
    shapes = [near, far] if order == "near first" else [far, near]
    case = write(tmp_path / "lu_b.gds", tie(0, 0, 1000, 1000) + shapes)
    say, printed = lines()
    assert lu_b.check(case, say=say) == 0
    assert "worst distance 15.000 um at (0.500, -15.000) um" in printed[-1]


def test_lu_b_diagonal_distance_against_a_hand_calculation(tmp_path):
    # The far corner of the N+ box lies 3 um right of and 4 um above the tie's corner: 5 um by hand
    case = write(tmp_path / "lu_b.gds", tie(0, 0, 1000, 1000) + [("Activ", 3500, 4500, 4000, 5000)])
    n_plus, ties = lu_b.areas(*lu_b.read(case))
    distance, _ = lu_b.worst(n_plus, ties)
    print(f"measured {distance} nm against {math.hypot(3000, 4000):.1f} nm by hand")
    assert abs(distance - math.hypot(3000, 4000)) <= 2


def test_lu_b_ignores_n_plus_inside_nwell(tmp_path):
    print("checking that an N+ well tie in NWell far from the substrate tie is not measured")
    shapes = tie(0, 0, 1000, 1000) + [("Activ", 2000, 0, 2500, 1000), ("NWell", 29000, -1000, 41000, 2000), ("Activ", 30000, 0, 40000, 1000)]
    say, printed = lines()
    assert lu_b.check(write(tmp_path / "lu_b.gds", shapes), say=say) == 0
    assert "worst distance 1.500 um" in printed[-1]


@pytest.mark.parametrize("shapes, message", [
    ([("pSD", 0, 0, 1000, 1000), ("Cont", 100, 100, 260, 260)], "no Activ"),
    ([("Activ", 0, 0, 1000, 1000), ("Cont", 100, 100, 260, 260)], "no pSD"),
    ([("Activ", 0, 0, 1000, 1000), ("pSD", -30, -30, 1030, 1030), ("Activ", 2000, 0, 3000, 1000)], "no Cont"),
    ([("Activ", 0, 0, 1000, 1000), ("pSD", -30, -30, 1030, 1030), ("Activ", 2000, 0, 3000, 1000), ("Cont", 5000, 100, 5160, 260)],
     "no substrate tie"),
    (tie(0, 0, 1000, 1000), "nothing to measure")])
def test_lu_b_refuses_a_layout_it_cannot_measure(tmp_path, shapes, message):
    print(f"checking a layout with {message}")
    with pytest.raises(CheckError, match=message):
        lu_b.check(write(tmp_path / "lu_b.gds", shapes), say=print)


def test_lu_b_refuses_a_file_that_is_not_gds(capsys):
    print(f"checking {NOT_A_LAYOUT.name}")
    assert lu_b.main([str(NOT_A_LAYOUT)]) == 2
    assert "not a layout that KLayout can read" in capsys.readouterr().err


def test_lu_b_on_the_sg13g2_bitcell(project):
    path, _ = layout.draw("p10t", "ihp-sg13g2", project)
    say, printed = lines()
    assert lu_b.check(path, say=say) == 0
    print(printed[-1])
    distance = float(printed[-1].split("worst distance ")[1].split(" um")[0])
    assert 0 < distance < 5


# Wide metal

def pair(metal, width, space, run, neighbour=200, length=None):
    """A line of the width and, above it, a neighbour of the given width at the space, the two overlapping over the run."""
    length = length or run + 4000
    return [(metal, 0, 0, length, width), (metal, 2000, width + space, 2000 + run, width + space + neighbour)]


CASES = [
    ("Metal1 0.305 um line, 0.215 um space", pair("Metal1", 305, 215, 1005), 1, "M1.e", -5),
    ("Metal1 0.305 um line, 0.22 um space", pair("Metal1", 305, 220, 1005), 0, "M1.e", 0),
    ("Metal1 0.3 um line, 0.215 um space", pair("Metal1", 300, 215, 1005), 0, None, None),
    ("Metal2 0.4 um line, 0.235 um space, 1.005 um run", pair("Metal2", 400, 235, 1005), 1, "M2.e", -5),
    ("Metal2 0.4 um line, 0.24 um space, 1.005 um run", pair("Metal2", 400, 240, 1005), 0, "M2.e", 0),
    ("Metal2 0.4 um line, 0.235 um space, 1 um run", pair("Metal2", 400, 235, 1000), 0, None, None),
    ("Metal2 0.39 um line, 0.235 um space", pair("Metal2", 390, 235, 1005), 0, None, None),
    ("Metal2 0.395 um line, 0.235 um space", pair("Metal2", 395, 235, 1005), 1, "M2.e", -5),
    ("Metal3 0.4 um line, 0.235 um space", pair("Metal3", 400, 235, 1005), 1, "M3.e", -5),
    ("Metal4 0.4 um line, 0.235 um space", pair("Metal4", 400, 235, 1005), 1, "M4.e", -5),
    ("Metal5 0.4 um line, 0.24 um space", pair("Metal5", 400, 240, 1005), 0, "M5.e", 0),
    ("Metal2 10.005 um line, 0.595 um space, 10.005 um run", pair("Metal2", 10005, 595, 10005), 1, "M2.f", -5),
    ("Metal2 10.005 um line, 0.6 um space, 10.005 um run", pair("Metal2", 10005, 600, 10005), 0, "M2.f", 0),
    ("Metal2 10 um line, 0.595 um space, 10.005 um run", pair("Metal2", 10000, 595, 10005), 0, "M2.e", 355),
    ("Metal2 10.005 um line, 0.595 um space, 10 um run", pair("Metal2", 10005, 595, 10000), 0, "M2.e", 355),
    ("Metal1 10.005 um line, 0.595 um space, 10.005 um run", pair("Metal1", 10005, 595, 10005), 1, "M1.f", -5),
    ("TopMetal2 5.005 um line, 4.995 um space, 50.005 um run", pair("TopMetal2", 5005, 4995, 50005, 2000), 1, "TM2.bR", -5),
    ("TopMetal2 5.005 um line, 5 um space, 50.005 um run", pair("TopMetal2", 5005, 5000, 50005, 2000), 0, "TM2.bR", 0),
    ("TopMetal2 5.005 um line, 4.995 um space, 50 um run", pair("TopMetal2", 5005, 4995, 50000, 2000), 0, None, None),
    ("TopMetal2 5 um line, 4.995 um space, 50.005 um run", pair("TopMetal2", 5000, 4995, 50005, 2000), 0, None, None),
]


@pytest.mark.parametrize("name, shapes, status, rule, margin", CASES, ids=[case[0] for case in CASES])
def test_wide_metal_at_each_limit(tmp_path, name, shapes, status, rule, margin):
    print(f"checking {name}")
    say, printed = lines()
    assert wide_metal.check(write(tmp_path / "wide.gds", shapes), say=say) == status
    if rule is None:
        assert printed[-1].endswith("nothing fails")
    else:
        assert f"least margin {margin / 1000:.3f} um ({rule})" in printed[-1]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_wide_metal_reports_the_least_of_two_margins(tmp_path, order):
    print(f"checking neighbours at 0.25 and 0.30 um beside a 0.4 um Metal2 line, drawn {order}")
    near, far = ("Metal2", 1000, 650, 3000, 850), ("Metal2", 4000, -500, 6000, -300)
    shapes = [("Metal2", 0, 0, 8000, 400)] + ([near, far] if order == "near first" else [far, near])
    say, printed = lines()
    assert wide_metal.check(write(tmp_path / "wide.gds", shapes), say=say) == 0
    assert "least margin 0.010 um (M2.e) at (2." in printed[-1] and ", 0.525) um" in printed[-1]


def test_wide_metal_margin_against_a_hand_calculation(tmp_path):
    # A 0.3 um space beside a 0.5 um Metal3 line, against the 0.24 um of M3.e: 0.06 um by hand
    say, printed = lines()
    assert wide_metal.check(write(tmp_path / "wide.gds", pair("Metal3", 500, 300, 3000)), say=say) == 0
    print(printed[-1])
    assert f"least margin {(300 - 240) / 1000:.3f} um (M3.e)" in printed[-1]


def test_wide_metal_refuses_a_layout_without_metal(tmp_path):
    print("checking a layout with Activ alone")
    with pytest.raises(CheckError, match="no metal layer"):
        wide_metal.check(write(tmp_path / "wide.gds", [("Activ", 0, 0, 1000, 1000)]), say=print)


def test_wide_metal_refuses_a_file_that_is_not_gds(capsys):
    print(f"checking {NOT_A_LAYOUT.name}")
    assert wide_metal.main([str(NOT_A_LAYOUT)]) == 2
    assert "not a layout that KLayout can read" in capsys.readouterr().err


def test_wide_metal_on_the_sg13g2_bitcell(project):
    path, _ = layout.draw("p10t", "ihp-sg13g2", project)
    say, printed = lines()
    assert wide_metal.check(path, say=say) == 0
    print("\n".join(printed))
    assert "M2.e: no Metal2 line wider than 0.390 um" in printed
