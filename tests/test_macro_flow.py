import sys

import klayout.db as kdb
import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))

import check_sar_delay  # noqa: E402
import gds_pins  # noqa: E402
import spice_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "macro"


@pytest.fixture
def case(tmp_path):
    """The routed case's files, copied so that a test can change them."""
    for name in ["routed.def", "cells.spice", "ports.v", "synthesised.v"]:
        (tmp_path / name).write_text((CASES / name).read_text())
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def netlist(case, *extra):
    out = case / "tiny.spice"
    status = spice_netlist.main([str(case / "routed.def"), "--rtl", str(case / "ports.v"), "--cell", "tiny",
                                 "--kit", str(case / "cells.spice"), "--out", str(out), *extra])
    return status, out


def check(case, count=1):
    out = case / "part.v"
    status = check_sar_delay.main([str(case / "synthesised.v"), str(case / "routed.def"), "--module", "part",
                                   "--instance", "delay", "--cell", "cell_delay", "--count", str(count),
                                   "--out", str(out)])
    return status, out


# SPICE schematic

def test_schematic_of_the_case(case):
    status, out = netlist(case)
    assert status == 0
    lines = out.read_text().splitlines()
    assert "flow/spice_netlist.py" in lines[0]
    assert ".subckt tiny A Y[1] Y[0] VDD VSS" in lines
    assert "Xdelay__1_ A nc_delay__1__B VSS VSS VDD VDD delay_line_0__tap cell_and" in lines
    assert "Xdelay_line_0__element delay_line_0__tap VSS VSS VDD VDD delay_line_0__out cell_delay" in lines
    assert "Xdelay__2_ delay_line_0__out nc_delay__2__B VSS VSS VDD VDD Y[1] cell_and" in lines
    assert "Xtop_inv A VSS VSS VDD VDD Y[0] cell_inv" in lines
    assert not any("FILLER" in line for line in lines)
    assert lines[-1] == ".ends tiny"


def test_numbered_net_gets_a_letter(case):
    edit(case / "routed.def", "delay/line\\[0\\].tap", "_08_")
    status, out = netlist(case)
    assert status == 0
    assert "Xdelay__1_ A nc_delay__1__B VSS VSS VDD VDD n_08_ cell_and" in out.read_text()


def test_long_port_list_is_continued():
    header = spice_netlist._wrap([".subckt", "x"] + [f"P[{i}]" for i in range(40)], width=40)
    assert all(len(line) <= 40 for line in header.splitlines())
    assert all(line.startswith("+ ") for line in header.splitlines()[1:])


def test_unknown_master_fails(case):
    edit(case / "routed.def", "top_inv cell_inv", "top_inv cell_nand")
    assert netlist(case)[0] == 1


def test_port_missing_from_the_layout_fails(case):
    edit(case / "ports.v", "input  wire       A,", "input  wire       A,\n    input  wire       B,")
    assert netlist(case)[0] == 1


def test_pin_not_in_the_rtl_fails(case):
    edit(case / "ports.v", "output wire [1:0] Y", "output wire Y")
    assert netlist(case)[0] == 1


def test_unread_port_declaration_fails(case):
    edit(case / "ports.v", "output wire [1:0] Y", "output wire [WIDTH-1:0] Y")
    assert netlist(case)[0] == 1


def test_nets_that_become_one_name_fail(case):
    edit(case / "routed.def", "- delay/line\\[0\\].out (", "- delay/line_0_.tap (")
    assert netlist(case)[0] == 1


def test_net_joining_two_ports_fails(case):
    edit(case / "routed.def", "- Y[0] ( PIN Y[0] )", "- Y[0] ( PIN Y[0] ) ( PIN A )")
    assert netlist(case)[0] == 1


def test_wrong_count_in_a_section_fails(case):
    edit(case / "routed.def", "COMPONENTS 5 ;", "COMPONENTS 6 ;")
    assert netlist(case)[0] == 1


def test_missing_nets_section_fails(case):
    edit(case / "routed.def", "NETS 5 ;", "")
    assert netlist(case)[0] == 1


def test_missing_kit_netlist_fails(case):
    (case / "cells.spice").unlink()
    assert netlist(case)[0] == 1


