"""A stand-in for sar_dac in the settling bench: each bottom plate an RC of known values.

Each plate's drive follows its pins as the switch bank would, VCM with both low, and reaches the
plate through R_P (P side) or R_N (N side) onto C. Each top plate is VCM plus the plates' moves with
the weights of binary capacitors, MSB capacitor K 2^(K-3) units and LSB capacitor K 2^K units
through the one-unit split, of 63 7/8 units in all, so that the LSB is 1/511 of VREFP - VREFN.
"""

R_P = 10e3
R_N = 15e3
C = 20e-15
WEIGHTS = {8: 32, 7: 16, 6: 8, 5: 4, 4: 2, 3: 1, 2: 0.5, 1: 0.25, 0: 0.125}
UNITS = 63.875


def netlist():
    ports = " ".join([f"P_UP[{k}]" for k in WEIGHTS] + [f"P_DOWN[{k}]" for k in WEIGHTS])
    lines = ["* sar_dac stand-in of tests/cases/dac_settling/stand_in.py",
             f".subckt sar_dac TOPP TOPN {ports} TRACK VREFP VREFN VCM VDD VSS"]
    # P_DOWN puts a P plate on VREFN and an N plate on VREFP, P_UP the reverse
    for k in WEIGHTS:
        for side, resistance, up, down in (("p", R_P, "vrefp", "vrefn"), ("n", R_N, "vrefn", "vrefp")):
            lines += [f"eup{side}{k} up{side}{k} VCM P_UP[{k}] VSS {{({up} - vcm) / vdd}}",
                      f"edown{side}{k} drive{side}{k} up{side}{k} P_DOWN[{k}] VSS {{({down} - vcm) / vdd}}",
                      f"r{side}{k} drive{side}{k} B{side.upper()}{k} {resistance:g}",
                      f"c{side}{k} B{side.upper()}{k} VSS {C:g}"]
    for side in ("p", "n"):
        node = "VCM"
        for k, weight in WEIGHTS.items():
            out = f"TOP{side.upper()}" if k == 0 else f"top{side}{k}"
            lines.append(f"etop{side}{k} {out} {node} B{side.upper()}{k} VCM {weight / UNITS:.12g}")
            node = out
    return "\n".join(lines + [".ends"]) + "\n"
