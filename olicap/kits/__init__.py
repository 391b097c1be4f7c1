"""Process data that the generators draw with, one module for each kit."""

import importlib

KITS = {"sky130": "olicap.kits.sky130", "sg13g2": "olicap.kits.sg13g2"}


def load(name):
    if name not in KITS:
        raise ValueError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}")
    return importlib.import_module(KITS[name])