def test_kit_netlist_without_subcircuits_fails(case):
    (case / "cells.spice").write_text("* nothing\n")
    assert netlist(case)[0] == 1


# sar_delay kept as synthesised

def test_kept_module_passes_and_is_written(case):
    status, out = check(case)
    assert status == 0
    text = out.read_text()
    assert text.startswith("// part as synthesised and routed")
    assert "module part(A, Y);" in text and "module tiny" not in text


def test_buffer_inside_the_line_fails(case):
    edit(case / "routed.def", "( delay/line\\[0\\].element X ) ( delay/_2_ A )",
         "( delay/line\\[0\\].element X ) ( rebuffer1 A )")
    assert check(case)[0] == 1


def test_resized_cell_fails(case):
    edit(case / "routed.def", "delay/_2_ cell_and", "delay/_2_ cell_and_2")
    assert check(case)[0] == 1


def test_removed_delay_cell_fails(case):
    edit(case / "routed.def", "    - delay/line\\[0\\].element cell_delay + PLACED ( 3000 1000 ) N ;\n", "")
    edit(case / "routed.def", "COMPONENTS 5 ;", "COMPONENTS 4 ;")
    assert check(case)[0] == 1


def test_delay_cell_count_just_past_the_expected_fails(case):
    assert check(case, count=0)[0] == 1
    assert check(case, count=2)[0] == 1


def test_delay_cell_outside_the_module_fails(case):
    edit(case / "routed.def", "    - top_inv cell_inv", "    - spare cell_delay + PLACED ( 0 0 ) N ;\n    - top_inv cell_inv")
    edit(case / "routed.def", "COMPONENTS 5 ;", "COMPONENTS 6 ;")
    assert check(case, count=2)[0] == 1


def test_nothing_is_written_on_a_failure(case):
    edit(case / "routed.def", "delay/_2_ cell_and", "delay/_2_ cell_and_2")
    status, out = check(case)
    assert status == 1 and not out.exists()


def test_unread_statement_fails(case):
    edit(case / "synthesised.v", "  cell_and _2_ (", "  assign Y = \\line[0].out ;\n  cell_and _2_ (")
    assert check(case)[0] == 1


def test_missing_module_fails(case):
    edit(case / "synthesised.v", "module part(A, Y);", "module other(A, Y);")
    assert check(case)[0] == 1


def test_garbled_def_fails(case):
    edit(case / "routed.def", "END NETS", "")
    assert check(case)[0] == 1


# pins copied to drawing

def write_gds(path, pins=True, tops=1):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        top = layout.create_cell(f"top{index}")
        top.shapes(layout.layer(70, 20)).insert(kdb.Box(0, 0, 1000, 300))
        if pins:
            top.shapes(layout.layer(70, 16)).insert(kdb.Box(900, 0, 1700, 300))
            top.shapes(layout.layer(70, 5)).insert(kdb.Text("A", kdb.Trans(1300, 150)))
    layout.write(str(path))


def test_pins_are_copied_to_drawing(tmp_path):
    write_gds(tmp_path / "in.gds")
    assert gds_pins.main([str(tmp_path / "in.gds"), str(tmp_path / "out.gds")]) == 0
    layout = kdb.Layout()
    layout.read(str(tmp_path / "out.gds"))
    drawing = kdb.Region(layout.top_cell().shapes(layout.find_layer(70, 20)))
    assert drawing.merged().bbox() == kdb.Box(0, 0, 1700, 300)
    assert drawing.merged().count() == 1


def test_layout_without_pins_fails(tmp_path):
    write_gds(tmp_path / "in.gds", pins=False)
    assert gds_pins.main([str(tmp_path / "in.gds"), str(tmp_path / "out.gds")]) == 1


def test_layout_with_two_top_cells_fails(tmp_path):
    write_gds(tmp_path / "in.gds", tops=2)
    assert gds_pins.main([str(tmp_path / "in.gds"), str(tmp_path / "out.gds")]) == 1


def test_missing_layout_fails(tmp_path):
    assert gds_pins.main([str(tmp_path / "none.gds"), str(tmp_path / "out.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "in.gds").write_bytes(b"not a stream file")
    assert gds_pins.main([str(tmp_path / "in.gds"), str(tmp_path / "out.gds")]) == 1
