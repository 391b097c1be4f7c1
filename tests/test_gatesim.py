import subprocess
import sys

import pytest

from tests.cases.sar_logic import bench, records
from tests.cases.sar_logic.bench import Conversion
from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))

import gatesim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "macro"
RTL_PARTS = [ROOT / "rtl" / "sar_control.v", ROOT / "rtl" / "sar_delay.v"]

# sar_logic from the RTL with its DAC controls through the kit's buffers, one capacitor's pair
# crossed (9 crosses none)
DRIVERS = """
    genvar k;
    generate
        for (k = 0; k < 9; k = k + 1) begin : drivers
            sky130_fd_sc_hd__buf_1 up_driver (.A(k == {crossed} ? down[k] : up[k]), .X(P_UP[k]));
            sky130_fd_sc_hd__buf_1 down_driver (.A(k == {crossed} ? up[k] : down[k]), .X(P_DOWN[k]));
        end
    endgenerate

endmodule
"""


def driven(folder, crossed=3):
    text = (ROOT / "rtl" / "sar_logic.v").read_text()
    edits = [("        .P_UP      (P_UP),", "        .P_UP      (up),"),
             ("        .P_DOWN    (P_DOWN),", "        .P_DOWN    (down),"),
             ("    wire       start;", "    wire [8:0] up;\n    wire [8:0] down;\n    wire       start;"),
             ("\nendmodule\n", DRIVERS.format(crossed=crossed))]
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    netlist = folder / f"driven_{crossed}.v"
    netlist.write_text(text)
    return netlist


def run_script(tmp_path, *sources, plan=None):
    stamp = tmp_path / "stamp.txt"
    arguments = [*map(str, sources), "--work", str(tmp_path / "work"), "--out", str(stamp)]
    if plan:
        arguments += ["--plan", plan]
    return gatesim.main(arguments), stamp


# the script on whole netlists

def test_straight_buffers_pass(tmp_path):
    status, stamp = run_script(tmp_path, driven(tmp_path, crossed=9), *RTL_PARTS)
    assert status == 0
    lines = stamp.read_text().splitlines()
    assert "written by flow/gatesim.py" in lines[0]
    assert [line.split(":")[0] for line in lines[1:]] == ["every_code", "cuts", "late"]
    assert all(" 0 problems" in line for line in lines[1:])


def test_crossed_pair_fails(tmp_path, capsys):
    (tmp_path / "stamp.txt").write_text("stale\n")
    status, stamp = run_script(tmp_path, driven(tmp_path), *RTL_PARTS, plan="every_code")
    assert status == 1
    assert not stamp.exists()
    assert "FAIL: every_code: code 0: at strobe 6" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    status, stamp = run_script(tmp_path, tmp_path / "none.v")
    assert status == 1
    assert not stamp.exists()
    assert "no netlist" in capsys.readouterr().err


def test_missing_part_fails(tmp_path, capsys):
    status, _ = run_script(tmp_path, driven(tmp_path), RTL_PARTS[0], plan="every_code")
    assert status == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "garbled.v"
    netlist.write_text("module sar_logic (input wire CLK_SAMPLE);\nendmodul\n")
    status, stamp = run_script(tmp_path, netlist)
    assert status == 1
    assert not stamp.exists()
    assert "iverilog failed" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, _ = run_script(tmp_path, driven(tmp_path), *RTL_PARTS, plan="every_code")
    assert status == 1
    assert "nokit" in capsys.readouterr().err


