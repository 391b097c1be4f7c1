"""Writes sar_dac.spice: a stand-in for sar_dac with the cell's ports and inner nets, ideal
capacitors of known unequal values and the kit's switches, driven by ideal gates, for the
linearity bench's hand check."""

import pathlib

# capacitances in fF; the sides differ, so that a mix-up of P and N shows
SIDES = {
    "p": {"msb": [313.0, 157.5, 78.1, 39.6, 19.4, 9.9], "lsb": [39.0, 19.8, 9.7], "split": 10.3,
          "lsb_parasitic": 0.85, "top_parasitic": 20.5},
    "n": {"msb": [315.2, 156.1, 78.9, 39.1, 19.8, 9.6], "lsb": [39.4, 19.5, 9.9], "split": 9.6,
          "lsb_parasitic": 1.3, "top_parasitic": 18.0},
}
# the parts of lsb_parasitic and top_parasitic that go to VREFP, which the bench drives
REFERENCE = {"p": {"lsb": 0.1, "top": 0.5}, "n": {"lsb": 0.2, "top": 0.3}}
# couplings from the LSB bottom plates 2, 1 and 0 straight to the MSB top plate
DIRECT = {"p": (0.0, 0.3, 0.0), "n": (0.2, 0.0, 0.1)}
# each bottom plate's wiring to the substrate, which no top plate sees
BOTTOM = 4.0
MSB_BITS = (8, 7, 6, 5, 4, 3)
LSB_BITS = (2, 1, 0)
PORTS = ("TOPP TOPN " + " ".join(f"P_UP[{k}]" for k in range(8, -1, -1)) + " "
         + " ".join(f"P_DOWN[{k}]" for k in range(8, -1, -1)) + " TRACK VREFP VREFN VCM VDD VSS")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def side(name, values):
    letter = name.upper()
    top, lsb = f"TOP{letter}", f"LSB{letter}"
    lines = []
    for bit, value in zip(MSB_BITS, values["msb"]):
        lines.append(f"C{letter}{bit} {top} B{letter}{bit} {value}f")
    for bit, value in zip(LSB_BITS, values["lsb"]):
        lines.append(f"C{letter}{bit} {lsb} B{letter}{bit} {value}f")
    reference = REFERENCE[name]
    lines += [f"CS{letter} {lsb} {top} {values['split']}f",
              f"CP{letter} {lsb} VSS {values['lsb_parasitic'] - reference['lsb']:.4g}f",
              f"CR{letter} {lsb} VREFP {reference['lsb']}f",
              f"CT{letter} {top} VSS {values['top_parasitic'] - reference['top']:.4g}f",
              f"CU{letter} {top} VREFP {reference['top']}f",
              f"XT{letter} {lsb} TRACK VCM VSS {NFET} w=0.42 l=0.15"]
    lines += [f"CX{letter}{bit} B{letter}{bit} {top} {value}f" for bit, value in zip(LSB_BITS, DIRECT[name]) if value]
    # P goes to VREFP on P_UP and N on P_DOWN
    high, low = ("upb", "down") if name == "p" else ("downb", "up")
    for bit in range(9):
        plate = f"B{letter}{bit}"
        lines += [f"CB{letter}{bit} {plate} VSS {BOTTOM}f",
                  f"XH{letter}{bit} {plate} {high}{bit} VREFP VDD {PFET} w=2 l=0.15",
                  f"XL{letter}{bit} {plate} {low}{bit} VREFN VSS {NFET} w=1 l=0.15",
                  f"XMN{letter}{bit} {plate} held{bit} VCM VSS {NFET} w=1 l=0.15",
                  f"XMP{letter}{bit} {plate} moved{bit} VCM VDD {PFET} w=2 l=0.15"]
    return lines


def decoder():
    """Ideal gate drives from the controls: both inverses, and VCM while neither is high."""
    lines = []
    for bit in range(9):
        up, down = f"P_UP[{bit}]", f"P_DOWN[{bit}]"
        lines += [f"E{bit}U up{bit} VSS {up} VSS 1",
                  f"E{bit}D down{bit} VSS {down} VSS 1",
                  f"E{bit}UB upb{bit} VSS VDD {up} 1",
                  f"E{bit}DB downb{bit} VSS VDD {down} 1",
                  f"E{bit}B moved{bit} VSS poly(2) {up} VSS {down} VSS 0 1 1",
                  f"E{bit}I held{bit} VSS VDD moved{bit} 1"]
    return lines


def main():
    lines = ["* sar_dac stand-in for the linearity bench's hand check: ideal capacitors, values in fF.",
             "* Written by tests/cases/dac_linearity/stand_in.py.",
             f".subckt sar_dac {PORTS}",
             *decoder(), *side("p", SIDES["p"]), *side("n", SIDES["n"]), ".ends"]
    (pathlib.Path(__file__).parent / "sar_dac.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
