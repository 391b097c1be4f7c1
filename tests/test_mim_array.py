import re

import klayout.db as kdb
import pytest

from olicap import build, kits
from olicap.checks import rings
from olicap.primitives import mim_array

KIT = kits.load("sky130")


def centroid(grid, group):
    places = [(row, column) for row, line in enumerate(grid) for column, value in enumerate(line) if value == group]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


@pytest.mark.parametrize("weights, rows, columns", [([32, 16, 8, 4, 2, 1, 1], 8, 8), ([4, 2, 1, 1], 2, 4)])
def test_every_even_group_is_centred(weights, rows, columns):
    grid = mim_array.centroid_order(weights, rows, columns)
    for group, weight in enumerate(weights):
        assert sum(line.count(group) for line in grid) == weight
        if weight % 2 == 0:
            assert centroid(grid, group) == pytest.approx(((rows - 1) / 2, (columns - 1) / 2))


def test_odd_groups_sit_as_mirror_images():
    grid = mim_array.centroid_order([32, 16, 8, 4, 2, 1, 1], 8, 8)
    (first,) = [(row, column) for row in range(8) for column in range(8) if grid[row][column] == 5]
    assert grid[7 - first[0]][7 - first[1]] == 6


def test_odd_centre_unit_on_an_odd_grid():
    grid = mim_array.centroid_order([4, 4, 1], 3, 3)
    assert grid[1][1] == 2


@pytest.mark.parametrize("weights, rows, columns, message", [
    ([32, 16], 8, 8, "add up to 48"),
    ([2.5, 1.5], 2, 2, "positive integers"),
    ([0, 4], 2, 2, "positive integers"),
])
def test_bad_weights_fail(weights, rows, columns, message):
    with pytest.raises(ValueError, match=message):
        mim_array.centroid_order(weights, rows, columns)


def test_subcircuit_lists_each_unit_once_and_no_multiplier(built):
    text = (built / "spice" / "mim_msb.spice").read_text()
    assert ".subckt mim_msb TOP B32 B16 B8 B4 B2 B1 SPARE REF" in text
    units = re.findall(r"(?m)^XU\d+ TOP (\S+) sky130_fd_pr__cap_mim_m3_1 w=2 l=2$", text)
    assert {port: units.count(port) for port in set(units)} == dict(build.MSB_GROUPS)
    assert len(re.findall(r"(?m)^XD\d+ REF REF ", text)) == 36
    assert not re.search(r"(?i)\bm\s*=", text)


def test_unit_size_is_a_parameter(tmp_path):
    drawn = mim_array.generate(kits.load("sky130"), "mim_big", [("A", 2), ("B", 2)], 2, 2, unit=3.0)
    assert "w=3 l=3" in drawn.spice
    drawn.write(tmp_path, tmp_path)
    assert rings.check(tmp_path / "mim_big.gds") == []


def test_sky130_lsb_top_plate_joins_on_a_bus(tmp_path):
    (drawn,) = [cell for cell in build.cells("sky130") if cell.name == "mim_lsb"]
    capacitors = _shapes(drawn, "capm").merged()
    cuts = _shapes(drawn, "via3")
    assert all(cuts.inside(kdb.Region(unit)).count() == 1 for unit in capacitors.each())
    metal = _shapes(drawn, "met4").merged()
    pin = _shapes(drawn, "met4.pin")
    top = metal.interacting(pin)
    assert top.count() == 1 and pin.bbox().right > capacitors.bbox().right
    active = capacitors.interacting(top)
    assert active.count() == 8 and active.bbox() == capacitors.bbox().enlarged(-3600, -4000)
    plates = _shapes(drawn, "met3").merged()
    dummies = plates.not_interacting(active)
    assert dummies.count() == 16 and (top & dummies).is_empty()
    # one shield on each unit's own plate, one small pad on each dummy
    assert (metal - top).interacting(plates.interacting(active)).count() == 8
    assert (metal - top).interacting(dummies).count() == 16
    drawn.write(tmp_path, tmp_path)
    assert rings.check(tmp_path / "mim_lsb.gds") == []