def test_from_command_line(tmp_path):
    result = subprocess.run([sys.executable, "flow/gatesim.py", str(tmp_path / "none.v"), "--work", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "gatesim: FAIL: no netlist" in result.stderr


# the unit delay in the kit's models

def edges(tmp_path, unit_delay_ps):
    bench_file = CASES / "unit_delay_tb.v"
    models = bench.kit_models([bench_file], tmp_path / "cells.v")
    program = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", bench.unit_delay_define(unit_delay_ps), "-o", str(program),
                    str(bench_file), str(models)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    return result.stdout.splitlines()


@pytest.mark.parametrize("unit_delay_ps", [0, 50, 120])
def test_unit_delay_on_every_cell(tmp_path, unit_delay_ps):
    found = edges(tmp_path, unit_delay_ps)
    for wanted in (f"inverted {2000 + unit_delay_ps} 0", f"latched {2000 + unit_delay_ps} 1",
                   f"flopped {3000 + unit_delay_ps} 1", f"flopped {4000 + unit_delay_ps} 0", "tie 1 0"):
        assert wanted in found


def test_gate_with_two_drivers_fails():
    model = "module cell (Y, A);\n output Y;\n input A;\n not not0 (Y, A);\n buf buf0 (Y, A);\nendmodule\n"
    with pytest.raises(RuntimeError, match="2 gates drive output Y"):
        bench.with_unit_delay(model, "cell")


def test_output_with_no_gate_fails():
    model = "module cell (Y, A);\n output Y;\n input A;\n assign Y = A;\nendmodule\n"
    with pytest.raises(RuntimeError, match="0 gates drive output Y"):
        bench.with_unit_delay(model, "cell")


def test_flip_flop_keeps_the_kits_delay():
    model = "module cell (Q, D, C);\n output Q;\n udp `UNIT_DELAY dff0 (q, D, C);\n buf buf0 (Q, q);\nendmodule\n"
    assert bench.with_unit_delay(model, "cell") == model


# strobes and registered codes of the conversions, on a short trace

def short_run(tmp_path, conversions):
    """Two conversions of the bench's short trace, with the last falling edge that the bench ends on."""
    path = tmp_path / "trace.txt"
    path.write_text(records.TRACE + "7000 0 0 0 0 0 000000000 000000000 1000000000 0\n")
    return bench.Run(tmp_path, tmp_path / "record.txt", path, conversions, 0)


@pytest.mark.parametrize("second, problems, misses", [
    (Conversion(767, answers=0, recorded=False), 1, 0),
    (Conversion(767, answers=0, late="edge_p", late_ps=0, recorded=False), 0, 1),
    (Conversion(767, answers=0, late="edge_p", late_ps=100, recorded=False), 1, 0),
    (Conversion(767, answers=0, late="edge_n", late_ps=0, recorded=False), 1, 0),
    (Conversion(256, answers=0, late="edge_p", late_ps=0, recorded=False), 0, 1),
    (Conversion(767, answers=1, recorded=False), 1, 0),
    (Conversion(767, answers=1, late="edge_p", late_ps=0, recorded=False), 1, 0),
])
def test_cut_conversion_and_listed_miss(tmp_path, second, problems, misses):
    found, missed = gatesim.conversion_problems(short_run(tmp_path, [Conversion(767, answers=1), second]), 0)
    assert (len(found), len(missed)) == (problems, misses), (found, missed)


def test_strobe_count_short_fails(tmp_path):
    run = short_run(tmp_path, [Conversion(767, answers=2), Conversion(767, answers=0, late="edge_p")])
    assert gatesim.conversion_problems(run, 0) == (["plan line 1 (code 767, 2 decisions): 2 strobes, expected 3"],
                                                   ["plan line 2 (code 767, 0 decisions): D ['1000000000'] after the "
                                                    "rising edge, expected 0000000000, a late edge_p at 0 ps"])


def test_code_wrong_after_settling_fails(tmp_path):
    run = short_run(tmp_path, [Conversion(255, answers=1), Conversion(767, answers=0, late="edge_p")])
    found, _ = gatesim.conversion_problems(run, 0)
    assert found == ["plan line 1 (code 255, 1 decisions): D ['1000000000'] after the rising edge, expected 0000000000"]


def test_plan_against_trace_fails(tmp_path):
    with pytest.raises(ValueError, match="for 3 conversions"):
        gatesim.conversion_problems(short_run(tmp_path, [Conversion(767)] * 3), 0)


@pytest.mark.parametrize("settle_ps, failed", [(249, True), (250, False)])
def test_unknown_output_settling(tmp_path, settle_ps, failed):
    path = tmp_path / "trace.txt"
    path.write_text(records.TRACE.replace("2000 0 1 0 0 0 000000000 000000000 xxxxxxxxxx 0",
                                          "2000 0 1 0 0 0 000000000 000000000 xxxxxxxxxx x")
                    .replace("2200 0 1 0 1 0 000000000 000000000 xxxxxxxxxx 0",
                             "2200 0 1 0 1 0 000000000 000000000 xxxxxxxxxx x"))
    assert bool(bench.unknown_problems(bench.Trace(path), False, settle_ps)) == failed
