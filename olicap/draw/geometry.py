"""A cell on klayout.db with drawing calls in um."""

import klayout.db as kdb


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


class Canvas:
    """One top cell of a fresh layout, drawn in um on the kit's layers."""

    def __init__(self, kit, name):
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = self.kit.LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(layer)).insert(kdb.DBox(x0, y0, x1, y1))

    def cut(self, name, x, y):
        """One square cut centred on (x, y)."""
        half = self.kit.CUTS[name]["size"] / 2
        x, y = snap(x), snap(y)
        self.box(name, x - half, y - half, x + half, y + half)

    def cuts_along(self, name, x0, y0, x1, y1, pitch=None):
        """As many cuts as fit in a row or column between two centres, at least one."""
        rule = self.kit.CUTS[name]
        pitch = pitch or rule["size"] + rule["space"]
        length = max(abs(x1 - x0), abs(y1 - y0))
        count = int(length / pitch + 1e-9) + 1
        step = length / (count - 1) if count > 1 else 0
        for index in range(count):
            offset = index * step
            if abs(x1 - x0) >= abs(y1 - y0):
                self.cut(name, min(x0, x1) + offset, y0)
            else:
                self.cut(name, x0, min(y0, y1) + offset)
        return count

    def pin(self, metal, text, x0, y0, x1, y1):
        """A port: pin shape on the metal's pin layer and its label at the centre."""
        self.box(metal, x0, y0, x1, y1)
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        centre = kdb.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        self.cell.shapes(self.layer(f"{metal}.label")).insert(kdb.DText(text, centre))

    def write(self, path):
        self.layout.write(str(path))


def paste(target, source, trans, labels=None, pins=()):
    """Copy every shape of source's top cell into target's, moved by trans. Labels are renamed by
    the labels map and dropped where it misses them, and pin shapes are kept only under the new
    names in pins. Returns every label of source as {text: [(metal, x, y)]}, moved."""
    labels = labels or {}
    kit = target.kit
    pin_layers = {name for name in kit.LAYERS if name.endswith(".pin")}
    kept_pins = []
    for name in kit.LAYERS:
        if name.endswith(".label") or name in pin_layers:
            continue
        index = source.layout.find_layer(*kit.LAYERS[name])
        if index is None:
            continue
        for shape in source.cell.shapes(index).each():
            target.cell.shapes(target.layer(name)).insert(shape.dpolygon.transformed(trans) if not shape.is_box()
                                                          else shape.dbox.transformed(trans))
    found = {}
    for name in kit.LAYERS:
        if not name.endswith(".label"):
            continue
        index = source.layout.find_layer(*kit.LAYERS[name])
        if index is None:
            continue
        metal = name[:-len(".label")]
        for shape in source.cell.shapes(index).each():
            text = shape.dtext.transformed(trans)
            found.setdefault(shape.dtext.string, []).append((metal, text.x, text.y))
            new = labels.get(shape.dtext.string)
            if new:
                target.cell.shapes(target.layer(name)).insert(kdb.DText(new, kdb.DTrans(text.x, text.y)))
                if new in pins:
                    kept_pins.append((metal, text.x, text.y))
    for metal, x, y in kept_pins:
        pin = f"{metal}.pin"
        index = source.layout.find_layer(*kit.LAYERS[pin])
        if index is None:
            continue
        for shape in source.cell.shapes(index).each():
            box = shape.dbox.transformed(trans)
            if box.contains(kdb.DPoint(x, y)):
                target.cell.shapes(target.layer(pin)).insert(box)
    return found
