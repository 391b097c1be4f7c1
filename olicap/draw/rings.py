"""Tap rings: active, implant, contacts and metals, all closed, on the layers of the kit's TAP table."""


def tap_width(kit, kind):
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"a tap ring is ptap or ntap, not {kind!r}")
    return kit.TAP["width"][kind]


def tap_ring(canvas, x0, y0, x1, y1, kind="ptap", well=True):
    """A closed ring whose outer edge is the box given; returns the inner box. An ntap ring fills
    its inside with well unless well is False."""
    tap = canvas.kit.TAP
    width = tap_width(canvas.kit, kind)
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    if inner[2] - inner[0] <= 0 or inner[3] - inner[1] <= 0:
        raise ValueError("the ring leaves no room inside")

    def frame(layer, grow):
        ox0, oy0, ox1, oy1 = x0 - grow, y0 - grow, x1 + grow, y1 + grow
        ix0, iy0, ix1, iy1 = inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow
        canvas.box(layer, ox0, oy0, ox1, iy0)
        canvas.box(layer, ox0, iy1, ox1, oy1)
        canvas.box(layer, ox0, iy0, ix0, iy1)
        canvas.box(layer, ix1, iy0, ox1, iy1)

    frame(tap["active"], 0)
    implant = tap["implant"][kind]
    if implant:
        frame(implant, tap["implant_enclosure"])
    for metal in tap["metals"]:
        frame(metal, 0)
    if kind == "ntap" and well:
        grow = tap["well_enclosure"]
        canvas.box(tap["well"], x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    # on sky130 licon and mcon alternate along the centre line: Magic reports a tap contact
    # that an mcon overlaps as too narrow
    half = width / 2
    left, right, bottom, top = x0 + half, x1 - half, y0 + half, y1 - half
    pitch = tap["pitch"]
    for cut, offset in tap["cuts"]:
        canvas.cuts_along(cut, left + offset, bottom, right - offset, bottom, pitch)
        canvas.cuts_along(cut, left + offset, top, right - offset, top, pitch)
        canvas.cuts_along(cut, left, bottom + pitch + offset, left, top - pitch - offset, pitch)
        canvas.cuts_along(cut, right, bottom + pitch + offset, right, top - pitch - offset, pitch)
    return inner


RING_MARGIN = 0.6


def ring_around(canvas, kind, net, margin=RING_MARGIN):
    """A tap ring around everything drawn so far, labelled net on its bottom side. Returns its outer box."""
    box = canvas.cell.dbbox()
    width = tap_width(canvas.kit, kind)
    grow = margin + width
    outer = (box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)
    tap_ring(canvas, *outer, kind)
    middle = (outer[0] + outer[2]) / 2
    canvas.pin(canvas.kit.TAP["metals"][-1], net, middle - 0.5, outer[1], middle + 0.5, outer[1] + width)
    return outer
