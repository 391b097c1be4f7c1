import re

import klayout.db as kdb
import pytest

from olicap import build, kits
from olicap.checks import rings
from olicap.primitives import mim_array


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
