import re
import sys
import types

import klayout.db as kdb
import pytest

from olicap import kits
from olicap.draw import pcell_mos, rows_for
from olicap.draw.geometry import Canvas
from olicap.primitives import mirror, pair, transistor

KIT = kits.load("sg13g2")
A = pcell_mos.Device("MA", "DA", "GA", "S")


def layer_region(canvas, name, cell=None):
    index = canvas.layout.find_layer(*KIT.LAYERS[name])
    return kdb.Region((cell or canvas.cell).begin_shapes_rec(index)).merged()


def kit_device(canvas, kind, gates, finger_width, length):
    """The kit's own multi-gate PCell in the same layout, as a reference."""
    return canvas.layout.create_cell(KIT.MOS[kind]["pcell"], KIT.PCELL_LIBRARY,
                                     {"w": f"{finger_width * gates:g}u", "l": f"{length:g}u", "ng": str(gates)})


def test_rows_follow_the_kit():
    assert rows_for(KIT) is pcell_mos
    assert rows_for(kits.load("sky130")).__name__ == "olicap.draw.mos"


@pytest.mark.parametrize("kind, finger_width, length", [("nfet", 2.0, 0.5), ("pfet", 1.5, 0.13), ("nfet", 0.3, 1.0)])
def test_overlapped_fingers_draw_what_the_kit_draws_for_several_gates(kind, finger_width, length):
    """Two fingers and the end dummies give the diffusion, source and drain contacts and their
    Metal1 of the kit's four-gate device, and every gate crosses the one Activ island."""
    canvas = Canvas(KIT, "row")
    row, _ = pcell_mos.draw_row(canvas, kind, [pcell_mos.pairs(A)], finger_width, length, 0.0, 0.0)
    reference = kit_device(canvas, kind, 4, finger_width, length)
    shift = kdb.DCplxTrans(1, 0, False, row.x0, 0).to_itrans(canvas.layout.dbu)
    activ = layer_region(canvas, "Activ")
    assert len(activ) == 1
    assert (activ ^ layer_region(canvas, "Activ", reference).transformed(shift)).is_empty()
    for name in ("Cont", "Metal1"):
        ours = layer_region(canvas, name) & activ
        theirs = (layer_region(canvas, name, reference) & layer_region(canvas, "Activ", reference)).transformed(shift)
        assert not ours.is_empty()
        assert (ours ^ theirs).is_empty()
    gates = layer_region(canvas, "GatPoly") & activ
    assert len(gates) == 4
    assert all(abs(gate.bbox().width() * canvas.layout.dbu - length) < 1e-9 for gate in gates.each())
    if kind == "pfet":
        assert not layer_region(canvas, "NWell").is_empty()
        assert (activ - layer_region(canvas, "pSD")).is_empty()


def test_flipped_row_mirrors_about_its_edge():
    canvas = Canvas(KIT, "row")
    pcell_mos.draw_row(canvas, "nfet", [pcell_mos.pairs(A)], 2.0, 0.5, 0.0, 5.0, flip=True)
    box = layer_region(canvas, "Activ").bbox()
    assert (box.bottom, box.top) == (3000, 5000)


@pytest.mark.parametrize("finger_width, length, message", [
    (2.0, 0.12, "length 0.12"),
    (0.29, 0.5, "finger width 0.29"),
    (1.005, 0.5, "multiples of 10 nm"),
    (2.0, 0.135, "multiples of 10 nm"),
])
def test_sizes_the_pcell_cannot_draw_fail(finger_width, length, message):
    with pytest.raises(ValueError, match=message):
        pcell_mos.draw_row(Canvas(KIT, "row"), "nfet", [pcell_mos.pairs(A)], finger_width, length, 0, 0)


def test_sizes_at_the_kit_limits_pass():
    row, _ = pcell_mos.draw_row(Canvas(KIT, "row"), "nfet", [pcell_mos.pairs(A)], 0.3, 0.13, 0, 0)
    assert row.length == 0.13 and row.finger_width == 0.3


def test_a_pcell_library_that_does_not_load_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "sg13g2_pycell_lib", None)
    with pytest.raises(RuntimeError, match="can't be loaded"):
        pcell_mos.draw_row(Canvas(KIT, "row"), "nfet", [pcell_mos.pairs(A)], 2.0, 0.5, 0, 0)


def test_a_library_that_is_not_registered_fails():
    kit = types.SimpleNamespace(**{name: getattr(KIT, name) for name in dir(KIT) if name.isupper()})
    kit.PCELL_LIBRARY = "nokit_dev"
    with pytest.raises(RuntimeError, match="registered no nokit_dev library"):
        pcell_mos.draw_row(Canvas(kit, "row"), "nfet", [pcell_mos.pairs(A)], 2.0, 0.5, 0, 0)


def test_no_library_cell_is_left_in_the_layout():
    drawn = transistor.generate(KIT, "single", "pfet", fingers=2, finger_width=1.0, length=0.35)
    assert [cell.name for cell in drawn.canvas.layout.each_cell()] == ["single"]


@pytest.mark.parametrize("kind, fingers, width, length, line", [
    ("nfet", 3, 1.5, 0.13, "XM0 D G S B sg13_lv_nmos w=4.5u l=0.13u ng=3"),
    ("pfet", 4, 2.0, 0.35, "XM0 D G S B sg13_lv_pmos w=8u l=0.35u ng=4"),
    ("nfet", 1, 0.3, 0.13, "XM0 D G S B sg13_lv_nmos w=0.3u l=0.13u ng=1"),
])
def test_transistor_line_gives_total_width_and_gates(kind, fingers, width, length, line):
    drawn = transistor.generate(KIT, "single", kind, fingers=fingers, finger_width=width, length=length)
    assert line in drawn.spice
    assert not re.search(r"(?i)\bm\s*=", drawn.spice)
    assert drawn.declaration["guard_ring"] == {"kind": KIT.MOS[kind]["ring"], "net": "B"}


def test_short_gates_leave_no_room_for_drains_between_heads():
    with pytest.raises(ValueError, match="no room for a drain strap"):
        pair.generate(KIT, "pair_short", length=0.3)
    pair.generate(KIT, "pair_long", length=0.4)


def test_pair_lists_total_width_and_gates():
    text = pair.generate(KIT, "pair_x", "common_centroid", "pfet", finger_width=1.5, length=0.5, pairs=4).spice
    assert "XMA DA GA S VDD sg13_lv_pmos w=12u l=0.5u ng=8" in text
    assert not re.search(r"(?i)\bm\s*=", text)


def test_mirror_ratio_is_a_parameter():
    text = mirror.generate(KIT, "mirror_x", ratio=4).spice
    assert "XM1 N1 IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2" in text
    assert "XM4 OUT VCAS N2 VSS sg13_lv_nmos w=16u l=1u ng=8" in text
