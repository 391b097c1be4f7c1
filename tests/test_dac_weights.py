import json
import pathlib
import runpy

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
script = runpy.run_path(str(ROOT / "benches" / "dac_weights.py"))
BenchError = script["BenchError"]

LOG = """cap_mim_msb__b32 = 3.2e-13
cap_mim_msb__b16 = 1.6e-13
cap_mim_msb__b8 = 8e-14
cap_mim_msb__b4 = 4e-14
cap_mim_msb__b2 = 2e-14
cap_mim_msb__b1 = 1e-14
cap_mim_msb__spare = 1e-14
cap_mim_lsb__b4 = 4e-14
cap_mim_lsb__b2 = 2e-14
cap_mim_lsb__b1 = 1e-14
cap_mim_lsb__split = 1.1e-14
"""
MSB = """.subckt mim_msb TOP B32 B16 B8 B4 B2 B1 SPARE REF
Cw0 REF TOP 2f
Cw1 TOP untied_substrate 3e-15
Cw2 B32 TOP 1e-15
Cw3 REF untied_substrate 9e-15
.ends
"""
LSB = """.subckt mim_lsb TOP B4 B2 B1 SPLIT REF
Cw0 TOP REF 0.5f
Cw1 untied_substrate TOP 0.25e-15
Cw2 SPLIT TOP 0.4f
.ends
"""


def folder(tmp_path, log=LOG, msb=MSB, lsb=LSB):
    for name, text in (("run.log", log), ("mim_msb.spice", msb), ("mim_lsb.spice", lsb)):
        if text is not None:
            (tmp_path / name).write_text(text)
    return tmp_path


def test_weights_from_a_known_log_and_netlists(tmp_path):
    table = script["weights"](folder(tmp_path) / "run.log", tmp_path)
    side = table["p"]
    assert side["msb"] == pytest.approx([320, 160, 80, 40, 20, 10])
    assert side["lsb"] == pytest.approx([40, 20, 10])
    assert side["split"] == pytest.approx(11)
    # TOP to REF and the substrate, either node first; TOP to SPLIT or a group is not parasitic
    assert side["lsb_parasitic"] == pytest.approx(0.75)
    # 2 fF to REF, 3 fF to the substrate and the spare unit's 10 fF
    assert side["top_parasitic"] == pytest.approx(15)
    assert table["n"] == side


def test_command_writes_a_file_the_model_reads(tmp_path):
    from olicap.model import loop
    out = tmp_path / "weights.json"
    script["main"]([str(folder(tmp_path) / "run.log"), str(tmp_path), str(out)])
    p, n = loop.load_weights(out)
    assert p.split == pytest.approx(11) and json.loads(out.read_text())["n"]["lsb"] == pytest.approx([40, 20, 10])


@pytest.mark.parametrize("text, value", [("2f", 2e-15), ("3e-15", 3e-15), ("0.5F", 0.5e-15), ("1.5p", 1.5e-12),
                                         ("c=2f", None)])
def test_spice_values(text, value):
    if value is None:
        with pytest.raises(BenchError):
            script["spice_value"](text)
    else:
        assert script["spice_value"](text) == pytest.approx(value)


@pytest.mark.parametrize("change, message", [
    ({"log": None}, "can't read"),
    ({"msb": None}, "can't read"),
    ({"log": LOG.replace("cap_mim_lsb__split = 1.1e-14\n", "")}, "group split"),
    ({"lsb": "Cw0 TOP\n"}, "two nodes"),
    ({"lsb": "Cw0 TOP REF x2\n"}, "SPICE number"),
    ({"msb": ".subckt mim_msb TOP\n.ends\n"}, "no capacitor"),
    ({"lsb": "Cw0 TOP REF -1f\n"}, "negative"),
])
def test_missing_or_garbled_inputs_fail(tmp_path, change, message):
    path = folder(tmp_path, **change)
    with pytest.raises(BenchError, match=message):
        script["weights"](path / "run.log", path)
