import re

import pytest

from olicap import kits
from olicap.draw import mos
from olicap.draw.geometry import Canvas
from olicap.primitives import mirror, pair, transistor

KIT = kits.load("sky130")
A = mos.Device("MA", "DA", "GA", "S")
B = mos.Device("MB", "DB", "GB", "S")


def shared_sources(regions, fingers, pitch):
    """For each source region, the devices of the fingers on either side of it."""
    found = []
    for x, net in regions:
        if net == "S":
            found.append(sorted(device.name for finger, device in fingers if abs(abs(finger - x) - pitch / 2) < 1e-6))
    return found


def test_interdigitated_unit_shares_every_source_between_the_sides():
    unit = [(A, "ds"), (B, "sd"), (B, "ds"), (A, "sd")]
    regions, fingers = mos.plan_row([unit * 2], 0.5, 0.36, 0.4)
    plain = [(x, net) for x, net, _ in regions]
    assert [device.name for _, device in fingers] == ["MA", "MB", "MB", "MA"] * 2
    assert shared_sources(plain, fingers, 0.86) == [["MA", "MB"]] * 4
    assert plain[0][1] == plain[-1][1] == "DA"


def test_fingers_that_disagree_on_a_region_fail():
    with pytest.raises(ValueError, match="meet on"):
        mos.plan_row([[(A, "sd"), (B, "sd")]], 0.5, 0.36, 0.4)


def test_islands_leave_a_gap():
    regions, _ = mos.plan_row([mos.pairs(A), mos.pairs(B)], 1.0, 0.36, 0.4)
    assert regions[3][0] - regions[2][0] == pytest.approx(0.76)
    assert [island for _, _, island in regions] == [0, 0, 0, 1, 1, 1]


@pytest.mark.parametrize("length, width, message", [(0.14, 2.0, "length 0.14"), (0.5, 0.41, "finger width 0.41")])
def test_sizes_outside_the_kit_fail(length, width, message):
    with pytest.raises(ValueError, match=message):
        mos.draw_row(Canvas(KIT, "row"), "nfet", [mos.pairs(A)], width, length, 0, 0)


def test_short_gates_leave_no_room_for_drains_between_heads():
    with pytest.raises(ValueError, match="no room for a drain strap"):
        pair.generate(KIT, "pair_short", length=0.15)


def test_schematic_lists_total_width_and_fingers():
    text = pair.generate(KIT, "pair_x", "common_centroid", "pfet", finger_width=1.5, length=0.5, pairs=4).spice
    assert "XMA DA GA S VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=8" in text
    assert not re.search(r"(?i)\bm\s*=", text)


@pytest.mark.parametrize("call, message", [
    (lambda: pair.generate(KIT, "p", pairs=3), "even number"),
    (lambda: pair.generate(KIT, "p", style="spiral"), "unknown pair style"),
    (lambda: mirror.generate(KIT, "m", ratio=3), "no even split"),
    (lambda: mirror.generate(KIT, "m", ratio=1.5), "no even split"),
])
def test_bad_parameters_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_mirror_ratio_is_a_parameter():
    text = mirror.generate(KIT, "mirror_x", ratio=4).spice
    assert "XM1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2" in text
    assert "XM2 N2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8" in text


@pytest.mark.parametrize("kind, fingers", [("nfet", 1), ("nfet", 3), ("pfet", 4)])
def test_transistor_takes_any_finger_count(kind, fingers):
    drawn = transistor.generate(KIT, "single", kind, fingers=fingers, finger_width=1.0, length=0.15)
    model = KIT.MOS[kind]["device"]
    assert f"XM0 D G S B {model} w={fingers:g} l=0.15 nf={fingers}" in drawn.spice
    assert drawn.declaration["guard_ring"]["kind"] == ("ptap" if kind == "nfet" else "ntap")


def test_sizes_at_the_kit_limits_pass():
    row, _ = mos.draw_row(Canvas(KIT, "row"), "nfet", [mos.pairs(A)], 0.42, 0.15, 0, 0)
    assert row.length == 0.15 and row.finger_width == 0.42
