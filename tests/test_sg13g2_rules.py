import random
import re

import pytest

from olicap.checks import sg13g2_rules
from tests.cases import sg13g2_rule_cases as cases


def _rules(tmp_path, shapes, cell="TOP"):
    gds = cases.write(tmp_path / "case.gds", shapes, cell)
    _, violations = sg13g2_rules.check(gds)
    return [rule for rule, _, _ in violations]


# every limit, just inside and just past

@pytest.mark.parametrize("name, shapes, expected", cases.limit_cases(), ids=[case[0] for case in cases.limit_cases()])
def test_limit(tmp_path, name, shapes, expected):
    rules = _rules(tmp_path, shapes, name)
    assert set(rules) == expected
    assert len(rules) == len(expected)


def test_every_rule_has_its_limit_cases():
    past = set().union(*(expected for _, _, expected in cases.limit_cases()))
    assert past == {rule for rule, *_ in sg13g2_rules.WIDE_LINE_RULES} | {"LU.b"}


# latch-up

@pytest.mark.parametrize("near_first", [True, False])
def test_nearer_of_two_ties_counts(tmp_path, near_first):
    assert _rules(tmp_path, cases.two_ties(19.9, 25.0, near_first)) == []


@pytest.mark.parametrize("near_first", [True, False])
def test_two_ties_both_out_of_reach(tmp_path, near_first):
    assert _rules(tmp_path, cases.two_ties(20.1, 25.0, near_first)) == ["LU.b"]


def test_tie_at_exactly_the_reach_passes(tmp_path):
    assert _rules(tmp_path, cases.tie_beside(20.0)) == []


def test_far_end_of_nplus_beyond_reach_fails(tmp_path):
    # the deck passes this strip because its near end is within reach
    assert _rules(tmp_path, cases.long_nplus(5.0, 40.0)) == ["LU.b"]
    assert _rules(tmp_path, cases.long_nplus(5.0, 14.9)) == []


@pytest.mark.parametrize("distance, expected", [(19.9, []), (20.1, ["LU.b"]), (21.0, ["LU.b"])])
def test_reach_is_round_off_axis(tmp_path, distance, expected):
    # at 22.5 degrees the deck's octagon reaches 21.6 um
    assert _rules(tmp_path, cases.tie_diagonal(distance, 22.5)) == expected


def test_pplus_in_nwell_is_no_tie(tmp_path):
    assert _rules(tmp_path, cases.tie_in_nwell(5.0)) == ["LU.b"]


def test_nwell_tap_needs_no_substrate_tie(tmp_path):
    assert _rules(tmp_path, cases.nplus_in_nwell()) == []


@pytest.mark.parametrize("gap, expected", [(19.9, []), (20.1, ["LU.b"])])
def test_tie_in_a_child_cell_counts(tmp_path, gap, expected):
    gds = cases.write_nested(tmp_path / "case.gds", cases.nplus(5.0 + gap, 3.0), cases.tie(0.0, 0.0), (5.0, 3.0))
    _, violations = sg13g2_rules.check(gds)
    assert [rule for rule, _, _ in violations] == expected


def test_nsd_block_makes_no_nplus(tmp_path):
    assert _rules(tmp_path, cases.nplus(0.0, 0.0) + [("nSD.block", (-1.0, -1.0, 2.0, 2.0))]) == []


def test_tie_under_pwell_block_does_not_count(tmp_path):
    assert _rules(tmp_path, cases.tie_beside(5.0) + [("PWell.block", (-1.0, -1.0, 2.0, 2.0))]) == ["LU.b"]


def test_nplus_without_any_tie_fails(tmp_path):
    assert _rules(tmp_path, cases.nplus(0.0, 0.0)) == ["LU.b"]


# wide lines

@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("layer, rule, wide, narrow, gap", [
    ("Metal1", "M1.e", 0.31, 0.30, 0.2),
    ("Metal3", "M3.e", 0.40, 0.39, 0.22),
    ("Metal2", "M2.f", 10.05, 10.0, 0.5),
    ("TopMetal2", "TM2.bR", 5.05, 5.0, 4.0),
])
def test_wider_of_two_lines_decides(tmp_path, wide_left, layer, rule, wide, narrow, gap):
    run = {"TM2.bR": 60.0}.get(rule, 12.0)
    assert _rules(tmp_path, cases.line_pair(layer, wide, narrow, run, gap, wide_left)) == [rule]


