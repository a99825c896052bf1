"""The primitive contract and the writers of its three views."""

import dataclasses
import os

import klayout.db as db

from . import tech


class SizeError(ValueError):
    """A primitive was given sizes that cannot be drawn."""


# SIZE CHECKS

def need_grid(owner, field, um):
    if not tech.on_grid(um):
        raise SizeError(f"{owner}: {field} = {um} um is off the 5 nm grid")


def need_positive(owner, field, value):
    if not value > 0:
        raise SizeError(f"{owner}: {field} = {value} must be positive")


def need_count(owner, field, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizeError(f"{owner}: {field} = {value!r} must be a whole number of at least {least}")


def need_length(owner, field, um, least=0.0):
    if isinstance(um, bool) or not isinstance(um, (int, float)):
        raise SizeError(f"{owner}: {field} = {um!r} is not a length")
    need_positive(owner, field, um)
    need_grid(owner, field, um)
    if um < least - 1e-9:
        raise SizeError(f"{owner}: {field} = {um} um is under the kit's {least} um")


# DRAWING

def um(value):
    return value * tech.DBU


def box(cell, layer, left, bottom, right, top):
    """A rectangle in database units on (layer, datatype)."""
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Box(left, bottom, right, top))
    return db.Box(left, bottom, right, top)


def cuts(cell, layer, area, size, space, enclosure):
    """Fill a box with a centred array of square cuts; returns how many were drawn."""
    pitch = size + space
    inner = area.enlarged(-enclosure, -enclosure)
    if inner.width() < size or inner.height() < size:
        return 0
    columns = (inner.width() - size) // pitch + 1
    rows = (inner.height() - size) // pitch + 1
    x0 = inner.left + (inner.width() - (columns - 1) * pitch - size) // 2
    y0 = inner.bottom + (inner.height() - (rows - 1) * pitch - size) // 2
    x0 -= x0 % tech.GRID
    y0 -= y0 % tech.GRID
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


def port(cell, metal, net, shape):
    """Draw a metal box in the top cell and mark it as the port `net`."""
    layer, datatype = tech.METALS[metal]
    box(cell, (layer, datatype), shape.left, shape.bottom, shape.right, shape.top)
    box(cell, (layer, tech.PIN_DATATYPE), shape.left, shape.bottom, shape.right, shape.top)
    index = cell.layout().layer(layer, tech.LABEL_DATATYPE)
    centre = shape.center()
    cell.shapes(index).insert(db.Text(net, db.Trans(centre.x, centre.y)))


# CONTRACT

@dataclasses.dataclass(frozen=True)
class Primitive:
    """A cell whose fields are its sizes.

    A subclass checks its sizes in `check`, names its ports, writes its
    subcircuit from the fields alone and draws itself into a layout.
    """

    name: str

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise SizeError(f"cell name {self.name!r} is not an identifier")
        self.check()

    def check(self):
        pass

    @property
    def ports(self):
        raise NotImplementedError

    def devices(self):
        """Lines of the subcircuit body."""
        raise NotImplementedError

    def draw_into(self, cell):
        raise NotImplementedError

    def subcircuits(self):
        """Subcircuits of our own that this cell's body instantiates."""
        return []

    # VIEWS

    def spice(self):
        lines = []
        for child in self.subcircuits():
            lines.append(child.spice())
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines.extend(self.devices())
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def label(self, cell):
        """Draw the port pins and labels, when this cell is the top cell."""
        raise NotImplementedError

    def draw(self, layout=None, top=False):
        layout = layout or tech.new_layout()
        existing = layout.cell(self.name)
        if existing is not None:
            return existing
        cell = layout.create_cell(self.name)
        self.draw_into(cell)
        if top:
            self.label(cell)
            # LEF and GDS share one origin, the lower left corner
            corner = cell.bbox()
            cell.transform(db.Trans(-corner.left, -corner.bottom))
        return cell

    def lef(self, cell):
        return lef_view(cell, self.ports)

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        layout = tech.new_layout()
        cell = self.draw(layout, top=True)
        stem = os.path.join(folder, self.name)
        with open(stem + ".spice", "w") as handle:
            handle.write(self.spice())
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(stem + ".gds", options)
        with open(stem + ".lef", "w") as handle:
            handle.write(self.lef(cell))
        return stem


# LEF

def _metal_region(cell, layer, datatype):
    layout = cell.layout()
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _rects(region):
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return sorted((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in pieces.each())


def lef_view(cell, ports):
    """A CLASS BLOCK abstract: each port's pin shapes, and all other metal as OBS."""
    bbox = cell.bbox()
    if bbox.left or bbox.bottom:
        raise ValueError(f"{cell.name}: the layout's lower left corner is not at the origin")
    origin_x, origin_y = 0, 0
    fmt = lambda value: f"{um(value):.3f}"

    def rect(r):
        return (f"        RECT {fmt(r[0] - origin_x)} {fmt(r[1] - origin_y)} "
                f"{fmt(r[2] - origin_x)} {fmt(r[3] - origin_y)} ;")

    lines = [
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {fmt(bbox.width())} BY {fmt(bbox.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    pins = {}
    for metal, (layer, _) in tech.METALS.items():
        labels = cell.layout().find_layer(layer, tech.LABEL_DATATYPE)
        shapes = _metal_region(cell, layer, tech.PIN_DATATYPE)
        if labels is None:
            continue
        for text in cell.shapes(labels).each():
            if not text.is_text():
                continue
            point = db.Point(text.text_pos.x, text.text_pos.y)
            for polygon in shapes.each():
                if polygon.inside(point) or polygon.bbox().contains(point):
                    pins.setdefault(text.text_string, []).append((metal, polygon))
    missing = [name for name in ports if name not in pins]
    if missing:
        raise ValueError(f"{cell.name}: no labelled pin shape for {', '.join(missing)}")
    for name in ports:
        direction = "INOUT"
        use = "GROUND" if name == "vss" else "SIGNAL"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, polygon in pins[name]:
            lines.append(f"      LAYER {metal} ;")
            lines.extend(rect(r) for r in _rects(db.Region(polygon)))
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal, (layer, datatype) in tech.METALS.items():
        metal_shapes = _metal_region(cell, layer, datatype)
        pin_shapes = db.Region()
        for polygon in (p for entries in pins.values() for m, p in entries if m == metal):
            pin_shapes.insert(polygon)
        rest = metal_shapes - pin_shapes
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines.extend(rect(r) for r in _rects(rest))
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
