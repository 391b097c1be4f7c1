import pathlib
import subprocess
import sys

import pytest

from olicap import build, netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent

HEAD = "* cell\n.subckt cell INP OUT VDD VSS\n"
TAIL = ".ends cell\n"
MOS = "sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.36 as=0.18 ps=1.36 w=1 l=0.15"


def merged(body, nets=("VDD", "VSS"), head=HEAD):
    return netlist.merge_nets(head + body + TAIL, nets)


def elements(text):
    return [line for line in text.splitlines() if line and line[0] not in "*."]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "olicap.netlist", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# merging

def test_mesh_of_three_pieces_becomes_one_node():
    text = merged("Rw0 VDD VDD__a 2.5\nRw1 VDD__a VDD__b 3.4e+06\nRw2 VDD__b VDD 1.2\n"
                  "Cw0 VDD__a VDD__b 1e-16\nX0 OUT INP VDD__b VDD__a " + MOS + "\n")
    assert elements(text) == ["X0 OUT INP VDD VDD " + MOS]


def test_capacitor_to_a_signal_node_is_kept_and_renamed():
    text = merged("Cw0 VDD__a OUT__b 2e-16\nCw1 INP VSS__c 3e-17\n")
    assert elements(text) == ["Cw0 VDD OUT__b 2e-16", "Cw1 INP VSS 3e-17"]


def test_capacitor_between_merged_nets_is_kept():
    assert elements(merged("Cw0 VDD__a VSS__b 1e-15\n")) == ["Cw0 VDD VSS 1e-15"]


def test_device_terminals_renamed_and_parameters_untouched():
    head = "* cell\n.subckt cell INP OUT AS VSS\n"
    text = merged("X1 OUT__t1 INP AS__t2 as__t3 " + MOS + " nf=2\n", nets=("AS",), head=head)
    assert elements(text) == ["X1 OUT__t1 INP AS AS " + MOS + " nf=2"]


def test_model_name_is_not_a_node():
    head = "* cell\n.subckt cell INP OUT sky130_fd_pr VSS\n"
    text = merged("X1 OUT INP sky130_fd_pr__a VSS " + MOS + "\n", nets=("sky130_fd_pr",), head=head)
    assert elements(text) == ["X1 OUT INP sky130_fd_pr VSS " + MOS]


def test_signal_resistors_untouched():
    body = "Rw0 INP INP__label0xn1 9.75575\nRw1 OUT__a OUT__b 300.034\n"
    assert elements(merged(body)) == body.splitlines()


def test_names_just_past_the_prefix_are_other_nets():
    head = "* cell\n.subckt cell VDDA VDD_x VDD VSS\n"
    body = "Rw0 VDDA VDDA__a 5\nRw1 VDD_x VDD_x__b 6\nCw0 VDDA VDD__c 1e-16\n"
    assert elements(merged(body, head=head)) == ["Rw0 VDDA VDDA__a 5", "Rw1 VDD_x VDD_x__b 6",
                                                 "Cw0 VDDA VDD 1e-16"]


def test_matching_is_case_insensitive_and_writes_the_net_as_given():
    text = merged("Rw0 vdd Vdd__a 2\nX0 OUT INP vdd__A vss__b " + MOS + "\n", nets=("VDD", "vss"))
    assert elements(text) == ["X0 OUT INP VDD vss " + MOS]


def test_comments_blank_lines_and_order_kept():
    body = "Cw1 INP OUT 1e-16\n\n* between\nCw0 OUT VDD__a 1e-16\n"
    text = merged(body)
    assert text.splitlines()[1:] == (HEAD + "Cw1 INP OUT 1e-16\n\n* between\nCw0 OUT VDD 1e-16\n"
                                     + TAIL).splitlines()


def test_first_line_names_the_source_and_nets():
    text = netlist.merge_nets(HEAD + TAIL, ["VDD", "VSS"], source="x.spice")
    assert text.splitlines()[0] == "* written by olicap.netlist from x.spice, nets VDD, VSS merged"


# errors

@pytest.mark.parametrize("line", ["Rw0 VDD__a OUT 3.4e+06", "Rw0 OUT VDD__a 3.4e+06",
                                  "Rw0 VDD__a VSS__b 10", "Rw0 VSS VDD 10"])
def test_resistor_from_a_merged_net_to_another_fails(line):
    with pytest.raises(netlist.NetlistError, match="another net"):
        merged(line + "\n")


def test_net_not_on_the_ports_fails():
    with pytest.raises(netlist.NetlistError, match="VCC not among the ports"):
        merged("Rw0 VCC VCC__a 1\n", nets=("VDD", "VCC"))


