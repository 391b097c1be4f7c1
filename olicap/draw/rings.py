"""Tap rings: tap, implant, contacts, li1 and met1, all closed."""

TAP_WIDTH = 0.41


def tap_ring(canvas, x0, y0, x1, y1, kind="ptap", width=TAP_WIDTH):
    """A closed ring whose outer edge is the box given; returns the inner box."""
    kit = canvas.kit
    rules = kit.RULES
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    if inner[2] - inner[0] <= 0 or inner[3] - inner[1] <= 0:
        raise ValueError("the ring leaves no room inside")

    def frame(layer, grow_out, grow_in):
        ox0, oy0, ox1, oy1 = x0 - grow_out, y0 - grow_out, x1 + grow_out, y1 + grow_out
        ix0, iy0, ix1, iy1 = inner[0] + grow_in, inner[1] + grow_in, inner[2] - grow_in, inner[3] - grow_in
        canvas.box(layer, ox0, oy0, ox1, iy0)
        canvas.box(layer, ox0, iy1, ox1, oy1)
        canvas.box(layer, ox0, iy0, ix0, iy1)
        canvas.box(layer, ix1, iy0, ox1, iy1)

    implant = "psdm" if kind == "ptap" else "nsdm"
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"a tap ring is ptap or ntap, not {kind!r}")
    frame("tap", 0, 0)
    frame(implant, rules[f"{implant}.tap_enclosure"], rules[f"{implant}.tap_enclosure"])
    frame("li1", 0, 0)
    frame("met1", 0, 0)
    if kind == "ntap":
        grow = rules["nwell.tap_enclosure"]
        canvas.box("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    # licon and mcon alternate along the centre line: Magic reports a tap contact
    # that an mcon overlaps as too narrow
    half = width / 2
    left, right, bottom, top = x0 + half, x1 - half, y0 + half, y1 - half
    pitch = 0.44
    for cut, offset in (("licon", 0), ("mcon", pitch / 2)):
        canvas.cuts_along(cut, left + offset, bottom, right - offset, bottom, pitch)
        canvas.cuts_along(cut, left + offset, top, right - offset, top, pitch)
        canvas.cuts_along(cut, left, bottom + pitch + offset, left, top - pitch - offset, pitch)
        canvas.cuts_along(cut, right, bottom + pitch + offset, right, top - pitch - offset, pitch)
    return inner


RING_MARGIN = 0.6


def ring_around(canvas, kind, net, margin=RING_MARGIN):
    """A tap ring around everything drawn so far, labelled net on its bottom side. Returns its outer box."""
    box = canvas.cell.dbbox()
    grow = margin + TAP_WIDTH
    outer = (box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)
    tap_ring(canvas, *outer, kind)
    middle = (outer[0] + outer[2]) / 2
    canvas.pin("met1", net, middle - 0.5, outer[1], middle + 0.5, outer[1] + TAP_WIDTH)
    return outer
