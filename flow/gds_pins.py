"""Copy a routed macro's pin shapes onto the drawing layers of their metals."""
import argparse
import sys

import klayout.db as kdb

# sky130: li1 and met1 to met5, pin datatype 16, drawing datatype 20
METALS = (67, 68, 69, 70, 71, 72)
PIN, DRAWING = 16, 20


def copy_pins(source, target):
    layout = kdb.Layout()
    layout.read(source)
    top = layout.top_cells()
    if len(top) != 1:
        raise ValueError(f"{source} has {len(top)} top cells, one expected")
    top = top[0]
    # OpenROAD's GDS draws a port on the pin datatype alone and its wire may stop short of the
    # label, which Magic then leaves off the net.
    copied = 0
    for metal in METALS:
        pin = layout.find_layer(metal, PIN)
        if pin is None:
            continue
        shapes = top.shapes(pin)
        copied += shapes.size()
        top.shapes(layout.layer(metal, DRAWING)).insert(shapes)
    if copied == 0:
        raise ValueError(f"{source} has no pin shape in {top.name}")
    layout.write(target)
    return top.name, copied


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        name, copied = copy_pins(args.source, args.target)
    except (RuntimeError, ValueError) as error:
        print(f"gds_pins: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"gds_pins: {args.target}: {copied} pin shapes of {name} copied to drawing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
