"""Writes every primitive's layout, subcircuit and declaration into a build folder."""

import argparse
import pathlib

from olicap import kits
from olicap.blocks import bootstrap, comparator, dac
from olicap.primitives import guard_ring, mim_array, mirror, pair, transistor

MSB_GROUPS = [("B32", 32), ("B16", 16), ("B8", 8), ("B4", 4), ("B2", 2), ("B1", 1), ("SPARE", 1)]
LSB_GROUPS = [("B4", 4), ("B2", 2), ("B1", 1), ("SPLIT", 1)]


# gate length of the cascoded mirror: the 1.2 V kit needs longer cascodes for their output
# resistance at 1.08 V
MIRROR_LENGTH = {"sky130": 1.0, "sg13g2": 2.0}


def cells(kit_name):
    kit = kits.load(kit_name)
    shortest = kit.MOS["length"][0]
    blocks = [comparator.generate(kit), dac.generate(kit), bootstrap.generate(kit)] if kit.NAME == "sky130" else []
    return [
        mim_array.generate(kit, "mim_msb", MSB_GROUPS, 8, 8),
        mim_array.generate(kit, "mim_lsb", LSB_GROUPS, 2, 4, join="bus" if kit.NAME == "sky130" else None),
        guard_ring.generate(kit, "guard_ring", 10.0, 10.0, "ptap"),
        pair.generate(kit, "pair_id_n", "interdigitated", "nfet"),
        pair.generate(kit, "pair_id_p", "interdigitated", "pfet"),
        pair.generate(kit, "pair_cc_n", "common_centroid", "nfet"),
        pair.generate(kit, "pair_cc_p", "common_centroid", "pfet"),
        mirror.generate(kit, "mirror_n", ratio=2, length=MIRROR_LENGTH[kit.NAME]),
        transistor.generate(kit, "nfet_3f", "nfet", fingers=3, finger_width=1.5, length=shortest),
        transistor.generate(kit, "pfet_4f", "pfet", fingers=4, finger_width=2.0, length=0.35),
    ] + blocks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olicap.build")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default="build")
    parser.add_argument("names", nargs="*", help="cells to write; all when none is named")
    options = parser.parse_args(argv)
    out = pathlib.Path(options.out)
    made = cells(options.kit)
    unknown = set(options.names) - {cell.name for cell in made}
    if unknown:
        parser.error(f"no cell named {', '.join(sorted(unknown))}")
    for cell in made:
        if not options.names or cell.name in options.names:
            cell.write(out / "gds", out / "spice")
            print(f"{cell.name}: {out / 'gds' / cell.name}.gds")


if __name__ == "__main__":
    main()
