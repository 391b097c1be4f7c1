import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from olicap import build  # noqa: E402


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every SKY130 cell, written once for the session."""
    folder = tmp_path_factory.mktemp("build")
    for cell in build.cells("sky130"):
        cell.write(folder / "gds", folder / "spice")
    return folder
