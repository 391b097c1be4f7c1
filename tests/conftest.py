import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from olicap import build  # noqa: E402


def _build(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp(f"build_{kit}")
    for cell in build.cells(kit):
        cell.write(folder / "gds", folder / "spice")
    return folder


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every SKY130 cell, written once for the session."""
    return _build(tmp_path_factory, "sky130")


@pytest.fixture(scope="session")
def built_sg13g2(tmp_path_factory):
    """Every SG13G2 cell, written once for the session."""
    return _build(tmp_path_factory, "sg13g2")
