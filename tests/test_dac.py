import os
import re
import subprocess
import sys

import pytest

from olicap import kits
from olicap.blocks import dac
from olicap.checks import rings
from tests.cases.decks import ROOT
from tests.cases.faults import patched_spice

sys.path.insert(0, str(ROOT / "benches"))

import sar_logic_char as char  # noqa: E402

KIT = kits.load("sky130")


@pytest.fixture(scope="module")
def drawn():
    return dac.generate(KIT)


def capacitors(spice):
    """(top, bottom) of every MIM unit line."""
    return re.findall(r"(?m)^XC\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=2 l=2$", spice)


def test_ports_are_the_interface_in_order(drawn):
    expected = (["TOPP", "TOPN"] + [f"P_UP[{k}]" for k in range(8, -1, -1)] + [f"P_DOWN[{k}]" for k in range(8, -1, -1)]
                + ["TRACK", "VREFP", "VREFN", "VCM", "VDD", "VSS"])
    assert drawn.ports == expected
    assert f".subckt sar_dac {' '.join(expected)}\n" in drawn.spice


@pytest.mark.parametrize("side", ["P", "N"])
def test_each_side_has_its_binary_units_and_one_split_unit(drawn, side):
    units = capacitors(drawn.spice)
    top, lsb = f"TOP{side}", f"LSB{side}"
    for k, weight in dac.WEIGHTS.items():
        plate = top if k in dac.MSB else lsb
        assert units.count((plate, f"B{side}{k}")) == weight, k
    assert units.count((lsb, top)) == 1
    assert units.count((top, "VSS")) == 1
    assert len([unit for unit in units if unit[0] in (top, lsb)]) == 63 + 1 + 7 + 1


def test_no_multiplier_and_one_line_per_device(drawn):
    assert not re.search(r"(?i)\bm\s*=", drawn.spice)
    names = [line.split()[0] for line in drawn.spice.splitlines() if line.startswith("X")]
    assert len(names) == len(set(names))


def test_switches_shrink_with_the_weight():
    widths = [dac.switches(k).pmos for k in dac.MSB]
    assert widths == sorted(widths, reverse=True) and widths[0] > widths[-1]


def test_only_sky130_is_drawn():
    kit = kits.load("sg13g2")
    with pytest.raises(ValueError, match="sky130"):
        dac.generate(kit)


def test_the_cell_sits_in_its_guard_ring(drawn, tmp_path):
    drawn.write(tmp_path, tmp_path)
    assert rings.check(tmp_path / "sar_dac.gds") == []


# decoding: the schematic at its operating point, every capacitor in each of its three states

def operating_point(drawn, folder, controls):
    lines = ["* sar_dac decoding at tt", *char.models("tt"), ".temp 27", drawn.spice,
             "vdd vdd 0 1.8", "vss vss 0 0", "vrefp vrefp 0 1.4", "vrefn vrefn 0 0.4", "vcm vcm 0 0.9",
             "vtrack track 0 1.8", "vtopp topp 0 0.9", "vtopn topn 0 0.9"]
    for k in dac.CAPACITORS:
        up, down = controls.get(k, (0, 0))
        lines += [f"vup{k} p_up_{k} 0 {1.8 * up}", f"vdown{k} p_down_{k} 0 {1.8 * down}"]
    ports = " ".join(port.lower().replace("[", "_").replace("]", "") for port in drawn.ports)
    lines += [f"xdut {ports} sar_dac", ".control", "op"]
    lines += [f"print v(xdut.b{side}{k})" for side in "pn" for k in dac.CAPACITORS]
    lines += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = dict(re.findall(r"(?m)^v\(xdut\.(b[pn]\d)\) = (\S+)$", done.stdout))
    assert len(found) == 18, done.stdout[-2000:]
    return {net: float(value) for net, value in found.items()}


def test_each_control_moves_its_capacitor_on_both_sides(drawn, tmp_path):
    # capacitors 8 and 3 up, 7 and 0 down, the rest at VCM
    found = operating_point(drawn, tmp_path, {8: (1, 0), 3: (1, 0), 7: (0, 1), 0: (0, 1)})
    for k in dac.CAPACITORS:
        expected = {8: (1.4, 0.4), 3: (1.4, 0.4), 7: (0.4, 1.4), 0: (0.4, 1.4)}.get(k, (0.9, 0.9))
        assert found[f"bp{k}"] == pytest.approx(expected[0], abs=0.01), k
        assert found[f"bn{k}"] == pytest.approx(expected[1], abs=0.01), k


# planted faults: each patch applies to a copy and changes what its entry says

def patched(tmp_path, name):
    return patched_spice(tmp_path, name, "dac")


def test_msb_unit_fault_moves_one_32c_unit_to_the_spare(tmp_path):
    units = capacitors(patched(tmp_path, "dac_msb_unit_dropped"))
    for side in "PN":
        assert units.count((f"TOP{side}", f"B{side}8")) == 31
        assert units.count((f"TOP{side}", "VSS")) == 2


def test_split_fault_draws_two_units_between_the_top_plates(tmp_path):
    units = capacitors(patched(tmp_path, "dac_split_two_units"))
    for side in "PN":
        assert units.count((f"LSB{side}", f"TOP{side}")) == 2


def test_top_short_fault_leaves_the_subcircuit_alone(tmp_path, drawn):
    assert patched(tmp_path, "dac_top_plates_shorted").strip() == drawn.spice.strip()
