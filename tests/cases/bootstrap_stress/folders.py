"""Run folders of the bootstrap bench with waveforms we choose, the raw file as ngspice writes it."""

import numpy

VDD = 1.8
TIME = numpy.linspace(0, 10e-9, 11)
# the end of the log of a run of the bench
LOG = f"""No. of Data Rows : {len(TIME)}
out_sink            =  8.896697e-01
out_source          =  9.104115e-01
ron_ohm = 1.037090e+02
binary raw file "bootstrap.raw"
Note: Simulation executed from .control section
"""


def deck(cell, instances=("xdut",)):
    """The bench's deck as signoff runs it, reduced to its instances of cell, nets on a continuation line."""
    lines = ["* bootstrap at tt", ".include cells.spice", "vsup vdd 0 {vdd}"]
    lines += [f"{name} vin out\n+ clk vdd 0 {cell}" for name in instances]
    return "\n".join(lines + [".control", "tran 1n 10n", "write bootstrap.raw", ".endc", ".end"]) + "\n"


def raw(vectors):
    """An ngspice binary raw file of {vector name: values}, time first."""
    lines = ["Title: * bootstrap at tt", "Date: Thu Jan  1 00:00:01  1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(vectors)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    kinds = ["time" if name == "time" else "voltage" if name.startswith("v(") else "notype dims=1" for name in vectors]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(vectors, kinds))]
    data = numpy.column_stack([numpy.broadcast_to(values, len(vectors["time"])) for values in vectors.values()])
    return ("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()


def wave(level, at=None, peak=None):
    """level over TIME, or peak at the time point at."""
    values = numpy.full(len(TIME), float(level))
    if at is not None:
        values[at] = peak
    return values


def folder(path, cells, cell, waves, instances=("xdut",), vdd=VDD, log=LOG):
    """A run folder at path; waves maps a net's name in the raw (vin, xdut.d) to its values over TIME."""
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.sp").write_text(deck(cell, instances))
    (path / "cells.spice").write_text(cells)
    (path / "run.log").write_text(log)
    # a measure's result as ngspice pads it to the length of the plot
    ron = numpy.zeros(len(TIME))
    ron[0] = 103.709
    vectors = {"time": TIME, "v(vdd)": wave(vdd), "ron_ohm": ron}
    vectors |= {f"v({name})": values for name, values in waves.items()}
    (path / "bootstrap.raw").write_bytes(raw(vectors))
    return path
