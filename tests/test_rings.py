import klayout.db as kdb
import pytest

from olicap import kits
from olicap.checks import rings
from olicap.primitives import guard_ring
from tests.cases import ring_cases as cases

RING_LAYERS = ["tap", "psdm", "li1", "met1", "licon", "mcon"]
UNIT_LAYERS = ["capm", "met3", "met4", "via3", "via2"]
SG13G2_RING_LAYERS = ["Activ", "pSD", "Metal1", "Cont"]
SG13G2_UNIT_LAYERS = ["MIM", "Metal5", "TopMetal1", "Vmim", "TopVia1", "Via4"]


@pytest.fixture
def msb(built, tmp_path):
    return cases.copy_cell(built / "gds" / "mim_msb.gds", tmp_path)


@pytest.fixture
def ring(built, tmp_path):
    return cases.copy_cell(built / "gds" / "guard_ring.gds", tmp_path)


@pytest.mark.parametrize("name", ["mim_msb", "mim_lsb", "guard_ring", "pair_id_n", "pair_id_p", "pair_cc_n",
                                  "pair_cc_p", "mirror_n", "nfet_3f", "pfet_4f", "sar_comparator", "sar_dac",
                                  "sar_bootstrap"])
def test_clean_cells_pass(built, name):
    assert rings.check(built / "gds" / f"{name}.gds") == []


def test_main_passes_clean_cells(built, capsys):
    cells = sorted((built / "gds").glob("*.gds"))
    assert rings.main([str(path) for path in cells]) == 0
    assert capsys.readouterr().out.count("PASS") == len(cells) == 13


# guard ring

def test_ring_with_a_gap_fails(ring):
    cases.erase(ring, (5.0, -0.5, 5.5, 0.6), RING_LAYERS)
    assert any("no closed ptap ring" in problem for problem in rings.check(ring))


def test_metal_gap_alone_fails(ring):
    cases.erase(ring, (-0.1, 5.0, 0.6, 5.3), ["met1"])
    assert rings.check(ring) == ["met1 over the tap ring is not closed"]


def test_device_outside_ring_fails(ring):
    cases.add_box(ring, "diff", (12.0, 1.0, 13.0, 2.0))
    assert any("outside the guard ring" in problem for problem in rings.check(ring))


def test_device_inside_ring_passes(ring):
    cases.add_box(ring, "diff", (3.0, 3.0, 5.0, 5.0))
    assert rings.check(ring) == []


def _bottom_licons(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.layer(66, 44))
    return sorted((box for box in (shape.dbbox() for shape in shapes.each()) if box.bottom < 0.41), key=lambda box: box.left)


@pytest.mark.parametrize("gap, fails", [(2.01, True), (1.99, False)])
def test_contact_reach_limit(ring, gap, fails):
    # open a window of about 3 um in the bottom side's contacts, then put one back at gap um
    licons = _bottom_licons(ring)
    first = licons[3]
    last = next(box for box in licons if box.left > first.right + 3.0)
    cases.drop_inside(ring, (first.right + 0.01, -0.1, last.left - 0.01, 0.5), ["licon"])
    left = first.right + gap
    cases.add_box(ring, "licon", (left, first.bottom, left + 0.17, first.top))
    problems = rings.check(ring)
    assert bool(problems) == fails
    if fails:
        assert all("no licon within 1.0 um" in problem for problem in problems)


# dummy ring

def _drop_unit(gds, row, column):
    box = cases.unit_box(gds, row, column)
    cases.drop_inside(gds, (box.left - 0.2, box.bottom - 0.7, box.right + 0.2, box.top + 0.2), UNIT_LAYERS)


def test_dummy_missing_at_corner_fails(msb):
    _drop_unit(msb, 0, 0)
    assert rings.check(msb) == ["no dummy unit at row 0 column 0"]


def test_dummy_missing_mid_edge_fails(msb):
    _drop_unit(msb, 9, 5)
    assert rings.check(msb) == ["no dummy unit at row 9 column 5"]


def test_whole_side_missing_fails(msb):
    for row in range(10):
        _drop_unit(msb, row, 0)
    assert "units stand in 9 columns, 10 declared" in rings.check(msb)


def test_edge_unit_with_floating_top_fails(msb):
    box = cases.unit_box(msb, 0, 4)
    cases.drop_inside(msb, (box.right - 0.45, box.bottom - 0.45, box.right - 0.15, box.bottom - 0.15), ["via3"])
    assert rings.check(msb) == ["the unit at row 0 column 4 is not a dummy: its plates are on different nets"]


def test_dummy_on_another_net_fails(msb):
    cases.rewrite_declaration(msb, lambda declaration: declaration["dummy_ring"].update(reference="VSS"))
    problems = rings.check(msb)
    assert len(problems) == 36 and all("not VSS" in problem for problem in problems)


def test_wrong_grid_declared_fails(msb):
    cases.rewrite_declaration(msb, lambda declaration: declaration["dummy_ring"].update(rows=11))
    assert rings.check(msb) == ["units stand in 10 rows, 11 declared"]


# inputs

def test_cell_declaring_nothing_fails(msb):
    cases.rewrite_declaration(msb, lambda declaration: declaration.pop("dummy_ring"))
    assert rings.check(msb) == ["the cell declares neither a guard ring nor a dummy ring"]


def test_missing_declaration_fails(msb, capsys):
    msb.with_suffix(".json").unlink()
    assert rings.main([str(msb)]) == 1
    assert "no readable declaration" in capsys.readouterr().out


def test_garbled_declaration_fails(msb):
    msb.with_suffix(".json").write_text("{ not json")
    with pytest.raises(rings.RingError, match="no readable declaration"):
        rings.check(msb)


