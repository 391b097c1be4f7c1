"""Geometry helpers shared by the generators."""

import importlib


def rows_for(kit):
    """The module that draws MOS rows on a kit: our own fingers, or the kit's PCells where its MOS
    table names them."""
    if "pcell" in kit.MOS["nfet"]:
        return importlib.import_module("olicap.draw.pcell_mos")
    return importlib.import_module("olicap.draw.mos")