@pytest.mark.parametrize("kit, rows, join, message", [
    ("sky130", 3, "bus", "serves two rows, not 3"),
    ("sg13g2", 2, "bus", "kit sg13g2 has no 'bus' join"),
    ("sky130", 2, "nojoin", "kit sky130 has no 'nojoin' join"),
])
def test_bus_join_needs_two_rows_and_its_keys(kit, rows, join, message):
    with pytest.raises(ValueError, match=message):
        mim_array.generate(kits.load(kit), "mim_small", [("A", 4), ("B", 4), ("C", 4)][:rows], rows, 4, join=join)


def test_corner_group_takes_the_upper_left_and_its_partner_the_lower_right():
    grid = mim_array.centroid_order([4, 2, 1, 1], 2, 4, corner=3)
    assert grid[1][0] == 3 and grid[0][3] == 2
    for group in (0, 1):
        assert centroid(grid, group) == pytest.approx((0.5, 1.5))


@pytest.mark.parametrize("weights, corner", [([4, 2, 2], 1), ([6, 2], 1)])
def test_corner_needs_a_single_unit_with_an_odd_partner(weights, corner):
    with pytest.raises(ValueError, match="the corner takes a group of one unit"):
        mim_array.centroid_order(weights, 2, 4, corner=corner)


def isolated_lsb(trim=0.0):
    return mim_array.generate(KIT, "lsb_isolated", [("B4", 4), ("B2", 2), ("B1", 1), ("SPLIT", 1)], 2, 4,
                              join="bus", isolated=("SPLIT",), trim=trim)


def test_isolated_group_leaves_upwards_off_the_tracks(tmp_path):
    drawn = isolated_lsb()
    labels = {text: box for text, box in _pins(drawn)}
    assert "SPLIT" not in {text for text, box in _pins(drawn, "met2")}
    split = labels["SPLIT"]
    capacitors = _shapes(drawn, "capm").merged()
    assert split.bottom > capacitors.bbox().top
    # the split's plate carries no stub down to the tracks: one plate cut fewer than units
    assert _shapes(drawn, "via2").count() == 4 * 6 - 1
    assert ".subckt lsb_isolated TOP B4 B2 B1 SPLIT REF" in drawn.spice
    assert len(re.findall(r"(?m)^XU\d+ TOP SPLIT ", drawn.spice)) == 1
    drawn.write(tmp_path, tmp_path)
    assert rings.check(tmp_path / "lsb_isolated.gds") == []


def test_trim_lengthens_the_isolated_unit_alone():
    drawn = isolated_lsb(trim=0.05)
    assert re.search(r"(?m)^XU\d+ TOP SPLIT sky130_fd_pr__cap_mim_m3_1 w=2 l=2.05$", drawn.spice)
    assert len(re.findall(r"(?m)^XU\d+ TOP B\d sky130_fd_pr__cap_mim_m3_1 w=2 l=2$", drawn.spice)) == 7
    assert drawn.declaration["sizes"]["SPLIT"] == [2.0, 2.05]
    heights = sorted({round(shape.bbox().height() * 0.001, 3) for shape in _shapes(drawn, "capm").each()})
    assert heights == [2.0, 2.05]


@pytest.mark.parametrize("options, message", [
    ({"isolated": ("SPLIT",), "join": "straps"}, "only the bus join isolates groups"),
    ({"isolated": ("NONE",), "join": "bus"}, "no group named NONE"),
    ({"isolated": ("B1", "SPLIT"), "join": "bus"}, "one group at most"),
    ({"trim": 0.1, "join": "bus"}, "only an isolated group is trimmed"),
])
def test_isolation_and_trim_refuse_what_they_cannot_draw(options, message):
    with pytest.raises(ValueError, match=message):
        mim_array.generate(KIT, "bad", [("B4", 4), ("B2", 2), ("B1", 1), ("SPLIT", 1)], 2, 4, **options)


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        build.cells("nokit")


def test_build_refuses_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path), "mim_none"])


