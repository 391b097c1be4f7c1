import pathlib
import re
import shutil
import subprocess

import pytest

from olicap import kits
from olicap.blocks import comparator
from olicap.draw import rowcell

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = kits.load("sky130")

# each device of the P half and its mirror image in the N half
PARTNERS = {"MINP": "MINN", "MRSTP": "MRSTN", "MSECP": "MSECN", "MCLRP": "MCLRN", "MLINP": "MLINN",
            "MLNP": "MLNN", "MLPP": "MLPN", "MLRP": "MLRN", "MSRP": "MSRN", "MONP": "MONN", "MOPP": "MOPN",
            "MVTA": "MVTB", "MVLA": "MVLB", "MVPP": "MVPN"}
SHARED = {"MTAIL", "MCKN", "MCKP", "MLEQ"}


def devices(spice):
    found = {}
    for line in spice.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0][1:]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


@pytest.fixture(scope="module")
def drawn():
    return comparator.generate(KIT)


def test_ports_are_the_interface_in_order(drawn):
    assert drawn.ports == ["INP", "INN", "CLK", "OUTP", "OUTN", "VALID", "VDD", "VSS"]
    assert ".subckt sar_comparator INP INN CLK OUTP OUTN VALID VDD VSS" in drawn.spice


def test_every_device_has_its_mirror_of_the_same_size(drawn):
    found = devices(drawn.spice)
    assert set(found) == set(PARTNERS) | set(PARTNERS.values()) | SHARED
    for p_side, n_side in PARTNERS.items():
        assert found[p_side][1] == found[n_side][1], (p_side, n_side)


def mirrored(name):
    swap = {**PARTNERS, **{n: p for p, n in PARTNERS.items()}}
    return swap.get(name, name)


def test_rows_are_mirror_images_about_the_centre_line():
    for section in comparator.row_specs():
        for spec in section:
            _, regions, fingers = rowcell.placed(spec, KIT)
            places = {round(x, 3): device.name for x, device in fingers}
            if {"MINP", "MINN"} & set(places.values()):
                continue
            for x, name in places.items():
                assert places.get(round(-x, 3)) == mirrored(name), (spec.down, x, name)


def test_the_input_rows_form_a_common_centroid():
    rows = [spec for section in comparator.row_specs() for spec in section
            if any(device.name == "MINP" for island in spec.islands for device, _ in island)]
    assert len(rows) == 2
    centroid = {}
    for spec in rows:
        _, _, fingers = rowcell.placed(spec, KIT)
        for x, device in fingers:
            centroid.setdefault(device.name, []).append(x)
    for name in ("MINP", "MINN"):
        assert sum(centroid[name]) == pytest.approx(0, abs=1e-6)
    assert len(centroid["MINP"]) == len(centroid["MINN"]) == comparator.SIZES["input"].fingers


def test_only_sky130_is_drawn():
    class Other:
        NAME = "nokit"
    with pytest.raises(ValueError, match="nokit"):
        comparator.generate(Other())


def test_half_width_fault_halves_the_inp_device_in_both_views(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "olicap", copy / "olicap")
    patch = ROOT / "tests" / "faults" / "comparator_input_half_width.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    script = ("import sys; sys.path.insert(0, '.'); from olicap import kits; from olicap.blocks import comparator;"
              "print(comparator.generate(kits.load('sky130')).spice)")
    spice = subprocess.run(["python3", "-c", script], cwd=copy, check=True, capture_output=True, text=True).stdout
    found = devices(spice)
    width = {name: float(found[name][1]["w"]) for name in ("MINP", "MINN")}
    assert width["MINP"] == pytest.approx(width["MINN"] / 2)
    assert re.search(r"^XMINN .* w=8 ", spice, re.MULTILINE)