def test_unknown_kit_fails(msb):
    cases.rewrite_declaration(msb, lambda declaration: declaration.update(kit="nokit"))
    with pytest.raises(rings.RingError, match="unknown kit 'nokit'"):
        rings.check(msb)


def test_missing_gds_fails(msb, capsys):
    msb.unlink()
    assert rings.main([str(msb)]) == 1
    assert "no such file" in capsys.readouterr().out


def test_garbled_gds_fails(msb):
    msb.write_bytes(b"\x00\x06\x00\x02garbage" * 20)
    with pytest.raises(rings.RingError, match="can't be read as GDS"):
        rings.check(msb)


def test_other_top_cell_fails(msb):
    cases.rewrite_declaration(msb, lambda declaration: declaration.update(cell="mim_lsb"))
    with pytest.raises(rings.RingError, match="declared 'mim_lsb'"):
        rings.check(msb)


# SG13G2

@pytest.fixture
def sg13g2_msb(built_sg13g2, tmp_path):
    return cases.copy_cell(built_sg13g2 / "gds" / "mim_msb.gds", tmp_path)


@pytest.fixture
def sg13g2_ring(built_sg13g2, tmp_path):
    return cases.copy_cell(built_sg13g2 / "gds" / "guard_ring.gds", tmp_path)


@pytest.mark.parametrize("name", ["mim_msb", "mim_lsb", "guard_ring"])
def test_sg13g2_clean_cells_pass(built_sg13g2, name):
    assert rings.check(built_sg13g2 / "gds" / f"{name}.gds") == []


def test_sg13g2_ring_with_a_gap_fails(sg13g2_ring):
    cases.erase(sg13g2_ring, (5.0, -0.5, 5.5, 0.6), SG13G2_RING_LAYERS)
    assert any("no closed ptap ring" in problem for problem in rings.check(sg13g2_ring))


def test_sg13g2_metal_gap_alone_fails(sg13g2_ring):
    cases.erase(sg13g2_ring, (-0.1, 5.0, 0.5, 5.3), ["Metal1"])
    assert rings.check(sg13g2_ring) == ["Metal1 over the tap ring is not closed"]


@pytest.mark.parametrize("layer, box, fails", [
    ("Activ", (12.0, 1.0, 13.0, 2.0), True),
    ("GatPoly", (-3.0, 4.0, -2.5, 6.0), True),
    ("Activ", (3.0, 3.0, 5.0, 5.0), False),
    ("GatPoly", (4.0, 2.0, 4.5, 6.0), False),
])
def test_sg13g2_devices_against_the_ring(sg13g2_ring, layer, box, fails):
    cases.add_box(sg13g2_ring, layer, box)
    problems = rings.check(sg13g2_ring)
    assert bool(problems) == fails
    if fails:
        assert all("outside the guard ring" in problem for problem in problems)


def test_sg13g2_ntap_ring_is_n_plus_active_in_the_well(tmp_path):
    guard_ring.generate(kits.load("sg13g2"), "ring_n", kind="ntap").write(tmp_path, tmp_path)
    gds = tmp_path / "ring_n.gds"
    assert rings.check(gds) == []
    cases.add_box(gds, "pSD", (5.0, -0.5, 5.5, 1.2))
    assert any("no closed ntap ring" in problem for problem in rings.check(gds))


def _sg13g2_window(gds, row, column, size=10):
    # a dummy's tie reaches about 2.1 um beyond its capacitor towards the outside, and its bottom
    # plate 1.15 um below it
    box = cases.unit_box(gds, row, column)
    reach = {side: 0.7 for side in ("left", "bottom", "right", "top")}
    reach["bottom"] = 1.3
    if row == 0:
        reach["bottom"] = 2.2
    elif row == size - 1:
        reach["top"] = 2.2
    elif column == 0:
        reach["left"] = 2.2
    else:
        reach["right"] = 2.2
    return box.left - reach["left"], box.bottom - reach["bottom"], box.right + reach["right"], box.top + reach["top"]


def _drop_sg13g2_unit(gds, row, column):
    cases.drop_inside(gds, _sg13g2_window(gds, row, column), SG13G2_UNIT_LAYERS)


def test_sg13g2_dummy_missing_at_corner_fails(sg13g2_msb):
    _drop_sg13g2_unit(sg13g2_msb, 0, 0)
    assert rings.check(sg13g2_msb) == ["no dummy unit at row 0 column 0"]


def test_sg13g2_dummy_missing_mid_edge_fails(sg13g2_msb):
    _drop_sg13g2_unit(sg13g2_msb, 9, 5)
    assert rings.check(sg13g2_msb) == ["no dummy unit at row 9 column 5"]


def test_sg13g2_whole_side_missing_fails(sg13g2_msb):
    for column in range(10):
        _drop_sg13g2_unit(sg13g2_msb, 9, column)
    assert "units stand in 9 rows, 10 declared" in rings.check(sg13g2_msb)


@pytest.mark.parametrize("cut, row, column", [("TopVia1", 0, 4), ("Vmim", 5, 0)])
def test_sg13g2_dummy_with_an_open_plate_fails(sg13g2_msb, cut, row, column):
    cases.drop_inside(sg13g2_msb, _sg13g2_window(sg13g2_msb, row, column), [cut])
    assert rings.check(sg13g2_msb) == [f"the unit at row {row} column {column} is not a dummy: its plates are on different nets"]


def test_sg13g2_dummy_on_another_net_fails(sg13g2_msb):
    cases.rewrite_declaration(sg13g2_msb, lambda declaration: declaration["dummy_ring"].update(reference="VSS"))
    problems = rings.check(sg13g2_msb)
    assert len(problems) == 36 and all("not VSS" in problem for problem in problems)
