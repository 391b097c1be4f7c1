import csv
import os
import pathlib
import re
import runpy
import shutil
import subprocess
import sys

import numpy
import pytest

from tests.cases.bootstrap_stress import folders

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "bootstrap_stress.py"
CASES = ROOT / "tests" / "cases" / "bootstrap_stress"
CELLS = (CASES / "cells.spice").read_text()
post = runpy.run_path(str(SCRIPT))
BenchError = post["BenchError"]
MOS = ("d", "g", "s", "b")
# the figure comes with six decimals
EXACT = 1e-6


def run(folder, monkeypatch, cell, vdd=folders.VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    post["main"](["--cell", cell])


def result(folder, monkeypatch, capsys, cell, waves, vdd=folders.VDD, **options):
    """(overstress_v, the plain lines, the CSV's rows) of a run folder with these waves."""
    folders.folder(folder, CELLS, cell, waves, vdd=vdd, **options)
    run(folder, monkeypatch, cell, vdd)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("overstress_v = ")
    # signoff reads a line that begins NAME = as a figure
    assert not any(re.match(r"\s*[A-Za-z_]\w*\s*=", line) for line in lines[1:])
    text = (folder / "stress.csv").read_text()
    assert text.startswith("# written by benches/bootstrap_stress.py")
    return float(lines[0].split(" = ")[1]), lines[1:], list(csv.DictReader(text.splitlines()[1:]))


def table(rows):
    """{device: (pair, node_i, node_j)} and {device: (difference_v, time_s)} of the CSV's rows."""
    return ({row["device"]: (row["pair"], row["node_i"], row["node_j"]) for row in rows},
            {row["device"]: (float(row["difference_v"]), float(row["time_s"])) for row in rows})


def mos(prefix="xdut.", **peaks):
    """The four nodes of one_mos at distinct levels, with peaks {terminal: volts} at 5 ns."""
    levels = dict(zip(MOS, (0.3, 0.5, 0.7, 0.9)))
    return {f"{prefix}{node}": folders.wave(level, 5, peaks.get(node, level)) for node, level in levels.items()}


# the worst pair

@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("first, second", [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")])
def test_each_pair_in_both_orders(tmp_path, monkeypatch, capsys, first, second, high):
    peaks = {first: 1.9, second: 0.05} if high else {first: 0.05, second: 1.9}
    figure, lines, rows = result(tmp_path, monkeypatch, capsys, "one_mos", mos(**peaks))
    assert figure == pytest.approx(1.85 - folders.VDD, abs=EXACT)
    assert lines[0] == "worst device: xdut.XM1, sky130_fd_pr__nfet_01v8"
    sign = "+" if high else "-"
    assert lines[1] == (f"worst pair: {first} on xdut.{first}, {second} on xdut.{second}, "
                        f"V({first}) - V({second}) of {sign}1.850000 V at 5.0000 ns")
    pairs, values = table(rows)
    assert pairs == {"xdut.XM1": (f"{first}-{second}", f"xdut.{first}", f"xdut.{second}")}
    assert values["xdut.XM1"] == pytest.approx((1.85 if high else -1.85, 5e-9), abs=EXACT)


@pytest.mark.parametrize("worse", ["XM1", "XM2"])
def test_the_greater_device_is_the_worst(tmp_path, monkeypatch, capsys, worse):
    # XM1's gate over its source, XM2's body over its drain
    one, two = (1.95, 1.75) if worse == "XM1" else (1.75, 1.95)
    peaks = {"g1": one, "s1": 0.0, "b2": two, "d2": 0.0}
    waves = {f"xdut.{node}{k}": folders.wave(0.5, 3 if k == 1 else 7, peaks.get(f"{node}{k}", 0.5))
             for node in MOS for k in (1, 2)}
    figure, lines, rows = result(tmp_path, monkeypatch, capsys, "two_mos", waves)
    assert figure == pytest.approx(1.95 - folders.VDD, abs=EXACT)
    assert lines[0].startswith(f"worst device: xdut.{worse},")
    pairs, values = table(rows)
    assert pairs == {"xdut.XM1": ("g-s", "xdut.g1", "xdut.s1"), "xdut.XM2": ("d-b", "xdut.d2", "xdut.b2")}
    assert values["xdut.XM1"] == pytest.approx((one, 3e-9), abs=EXACT)
    assert values["xdut.XM2"] == pytest.approx((-two, 7e-9), abs=EXACT)
    assert rows[0]["device"] == f"xdut.{worse}"


@pytest.mark.parametrize("instance", ["xa", "xb"])
def test_every_instance_of_the_cell(tmp_path, monkeypatch, capsys, instance):
    waves = mos("xa.", g=1.84, s=0.0) | mos("xb.", g=1.84, s=0.0)
    waves |= mos(f"{instance}.", d=1.87, b=0.0)
    figure, lines, rows = result(tmp_path, monkeypatch, capsys, "one_mos", waves, instances=("xa", "xb"))
    assert figure == pytest.approx(0.07, abs=EXACT)
    assert lines[0].startswith(f"worst device: {instance}.XM1,")
    assert sorted(row["device"] for row in rows) == ["xa.XM1", "xb.XM1"]


@pytest.mark.parametrize("vdd", [1.8, 1.62, 1.98])
@pytest.mark.parametrize("excess", [0.101, 0.099])
def test_limit(tmp_path, monkeypatch, capsys, vdd, excess):
    figure, _, _ = result(tmp_path, monkeypatch, capsys, "one_mos", mos(g=vdd + excess, b=0.0), vdd=vdd)
    assert figure == pytest.approx(excess, abs=EXACT)
    assert (figure > 0.1) == (excess > 0.1)


def test_under_the_supply_is_negative(tmp_path, monkeypatch, capsys):
    figure, _, _ = result(tmp_path, monkeypatch, capsys, "one_mos", mos(d=1.5, s=0.2))
    assert figure == pytest.approx(1.3 - folders.VDD, abs=EXACT)


@pytest.mark.parametrize("top, bottom", [(2.0, 0.1), (0.1, 2.0)])
def test_mim_capacitor(tmp_path, monkeypatch, capsys, top, bottom):
    waves = {"xdut.t": folders.wave(1.0, 4, top), "xdut.b": folders.wave(0.5, 4, bottom)}
    figure, lines, rows = result(tmp_path, monkeypatch, capsys, "mim", waves)
    assert figure == pytest.approx(0.1, abs=EXACT)
    assert lines[0] == "worst device: xdut.X7, sky130_fd_pr__cap_mim_m3_1"
    pairs, values = table(rows)
    assert pairs == {"xdut.X7": ("c0-c1", "xdut.t", "xdut.b")}
    assert values["xdut.X7"] == pytest.approx((top - bottom, 4e-9), abs=EXACT)


def test_ports_ground_and_node_names(tmp_path, monkeypatch, capsys):
    """Ports take the instance's nets, 0 and gnd are ground, Magic's names are the raw's in lower case."""
    waves = {"vin": folders.wave(0.4), "out": folders.wave(0.9, 3, -0.2), "clk": folders.wave(0.0),
             "xdut.a_n1260_7008#": folders.wave(0.9, 3, 1.7), "xdut.x1/net[3]": folders.wave(0.6),
             "xdut.bus.bit_2": folders.wave(1.3)}
    figure, lines, rows = result(tmp_path, monkeypatch, capsys, "ports", waves)
    assert figure == pytest.approx(0.1, abs=EXACT)
    pairs, values = table(rows)
    assert pairs == {"xdut.X1": ("d-s", "out", "xdut.a_n1260_7008#"), "xdut.X2": ("g-s", "xdut.bus.bit_2", "0"),
                     "xdut.X3": ("c0-c1", "vdd", "xdut.x1/net[3]")}
    differences = [values[device][0] for device in ("xdut.X1", "xdut.X2", "xdut.X3")]
    assert differences == pytest.approx([-1.9, 1.3, 1.2], abs=EXACT)


def test_files_given_by_options(tmp_path, monkeypatch, capsys):
    folders.folder(tmp_path, CELLS, "one_mos", mos(g=1.9, s=0.0), log=folders.LOG.replace("bootstrap.raw", "other.raw"))
    for name, other in (("run.sp", "deck.sp"), ("cells.spice", "netlist.spice"), ("run.log", "ngspice.log"),
                        ("bootstrap.raw", "other.raw")):
        (tmp_path / name).rename(tmp_path / other)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    files = {"deck": "deck.sp", "cells": "netlist.spice", "log": "ngspice.log", "raw": "other.raw", "csv": "out.csv"}
    post["main"]([word for option, name in files.items() for word in (f"--{option}", str(tmp_path / name))]
                 + ["--cell", "one_mos", "--vdd", "1.8"])
    assert capsys.readouterr().out.splitlines()[0] == "overstress_v = 0.100000"
    assert (tmp_path / "out.csv").exists()


# ngspice on a hand case

def test_hand_calculation_on_ngspice(tmp_path):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "ngspice" / name, tmp_path / name)
    # the start-up file as signoff writes it for sky130
    shutil.copy(CASES / "ngspice" / "spiceinit", tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:]
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    # XP1's drain on out at -0.25 V (3.1 to 4 ns) while its body sits on VDD at 1.8 V: 2.05 V, 0.25 V over
    assert float(done.stdout.splitlines()[0].split(" = ")[1]) == pytest.approx(0.25, abs=1e-3)
    assert done.stdout.splitlines()[1] == "worst device: xdut.XP1, sky130_fd_pr__pfet_01v8"
    # ngspice keeps '#', '/', '[' and '.' in a node's name
    _, vectors = post["read_raw"](tmp_path / "bootstrap.raw")
    for node in ("xdut.x1/g[0]#", "xdut.bus.g"):
        assert numpy.abs(vectors[f"v({node})"] - vectors["v(vin)"]).max() < 1e-3


# inputs that must fail

@pytest.mark.parametrize("name", ["run.sp", "cells.spice", "run.log", "bootstrap.raw"])
def test_missing_file_fails(tmp_path, monkeypatch, name):
    folders.folder(tmp_path, CELLS, "one_mos", mos())
    (tmp_path / name).unlink()
    with pytest.raises(BenchError, match=f"can't read {re.escape(str(tmp_path / name))}"):
        run(tmp_path, monkeypatch, "one_mos")


def test_failure_exits_non_zero(tmp_path):
    folders.folder(tmp_path, CELLS, "one_mos", mos())
    (tmp_path / "bootstrap.raw").unlink()
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, str(SCRIPT), "--cell", "one_mos"], capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("bootstrap_stress: can't read")


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(BenchError, match="no run folder"):
        post["main"]([])


@pytest.mark.parametrize("vdd, message", [(None, "is not a number"), ("1.8V", "is not a number"),
                                          ("nan", "not a positive voltage"), ("-1.8", "not a positive voltage")])
def test_wrong_supply_fails(tmp_path, monkeypatch, vdd, message):
    folders.folder(tmp_path, CELLS, "one_mos", mos())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(BenchError, match=message):
        post["main"](["--cell", "one_mos"])


@pytest.mark.parametrize("level", [folders.VDD - 0.0009, folders.VDD + 0.0009])
def test_supply_in_the_raw_just_within(tmp_path, monkeypatch, capsys, level):
    waves = mos() | {"vdd": folders.wave(folders.VDD, 6, level)}
    result(tmp_path, monkeypatch, capsys, "one_mos", waves)


@pytest.mark.parametrize("level", [folders.VDD - 0.0011, folders.VDD + 0.0011])
def test_supply_in_the_raw_just_past_fails(tmp_path, monkeypatch, level):
    folders.folder(tmp_path, CELLS, "one_mos", mos() | {"vdd": folders.wave(folders.VDD, 6, level)})
    with pytest.raises(BenchError, match=f"v\\(vdd\\) is {level:.6f} V at 6.0000 ns, more than 1 mV"):
        run(tmp_path, monkeypatch, "one_mos")


def test_supply_not_in_the_raw_fails(tmp_path, monkeypatch):
    folders.folder(tmp_path, CELLS, "one_mos", mos())
    raw = (tmp_path / "bootstrap.raw").read_bytes()
    (tmp_path / "bootstrap.raw").write_bytes(raw.replace(b"\tv(vdd)\t", b"\tv(vsup)\t"))
    with pytest.raises(BenchError, match=r"no v\(vdd\)"):
        run(tmp_path, monkeypatch, "one_mos")


@pytest.mark.parametrize("cell, deck, message", [
    ("one_mos", "two_mos", "the deck holds no instance of one_mos"),
    ("missing", "missing", "cells.spice defines no subcircuit missing"),
])
def test_no_instance_or_cell_fails(tmp_path, monkeypatch, cell, deck, message):
    folders.folder(tmp_path, CELLS, deck, mos())
    with pytest.raises(BenchError, match=message):
        run(tmp_path, monkeypatch, cell)


def test_instance_inside_a_subcircuit_fails(tmp_path, monkeypatch):
    folders.folder(tmp_path, CELLS, "one_mos", mos())
    inside = ".subckt top vin out clk vdd\nx2 vin out clk vdd 0 one_mos\n.ends\n.control"
    deck = (tmp_path / "run.sp").read_text().replace(".control", inside)
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(BenchError, match="x2 is an instance of one_mos inside a subcircuit"):
        run(tmp_path, monkeypatch, "one_mos")


def test_instance_with_too_few_nets_fails(tmp_path, monkeypatch):
    folders.folder(tmp_path, CELLS, "one_mos", mos())
    (tmp_path / "run.sp").write_text((tmp_path / "run.sp").read_text().replace("+ clk vdd 0", "+ clk vdd"))
    with pytest.raises(BenchError, match="xdut has 4 nets, the cell 5 ports"):
        run(tmp_path, monkeypatch, "one_mos")


@pytest.mark.parametrize("cell, message", [
    ("with_mosfet", "M2 in with_mosfet is neither a kit device nor R or C"),
    ("with_diode", "D1 in with_diode is neither"),
    ("with_source", "V1 in with_source is neither"),
    ("with_parameter", ".param in with_parameter is neither"),
    ("with_subcircuit", "X2 in with_subcircuit is inverter, not a kit device"),
    ("with_resistor", "XR2 in with_resistor is sky130_fd_pr__res_xhigh_po_0p35, not a 1.8 V MOS or MIM capacitor"),
    ("with_thick_oxide", "XM1 in with_thick_oxide is sky130_fd_pr__nfet_g5v0d10v5, not a 1.8 V MOS"),
    ("with_three_nodes", "XM1 has 3 nodes, sky130_fd_pr__nfet_01v8 has 4"),
    ("only_parasitics", "only_parasitics holds no kit device"),
])
def test_wrong_element_in_the_cell_fails(tmp_path, monkeypatch, cell, message):
    folders.folder(tmp_path, CELLS, cell, {"vin": folders.wave(0.4), "out": folders.wave(0.9), "clk": folders.wave(0)})
    with pytest.raises(BenchError, match=re.escape(message)):
        run(tmp_path, monkeypatch, cell)


def test_cell_without_ends_fails(tmp_path, monkeypatch):
    folders.folder(tmp_path, CELLS + ".subckt open VIN VOUT CLK VDD VSS\n", "open", mos())
    with pytest.raises(BenchError, match="open has no .ends"):
        run(tmp_path, monkeypatch, "open")


def test_terminal_not_in_the_raw_fails(tmp_path, monkeypatch):
    waves = mos()
    del waves["xdut.b"]
    folders.folder(tmp_path, CELLS, "one_mos", waves)
    with pytest.raises(BenchError, match="terminal b of xdut.XM1 is on xdut.b, which the raw does not hold"):
        run(tmp_path, monkeypatch, "one_mos")


def points(raw, count):
    """The raw with its header saying count points and as much data, from the first points on."""
    head, _, data = raw.partition(b"Binary:\n")
    size = len(data) // len(folders.TIME) * count
    return re.sub(rb"No. Points: \d+", f"No. Points: {count}".encode(), head) + b"Binary:\n" + data[:size]


def not_finite(raw):
    data = bytearray(raw)
    data[-8:] = numpy.array([numpy.nan]).tobytes()
    return bytes(data)


def backwards(raw):
    head, _, data = raw.partition(b"Binary:\n")
    values = numpy.frombuffer(data, "<f8").reshape(len(folders.TIME), -1).copy()
    values[:, 0] = values[::-1, 0]
    return head + b"Binary:\n" + values.tobytes()


@pytest.mark.parametrize("garble, message", [
    (lambda raw: raw.replace(b"No. Points: 11\n", b""), "has no No. Points in its header"),
    (lambda raw: raw.replace(b"No. Variables: ", b"Variables count: "), "has no No. Variables in its header"),
    (lambda raw: raw.replace(b"Flags: real\n", b""), "has no Flags in its header"),
    (lambda raw: raw.replace(b"Plotname: Transient Analysis\n", b""), "has no Plotname in its header"),
    (lambda raw: raw.replace(b"Flags: real", b"Flags: complex"), "has flags 'complex', not real"),
    (lambda raw: raw.replace(b"Plotname: Transient Analysis", b"Plotname: Operating Point"),
     "holds the plot 'Operating Point', not a transient"),
    (lambda raw: raw.replace(b"No. Points: 11", b"No. Points: eleven"), "a count that is no whole number"),
    (lambda raw: raw.replace(b"Variables:\n", b""), "has no variable list"),
    (lambda raw: raw.replace(b"\t1\tv(vdd)\tvoltage\n", b""), "does not list its 7 variables"),
    (lambda raw: raw.replace(b"Binary:\n", b"Values:\n"), "has no binary data"),
    (lambda raw: raw[:-8], "holds 608 bytes of data, not 11 points of 7 doubles"),
    (lambda raw: raw + bytes(8), "holds 624 bytes of data, not 11 points of 7 doubles"),
    (lambda raw: points(raw, 0), "holds no points"),
    (not_finite, "holds a value that is not finite"),
    (backwards, "has no time that runs forward"),
])
def test_garbled_raw_fails(tmp_path, monkeypatch, garble, message):
    folders.folder(tmp_path, CELLS, "one_mos", mos())
    raw = tmp_path / "bootstrap.raw"
    raw.write_bytes(garble(raw.read_bytes()))
    with pytest.raises(BenchError, match=re.escape(message)):
        run(tmp_path, monkeypatch, "one_mos")


@pytest.mark.parametrize("change, message", [
    (lambda log: "Error: no such vector v(xdut.g)\n" + log, "ngspice reported an error: Error: no such vector"),
    (lambda log: "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n" + log, "Timestep too small"),
    (lambda log: "tran simulation(s) aborted\n" + log, "simulation(s) aborted"),
    (lambda log: log.replace("ron_ohm = 1.037090e+02\n", ""), "the log holds no ron_ohm line"),
    (lambda log: log.replace("1.037090e+02", "nan"), "the log's ron_ohm is 'nan', not a number"),
    (lambda log: log.replace('binary raw file "bootstrap.raw"\n', ""),
     "the log does not show ngspice writing bootstrap.raw, so it may be an earlier run's"),
    (lambda log: log.replace("No. of Data Rows : 11", "No. of Data Rows : 12"),
     "bootstrap.raw holds 11 points, not the 12 rows of the log's transient"),
    (lambda log: log.replace("No. of Data Rows : 11\n", ""), "the log gives no number of data rows"),
])
def test_wrong_log_fails(tmp_path, monkeypatch, change, message):
    folders.folder(tmp_path, CELLS, "one_mos", mos(), log=change(folders.LOG))
    with pytest.raises(BenchError, match=re.escape(message)):
        run(tmp_path, monkeypatch, "one_mos")
