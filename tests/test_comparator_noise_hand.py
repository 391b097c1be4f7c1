import math
import pathlib
import runpy

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
hand = runpy.run_path(str(ROOT / "benches" / "comparator_noise_hand.py"))
HandError = hand["HandError"]
KT = 1.380649e-23 * 300.15


def test_pair_sigma_is_4kT_gamma_over_gm_T():
    sigma = hand["pair_sigma"](2 / 3, 1e-3, 200e-12, 27.0)
    assert sigma == pytest.approx(math.sqrt(4 * KT * (2 / 3) / (1e-3 * 200e-12)))
    assert sigma == pytest.approx(235.1e-6, rel=1e-3)


def test_pair_sigma_falls_with_transconductance_and_time():
    base = hand["pair_sigma"](1.0, 1e-3, 200e-12, 27.0)
    assert hand["pair_sigma"](1.0, 2e-3, 200e-12, 27.0) == pytest.approx(base / math.sqrt(2))
    assert hand["pair_sigma"](1.0, 1e-3, 400e-12, 27.0) == pytest.approx(base / math.sqrt(2))
    assert hand["pair_sigma"](2.0, 1e-3, 200e-12, 27.0) == pytest.approx(base * math.sqrt(2))


def test_noise_factor_from_current_and_gate_noise():
    transconductance, gamma = 9e-4, 2.0
    current = math.sqrt(4 * KT * gamma * transconductance)
    found, gm = hand["noise_factor"](current, current / transconductance, 27.0)
    assert found == pytest.approx(gamma)
    assert gm == pytest.approx(transconductance)


def test_values_reads_one_line():
    assert hand["values"]("x\ntransconductance 0.000793148\n", "transconductance", 1) == [0.000793148]
    assert hand["values"]("device 5.5E-12 6.09e-09", "device", 2) == [5.5e-12, 6.09e-9]


@pytest.mark.parametrize("text", ["", "transconductance\n", "transconductance abc\n", "transconductance -1e-3\n",
                                  "transconductance 1e-3\ntransconductance 2e-3\n", "transconductance 1e-3 2e-3\n"])
def test_missing_or_garbled_lines_fail(text):
    with pytest.raises(HandError):
        hand["values"](text, "transconductance", 1)


def test_missing_post_figure_fails():
    assert hand["figure"]("sigma_tran_uv = 363.468\n", "sigma_tran_uv") == pytest.approx(363.468)
    with pytest.raises(HandError, match="sigma_noise_uv"):
        hand["figure"]("sigma_tran_uv = 363.468\n", "sigma_noise_uv")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(HandError, match="can't read the run"):
        hand["main"]([str(tmp_path / "none")])
