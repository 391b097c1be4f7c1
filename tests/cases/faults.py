"""Applies a planted fault's patch to a copy of the package and writes a block's subcircuit there."""

import shutil
import subprocess

from tests.cases.decks import ROOT


def patched_spice(tmp_path, name, block):
    """The subcircuit that olicap.blocks.<block> writes with tests/faults/<name>.patch applied."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "olicap", copy / "olicap")
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    script = (f"import sys; sys.path.insert(0, '.'); from olicap import kits; from olicap.blocks import {block};"
              f"print({block}.generate(kits.load('sky130')).spice)")
    return subprocess.run(["python3", "-c", script], cwd=copy, check=True, capture_output=True, text=True).stdout
