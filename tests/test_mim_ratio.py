import pathlib
import runpy
import subprocess

import pytest

from tests.cases import decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
ratio = runpy.run_path(str(ROOT / "benches" / "mim_ratio.py"))
BenchError = ratio["BenchError"]

MSB = {"b32": 32, "b16": 16, "b8": 8, "b4": 4, "b2": 2, "b1": 1, "spare": 1}
LSB = {"b4": 4, "b2": 2, "b1": 1, "split": 1}


def mim(width, length):
    """cap_mim_m3_1 at tt: 2 fF/um2 over the drawn size grown by 0.15 um (sw_cap_mim_ca, sw_cap_mim_dw)."""
    return 2e-15 * (width + 0.15) * (length + 0.15)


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


def test_bench_against_hand_calculation(tmp_path, built, capsys):
    """The bench deck and post script on arrays whose group capacitances are known from the model."""
    text = decks.run_bench("mim_array.sp", [ROOT / "tests" / "cases" / "mim_known.spice"], tmp_path)
    (tmp_path / "run.log").write_text(text)

    caps = ratio["read_caps"](text)
    unit = mim(2, 2)
    assert unit == pytest.approx(9.245e-15)
    for port, weight in MSB.items():
        expected = mim(2, 4) if port == "b1" else weight * unit
        assert caps["mim_msb"][port] == pytest.approx(expected, rel=1e-3)
    assert caps["mim_lsb"]["split"] == pytest.approx(mim(3, 3), rel=1e-3)

    ratio["main"]([str(tmp_path / "run.log"), str(built / "gds")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    mean_msb = (63 * unit + mim(2, 4)) / 64
    mean_lsb = (7 * unit + mim(3, 3)) / 8
    assert float(printed["error_mim_msb__b1"]) == pytest.approx(mim(2, 4) / mean_msb - 1, rel=1e-3)
    assert float(printed["error_mim_msb__b32"]) == pytest.approx(32 * unit / mean_msb - 32, rel=1e-3)
    assert float(printed["error_mim_lsb__split"]) == pytest.approx(mim(3, 3) / mean_lsb - 1, rel=1e-3)
    assert float(printed["error_mim_lsb__b4"]) == pytest.approx(4 * unit / mean_lsb - 4, rel=1e-3)
    assert float(printed["unit_ff_mim_msb"]) == pytest.approx(mean_msb * 1e15, rel=1e-3)