@pytest.mark.parametrize("wide_left", [True, False])
def test_two_narrow_lines_pass(tmp_path, wide_left):
    assert _rules(tmp_path, cases.line_pair("Metal1", 0.30, 0.16, 2.0, 0.2, wide_left)) == []


@pytest.mark.parametrize("layer, wide, narrow, run, gap", [
    ("Metal1", 0.5, 0.16, 2.0, 0.22),
    ("Metal4", 0.5, 0.2, 2.0, 0.24),
    ("Metal5", 12.0, 0.2, 12.0, 0.6),
    ("TopMetal2", 6.0, 2.0, 60.0, 5.0),
])
def test_space_at_exactly_the_limit_passes(tmp_path, layer, wide, narrow, run, gap):
    assert _rules(tmp_path, cases.line_pair(layer, wide, narrow, run, gap)) == []


def test_line_folded_beside_itself_counts(tmp_path):
    assert _rules(tmp_path, cases.folded_line()) == ["M1.e"]


def test_inductor_line_is_not_wide(tmp_path):
    shapes = cases.line_pair("TopMetal2", 6.0, 2.0, 60.0, 4.0)
    gds = cases.write(tmp_path / "case.gds", shapes)
    layout = sg13g2_rules.kdb.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(27, 0)).insert(sg13g2_rules.kdb.Box(-1000, -1000, 7000, 65000))
    layout.write(str(gds))
    assert sg13g2_rules.check(gds)[1] == []


def test_gallery_keeps_cases_apart(tmp_path):
    found = cases.script_findings(cases.write_gallery(tmp_path / "rule_cases.gds"))
    for name, _, expected in cases.limit_cases():
        assert sorted(found.get(name, [])) == sorted(expected), name


# command line

def test_main_prints_violations_and_fails(tmp_path, capsys):
    shapes = cases.tie_beside(20.1) + cases.line_pair("Metal2", 0.5, 0.2, 2.0, 0.235)
    gds = cases.write(tmp_path / "case.gds", shapes, "pair")
    assert sg13g2_rules.main([str(gds)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "sg13g2_rules pair: 2 violations"
    assert re.fullmatch(r"LU\.b: .* at \(21\.000, 0\.000\) to \(21\.100, 1\.000\)", lines[0])
    assert re.fullmatch(r"M2\.e: .* at \(0\.500, 1\.951\) to \(0\.735, 4\.049\)", lines[1])


def test_main_passes_clean_cell(tmp_path, capsys):
    gds = cases.write(tmp_path / "case.gds", cases.tie_beside(19.9), "clean_cell")
    assert sg13g2_rules.main([str(gds), "clean_cell"]) == 0
    assert capsys.readouterr().out.splitlines() == ["sg13g2_rules clean_cell: clean"]


# inputs that must fail

def _fails(capsys, arguments, message):
    assert sg13g2_rules.main([str(argument) for argument in arguments]) == 2
    captured = capsys.readouterr()
    assert "clean" not in captured.out
    assert message in captured.err


def test_missing_gds_fails(tmp_path, capsys):
    _fails(capsys, [tmp_path / "absent.gds"], "no such file")


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    _fails(capsys, [gds], "can't be read")


def test_truncated_gds_fails(tmp_path, capsys):
    gds = cases.write(tmp_path / "case.gds", cases.tie_beside(1.0))
    gds.write_bytes(gds.read_bytes()[:100])
    _fails(capsys, [gds], "can't be read")


def test_missing_cell_fails(tmp_path, capsys):
    gds = cases.write(tmp_path / "case.gds", cases.tie_beside(1.0), "present")
    _fails(capsys, [gds, "absent"], "no cell named absent")


def test_several_tops_without_cell_fail(tmp_path, capsys):
    gds = cases.write(tmp_path / "case.gds", cases.tie_beside(1.0), "first")
    layout = sg13g2_rules.kdb.Layout()
    layout.read(str(gds))
    layout.create_cell("second")
    layout.write(str(gds))
    _fails(capsys, [gds], "several top cells")


def test_empty_layout_fails(tmp_path, capsys):
    gds = tmp_path / "empty.gds"
    sg13g2_rules.kdb.Layout().write(str(gds))
    _fails(capsys, [gds], "no cells")


def test_empty_cell_fails(tmp_path, capsys):
    _fails(capsys, [cases.write(tmp_path / "case.gds", [], "blank")], "is empty")
