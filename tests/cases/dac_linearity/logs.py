"""Logs of the linearity deck for sides of known capacitance, in fF, as ngspice prints them: the
charge on the MSB top plate and the share on the LSB top plate computed from the closed forms for
each drive."""

MSB_BITS = (8, 7, 6, 5, 4, 3)
LSB_BITS = (2, 1, 0)
UNIT = 9.8
CHATTER = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
           "Using SPARSE 1.3 as Direct Linear Solver", "No. of Data Rows : 1")


def binary(unit=UNIT, msb_error=0.0, lsb_parasitic=0.0, top_parasitic=0.0, errors=(0.0,) * 6):
    """A side of binary weights; msb_error on the 32C, errors on each MSB capacitor and the
    parasitics in units."""
    errors = [error + (msb_error if index == 0 else 0.0) for index, error in enumerate(errors)]
    return {"msb": [(weight + error) * unit for weight, error in zip((32, 16, 8, 4, 2, 1), errors)],
            "lsb": [4 * unit, 2 * unit, unit], "split": unit,
            "lsb_parasitic": lsb_parasitic * unit, "top_parasitic": top_parasitic * unit}


def side_lines(name, side, reference=None):
    """A side's printed values. An MSB capacitor's charge is itself; 1 V on an LSB bottom plate
    gives the LSB top plate Ck / S and the MSB top plate Cs Ck / S, with S = Cs + sum Ck + Cp; 1 V
    on the MSB top plate gives the LSB top plate Cs / S and itself sum Cmsb + Ctop + Cs (1 - Cs / S).
    reference holds the parts of Cp and Ctop that go to VREFP ("lsb", "top"), which add the idle
    run's charge Rtop + Cs Rlsb / S and share Rlsb / S to every run through VREFP."""
    split, lsb = side["split"], side["lsb"]
    total = split + sum(lsb) + side["lsb_parasitic"]
    coupled = reference or {"lsb": 0.0, "top": 0.0}
    idle_share = coupled["lsb"] / total
    idle_charge = coupled["top"] + split * idle_share
    lines = [*CHATTER, f"charge_{name}_idle = {idle_charge:.10e}", f"share_{name}_idle = {idle_share:.10e}"]
    for bit, value in zip(MSB_BITS, side["msb"]):
        lines += [*CHATTER, f"cap_{name}_{bit} = {value + idle_charge:.10e}"]
    # a coupling from an LSB bottom plate straight to the MSB top plate adds to its charge alone
    direct = side.get("direct", (0.0, 0.0, 0.0))
    for bit, value, coupling in zip(LSB_BITS, lsb, direct):
        lines += [*CHATTER, f"charge_{name}_{bit} = {split * value / total + coupling + idle_charge:.10e}",
                  f"share_{name}_{bit} = {value / total + idle_share:.10e}"]
    top = sum(side["msb"]) + side["top_parasitic"] + split * (1 - split / total) + sum(direct)
    lines += [*CHATTER, f"charge_{name}_top = {top:.10e}", f"share_{name}_top = {split / total:.10e}"]
    # VCM's step reaches the LSB top plate only through its track switch
    lines += [*CHATTER, f"charge_{name}_float = 0.0", f"share_{name}_float = 0.0",
              *CHATTER, f"charge_{name}_held = {split:.10e}", f"share_{name}_held = 1.0"]
    return lines


def log(p, n=None, reference=None):
    """The run's log for sides p and n (n the same as p when not given), with reference the
    couplings to VREFP of each side, none when not given."""
    reference = reference or {}
    lines = ["", "Note: No compatibility mode selected!", "", "Circuit: * linearity", ""]
    lines += side_lines("p", p, reference.get("p")) + side_lines("n", p if n is None else n, reference.get("n"))
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"
