import pathlib
import runpy
import subprocess

import pytest

from olicap import kits
from olicap.primitives import mim_array
from tests.cases import decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
ratio = runpy.run_path(str(ROOT / "benches" / "mim_ratio.py"))
BenchError = ratio["BenchError"]

MSB = {"b32": 32, "b16": 16, "b8": 8, "b4": 4, "b2": 2, "b1": 1, "spare": 1}
LSB = {"b4": 4, "b2": 2, "b1": 1, "split": 1}


def mim(width, length):
    """cap_mim_m3_1 at tt: 2 fF/um2 over the drawn size grown by 0.15 um (sw_cap_mim_ca, sw_cap_mim_dw)."""
    return 2e-15 * (width + 0.15) * (length + 0.15)


def cmim(width, length):
    """cap_cmim at typ: 1.5 fF/um2 over the area and 0.04 fF/um over the perimeter (cmim_core's CJ and CJSW)."""
    return 1.5e-15 * width * length + 40e-18 * 2 * (width + length)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert ratio["worst"]({"a": 0.03, "b": -0.04}) == pytest.approx(0.04)
    assert ratio["worst"]({"a": -0.04, "b": 0.03}) == pytest.approx(0.04)
    assert ratio["worst"]({"a": 0.04, "b": -0.03}) == pytest.approx(0.04)


def test_exact_binary_groups_have_no_error():
    errors, mean = ratio["ratio_errors"]({port: weight * 9e-15 for port, weight in MSB.items()}, MSB)
    assert mean == pytest.approx(9e-15)
    assert ratio["worst"](errors) == pytest.approx(0, abs=1e-12)


def test_one_group_off_by_a_tenth_of_a_unit():
    caps = {port: weight * 1.0 for port, weight in LSB.items()} | {"b1": 1.1}
    errors, mean = ratio["ratio_errors"](caps, LSB)
    assert mean == pytest.approx(8.1 / 8)
    assert errors["b1"] == pytest.approx(1.1 / mean - 1)
    assert errors["b4"] == pytest.approx(4 / mean - 4)


@pytest.mark.parametrize("text, message", [
    ("", "no cap_CELL__PORT line"),
    ("cap_mim_lsb__b4 = abc\n", "has no number"),
    ("cap_mim_lsb__b4 3.1e-14\n", "is not cap_CELL__PORT = value"),
    ("cap_mim_lsb__b4 = -3.1e-14\n", "no positive capacitance"),
    ("cap_mim_lsb__b4 = nan\n", "no positive capacitance"),
])
def test_garbled_logs_fail(text, message):
    with pytest.raises(BenchError, match=message):
        ratio["read_caps"](text)


def test_missing_group_fails():
    with pytest.raises(BenchError, match="differ from groups declared"):
        ratio["ratio_errors"]({"b4": 4.0, "b2": 2.0, "b1": 1.0}, LSB)


def test_missing_log_and_declaration_fail(tmp_path, built):
    with pytest.raises(BenchError, match="can't read"):
        ratio["main"]([str(tmp_path / "run.log"), str(built / "gds")])
    (tmp_path / "run.log").write_text("cap_mim_lsb__b4 = 3.7e-14\n")
    with pytest.raises(BenchError, match="no groups and weights"):
        ratio["main"]([str(tmp_path / "run.log"), str(tmp_path)])


def test_script_exits_non_zero_on_failure(tmp_path):
    done = subprocess.run(["python3", str(ROOT / "benches" / "mim_ratio.py"), str(tmp_path / "none.log"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "can't read" in done.stderr


# known-answer netlist, the unit's hand value and the fixture that builds the kit's declarations
KNOWN = {"sky130": ("mim_known.spice", mim, 9.245e-15, "built"),
         "sg13g2": ("mim_known_sg13g2.spice", cmim, 6.32e-15, "built_sg13g2")}


@pytest.mark.parametrize("kit", KNOWN)
def test_bench_against_hand_calculation(tmp_path, request, capsys, kit):
    """The bench deck and post script on arrays whose group capacitances are known from the model."""
    netlist, capacitance, unit_value, declarations = KNOWN[kit]
    text = decks.run_bench("mim_array.sp", [ROOT / "tests" / "cases" / netlist], tmp_path, kit=kit)
    (tmp_path / "run.log").write_text(text)

    caps = ratio["read_caps"](text)
    unit = capacitance(2, 2)
    assert unit == pytest.approx(unit_value)
    for port, weight in MSB.items():
        expected = capacitance(2, 4) if port == "b1" else weight * unit
        assert caps["mim_msb"][port] == pytest.approx(expected, rel=1e-3)
    for port, weight in LSB.items():
        expected = capacitance(3, 3) if port == "split" else weight * unit
        assert caps["mim_lsb"][port] == pytest.approx(expected, rel=1e-3)

    ratio["main"]([str(tmp_path / "run.log"), str(request.getfixturevalue(declarations) / "gds")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    mean_msb = (63 * unit + capacitance(2, 4)) / 64
    mean_lsb = (7 * unit + capacitance(3, 3)) / 8
    assert float(printed["error_mim_msb__b1"]) == pytest.approx(capacitance(2, 4) / mean_msb - 1, rel=1e-3)
    assert float(printed["error_mim_msb__b32"]) == pytest.approx(32 * unit / mean_msb - 32, rel=1e-3)
    assert float(printed["error_mim_lsb__split"]) == pytest.approx(capacitance(3, 3) / mean_lsb - 1, rel=1e-3)
    assert float(printed["error_mim_lsb__b4"]) == pytest.approx(4 * unit / mean_lsb - 4, rel=1e-3)
    assert float(printed["unit_ff_mim_msb"]) == pytest.approx(mean_msb * 1e15, rel=1e-3)


def test_declarations_option_sets_the_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("cap_mim_lsb__b4 = 4e-15\ncap_mim_lsb__b2 = 2e-15\n"
                                      "cap_mim_lsb__b1 = 1e-15\ncap_mim_lsb__split = 1e-15\n")
    folder = tmp_path / "gds"
    mim_array.generate(kits.load("sg13g2"), "mim_lsb", [("B4", 4), ("B2", 2), ("B1", 1), ("SPLIT", 1)], 2, 4).write(folder, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ratio["main"](["--declarations", str(folder)])
    assert "ratio_error_units = 0.000000" in capsys.readouterr().out
    with pytest.raises(BenchError, match="no groups and weights"):
        ratio["main"](["--declarations", str(tmp_path / "none")])
    with pytest.raises(BenchError, match="once"):
        ratio["main"]([str(tmp_path / "run.log"), str(folder), "--declarations", str(folder)])
