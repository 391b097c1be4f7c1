"""Writes mim_known.spice and mim_known_sg13g2.spice: arrays whose group capacitances follow by
hand from each kit's model."""

import pathlib

MSB = [("B32", 32), ("B16", 16), ("B8", 8), ("B4", 4), ("B2", 2), ("B1", 1), ("SPARE", 1)]
LSB = [("B4", 4), ("B2", 2), ("B1", 1), ("SPLIT", 1)]
ODD = {("mim_msb", "B1"): (2, 4), ("mim_lsb", "SPLIT"): (3, 3)}

# file, title and unit of each kit
KITS = {
    "sky130": ("mim_known.spice", "Arrays", "sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"),
    "sg13g2": ("mim_known_sg13g2.spice", "SG13G2 arrays", "cap_cmim w={width}u l={length}u"),
}


def subcircuit(name, groups, unit):
    lines = [f".subckt {name} TOP {' '.join(port for port, _ in groups)} REF"]
    count = 0
    for port, weight in groups:
        width, length = ODD.get((name, port), (2, 2))
        for _ in range(weight):
            lines.append(f"XU{count} TOP {port} " + unit.format(width=width, length=length))
            count += 1
    lines.append(".ends")
    return lines


def main():
    for file, title, unit in KITS.values():
        lines = [f"* {title} with known unequal units for the mim_array bench's hand check.",
                 "* Written by tests/cases/mim_known.py: every unit is 2 x 2 um but B1 of mim_msb and SPLIT of mim_lsb."]
        lines += subcircuit("mim_msb", MSB, unit) + subcircuit("mim_lsb", LSB, unit)
        (pathlib.Path(__file__).parent / file).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