@pytest.mark.parametrize("body, message", [
    ("M1 OUT INP VSS VSS nmos w=1\n", "no known kind"),
    ("Rw0 VDD VDD__a\n", "needs 3"),
    ("Cw0 OUT\n", "needs 3"),
    ("Rw0 OUT INP ohms\n", "has value"),
    ("Cw0 OUT INP 1e-16 extra\n", "unparsed words"),
    ("X1 OUT\n", "model name"),
    ("X1 w=1 l=0.15\n", "model name"),
    ("X1 OUT w=1 INP " + MOS + "\n", "parameter before"),
    ("X1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8\n+ w=1 l=0.15\n", "continuation"),
    (".param w=1\n", "not read"),
])
def test_garbled_line_fails(body, message):
    with pytest.raises(netlist.NetlistError, match=message):
        merged(body)


@pytest.mark.parametrize("text, message", [
    ("Cw0 OUT INP 1e-16\n" + HEAD + TAIL, "outside the subcircuit"),
    (HEAD + "Cw0 OUT INP 1e-16\n", "no .ends"),
    ("Cw0 OUT INP 1e-16\n", "outside the subcircuit"),
    ("* nothing\n", "no .subckt"),
    ("* cell\n.subckt cell INP OUT VDD VSS\n+ VDDA\n" + TAIL, "continuation"),
    (HEAD + TAIL + HEAD + TAIL, "a second .subckt"),
])
def test_garbled_file_fails(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.merge_nets(text, ["VDD"])


@pytest.mark.parametrize("nets", [[], ["VDD", "vdd"], ["VDD", "VDD__a"], ["VDD__a", "VDD"]])
def test_empty_or_overlapping_nets_fail(nets):
    with pytest.raises(netlist.NetlistError):
        netlist.merge_nets(HEAD + TAIL, nets)


# command line

def test_command_line_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEAD + "Rw0 VDD VDD__a 2\nCw0 OUT VDD__a 1e-16\n" + TAIL)
    result = run(source, "--net", "VDD", "--out", tmp_path / "out" / "merged.spice")
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "out" / "merged.spice").read_text()
    assert written == netlist.merge_nets(source.read_text(), ["VDD"], source=str(source))
    assert "1 resistors and 0 capacitors dropped" in result.stdout


@pytest.mark.parametrize("body", ["", "Rw0 VDD OUT 2\n"])
def test_command_line_errors_exit_with_one_line(tmp_path, body):
    source = tmp_path / "cell.spice"
    if body:
        source.write_text(HEAD + body + TAIL)
    result = run(source, "--net", "VDD", "--out", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1
    assert not (tmp_path / "merged.spice").exists()


def test_command_line_without_a_net_fails(tmp_path):
    result = run(tmp_path / "cell.spice", "--out", tmp_path / "merged.spice")
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1


# the real comparator, generated and extracted here in a few seconds

def test_extracted_comparator_merges(tmp_path):
    cell = next(cell for cell in build.cells("sky130") if cell.name == "sar_comparator")
    cell.write(tmp_path / "gds", tmp_path / "spice")
    config = tmp_path / "extract.toml"
    config.write_text(f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = ["sar_comparator"]\n\n'
                      f'[[cell]]\nname = "sar_comparator"\nlayout = "{tmp_path}/gds/sar_comparator.gds"\n'
                      f'schematic = "{tmp_path}/spice/sar_comparator.spice"\n'
                      f'ports = "INP INN CLK OUTP OUTN VALID VDD VSS"\nparasitics = "rc"\n')
    subprocess.run(["signoff", "extract", "-j", "1", str(config), "sar_comparator",
                    "--to", str(tmp_path / "extracted"), "--out", str(tmp_path / "signoff")],
                   cwd=ROOT, check=True, capture_output=True, timeout=120)
    text = (tmp_path / "extracted" / "sar_comparator.spice").read_text()
    before = elements(text)
    after = elements(netlist.merge_nets(text, ["VDD", "VSS"]))

    def kind(lines, letter):
        return [line for line in lines if line[0] == letter]

    supply = {"VDD", "VSS"}
    assert len(kind(after, "X")) == len(kind(before, "X")) > 0
    assert not [word for line in after for word in line.split() if word.upper().startswith(("VDD__", "VSS__"))]
    assert not [line for line in kind(after, "R") if supply & set(line.split()[1:3])]
    assert kind(after, "R") == [line for line in kind(before, "R")
                                if not {word.split("__")[0] for word in line.split()[1:3]} & supply]
    assert len(kind(after, "C")) <= len(kind(before, "C"))