# SG13G2

def test_sg13g2_subcircuit_lists_each_unit_once():
    drawn = mim_array.generate(kits.load("sg13g2"), "mim_msb", build.MSB_GROUPS, 8, 8)
    assert ".subckt mim_msb TOP B32 B16 B8 B4 B2 B1 SPARE REF" in drawn.spice
    units = re.findall(r"(?m)^XU\d+ TOP (\S+) cap_cmim w=2u l=2u$", drawn.spice)
    assert {port: units.count(port) for port in set(units)} == dict(build.MSB_GROUPS)
    assert len(re.findall(r"(?m)^XD\d+ REF REF cap_cmim w=2u l=2u$", drawn.spice)) == 36
    assert not re.search(r"(?i)\bm\s*=", drawn.spice)


def _pins(drawn, metal="met4"):
    """(label, pin box) of every pin on one metal."""
    layout, cell, kit = drawn.canvas.layout, drawn.canvas.cell, drawn.canvas.kit
    boxes = list(cell.shapes(layout.layer(*kit.LAYERS[f"{metal}.pin"])).each())
    found = []
    for text in cell.shapes(layout.layer(*kit.LAYERS[f"{metal}.label"])).each():
        point = kdb.Point(text.text.x, text.text.y)
        found += [(text.text_string, box.box) for box in boxes if box.box.contains(point)]
    return found


def _shapes(drawn, layer):
    number, datatype = drawn.canvas.kit.LAYERS[layer]
    layout = drawn.canvas.layout
    return kdb.Region(drawn.canvas.cell.shapes(layout.layer(number, datatype)))


@pytest.mark.parametrize("unit, contacts", [(2.0, 1), (3.0, 4)])
def test_sg13g2_unit_size_is_a_parameter(tmp_path, unit, contacts):
    drawn = mim_array.generate(kits.load("sg13g2"), "mim_big", [("A", 2), ("B", 2)], 2, 2, unit=unit)
    assert f"w={unit:g}u l={unit:g}u" in drawn.spice
    assert _shapes(drawn, "Vmim").count() == 16 * contacts
    drawn.write(tmp_path, tmp_path)
    assert rings.check(tmp_path / "mim_big.gds") == []


def test_sg13g2_top_plates_join_above_and_leave_the_ring():
    drawn = mim_array.generate(kits.load("sg13g2"), "mim_lsb", build.LSB_GROUPS, 2, 4)
    capacitors = _shapes(drawn, "MIM").merged()
    contacted = capacitors.interacting(_shapes(drawn, "TopVia2"))
    assert contacted.count() == 8 and contacted.bbox() == capacitors.bbox().enlarged(-3660, -4050)
    assert _shapes(drawn, "TopMetal2").merged().count() == 1
    pin = _shapes(drawn, "TopMetal1.pin").bbox()
    assert pin.bottom > capacitors.bbox().top and pin.left > capacitors.bbox().right


@pytest.mark.parametrize("unit, message", [(1.89, "below the kit's 1.9 um"), (1.94, "no room between the TopMetal2 straps"),
                                           (1.95, None)])
def test_sg13g2_smallest_unit(unit, message):
    kit = kits.load("sg13g2")
    if message:
        with pytest.raises(ValueError, match=message):
            mim_array.generate(kit, "mim_small", [("A", 2), ("B", 2)], 2, 2, unit=unit)
    else:
        mim_array.generate(kit, "mim_small", [("A", 2), ("B", 2)], 2, 2, unit=unit)


@pytest.mark.parametrize("unit, fails", [(1.97, True), (1.98, False)])
def test_sg13g2_tracks_must_fit_under_a_row(unit, fails):
    kit = kits.load("sg13g2")
    if fails:
        with pytest.raises(ValueError, match="8 tracks do not fit"):
            mim_array.generate(kit, "mim_msb", build.MSB_GROUPS, 8, 8, unit=unit)
    else:
        mim_array.generate(kit, "mim_msb", build.MSB_GROUPS, 8, 8, unit=unit)
