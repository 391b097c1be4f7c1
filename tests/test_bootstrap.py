import os
import re
import subprocess

import klayout.db as kdb
import pytest

from benches import sar_logic_char as char
from olicap import kits
from olicap.blocks import bootstrap
from olicap.checks import rings
from tests.cases.faults import patched_spice

KIT = kits.load("sky130")


def devices(spice):
    found = {}
    for line in spice.splitlines():
        if line.startswith("X"):
            words = line.split()
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            terminals = words[1:words.index(model)]
            found[words[0][1:]] = (terminals, model, dict(word.split("=") for word in words[words.index(model) + 1:]))
    return found


@pytest.fixture(scope="module")
def drawn():
    return bootstrap.generate(KIT)


def test_ports_are_the_interface_in_order(drawn):
    assert drawn.ports == ["VIN", "VOUT", "CLK", "VDD", "VSS"]
    assert ".subckt sar_bootstrap VIN VOUT CLK VDD VSS" in drawn.spice


def test_only_sky130_is_drawn():
    with pytest.raises(ValueError, match="sky130"):
        bootstrap.generate(kits.load("sg13g2"))


def test_every_nmos_on_the_boosted_gate_sits_on_its_own_p_well(drawn):
    nmos = {name: terminals for name, (terminals, model, _) in devices(drawn.spice).items() if "nfet" in model}
    for name, terminals in nmos.items():
        if "G" in terminals[:3]:
            assert terminals[3] == "B", name
    assert {name for name, terminals in nmos.items() if terminals[3] == "B"} == {"MS", "MI", "M4", "M7", "M8"}
    assert {terminals[3] for name, terminals in nmos.items() if name not in {"MS", "MI", "M4", "M7", "M8"}} == {"VSS"}


def test_pmos_on_the_boosted_node_have_their_well_on_it(drawn):
    found = devices(drawn.spice)
    boosted = {name for name, (terminals, model, _) in found.items() if "pfet" in model and "T" in terminals}
    assert boosted == {"MC", "MP"}
    for name in boosted:
        assert found[name][0][3] == "T" and found[name][0][2] == "T", name


def test_the_boot_capacitor_is_one_mim_from_t_to_b(drawn):
    found = devices(drawn.spice)
    assert found["CB"][0] == ["T", "B"]
    assert found["CB"][1] == "sky130_fd_pr__cap_mim_m3_1"
    assert (float(found["CB"][2]["w"]), float(found["CB"][2]["l"])) == (bootstrap.CAP_WIDTH, bootstrap.CAP_LENGTH)
    assert " m=" not in drawn.spice


def test_the_cell_sits_in_its_guard_ring(drawn, tmp_path):
    drawn.write(tmp_path, tmp_path)
    assert rings.check(tmp_path / "sar_bootstrap.gds") == []


def region(layout, name):
    index = layout.find_layer(*KIT.LAYERS[name])
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def layout(drawn, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bootstrap")
    drawn.write(folder, folder)
    loaded = kdb.Layout()
    loaded.read(str(folder / "sar_bootstrap.gds"))
    return loaded


def test_the_deep_n_well_has_its_n_well_frame(layout):
    dbu = layout.dbu
    deep, well = region(layout, "dnwell"), region(layout, "nwell")
    assert deep.count() == 1
    outside = round(bootstrap.DEEP_OUTSIDE / dbu)
    inside = round(bootstrap.DEEP_INSIDE / dbu)
    frame = deep.sized(outside) - deep.sized(-inside)
    assert (frame ^ (well & deep.sized(outside))).is_empty()


def test_other_wells_keep_clear_of_the_deep_n_well(layout):
    dbu = layout.dbu
    deep, well = region(layout, "dnwell"), region(layout, "nwell")
    others = well - deep.sized(round(bootstrap.DEEP_OUTSIDE / dbu))
    assert others.count() == 2
    assert (others & deep.sized(round(4.5 / dbu))).is_empty()


def test_the_switch_devices_lie_inside_the_deep_n_well(layout):
    dbu = layout.dbu
    deep = region(layout, "dnwell")
    inner = deep.sized(-round((bootstrap.DEEP_INSIDE + 0.3) / dbu))
    gates = region(layout, "poly") & region(layout, "diff")
    inside = gates & inner
    # MS 4 fingers, M7 and M8 one each, MI one, M4 two, and a dummy at each row's ends
    assert inside.count() == 4 + 1 + 1 + 1 + 2 + 6


# operation: the schematic at tt, tracking after a hold phase

def run_deck(drawn, folder, vin):
    lines = ["* sar_bootstrap at tt", *char.models("tt"), ".temp 27", drawn.spice,
             "vdd vdd 0 1.8", "vin vin 0 " + str(vin), "vclk clk 0 pwl(0 0 5n 0 5.1n 1.8)",
             "cload vout 0 0.79p", "xdut vin vout clk vdd 0 sar_bootstrap",
             ".control", "tran 10p 4.9n", "print v(xdut.g)[length(time) - 1] v(xdut.t)[length(time) - 1]",
             "tran 10p 15n", "print v(xdut.g)[length(time) - 1] v(vout)[length(time) - 1]", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = [float(value) for value in re.findall(r"(?m)^v\(\S+\)\[length\(time\) - 1\] = (\S+)$", done.stdout)]
    assert len(values) == 4, done.stdout[-2000:]
    return values


@pytest.mark.parametrize("vin", [0.4, 1.4])
def test_the_gate_rides_the_input_by_nearly_vdd(drawn, tmp_path, vin):
    hold_gate, hold_top, gate, out = run_deck(drawn, tmp_path, vin)
    assert hold_gate == pytest.approx(0.0, abs=0.01)
    assert hold_top == pytest.approx(1.8, abs=0.01)
    assert 1.4 < gate - vin < 1.8
    assert out == pytest.approx(vin, abs=0.001)


# planted faults: each patch applies to a copy and changes what its entry says

def patched(tmp_path, name):
    return patched_spice(tmp_path, name, "bootstrap")


def test_substrate_fault_puts_the_switch_on_vss(tmp_path):
    found = devices(patched(tmp_path, "bootstrap_pwell_on_substrate"))
    assert all(terminals[3] != "B" for terminals, model, _ in found.values() if "fet" in model)
    assert found["MS"][0][3] == "VSS"


def test_keeper_fault_leaves_n7_floating_while_tracking(tmp_path, drawn):
    found = devices(patched(tmp_path, "bootstrap_keeper_missing"))
    assert set(devices(drawn.spice)) - set(found) == {"MK"}
