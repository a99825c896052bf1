"""The primitive contract and the writers of its three views."""

import dataclasses
import os

import klayout.db as db

from . import tech


class SizeError(ValueError):
    """A primitive was given sizes that cannot be drawn."""


class CellError(ValueError):
    """A cell of the layout is not the one that a primitive asks for."""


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


def substrate_tie(cell, tie, net="vss"):
    """A p+ tie to the substrate over the box tie (dbu), with contacts and Metal1, recorded as port net."""
    implant = tech.to_dbu(tech.RULES["pSD.c1"])
    box(cell, tech.ACTIV, tie.left, tie.bottom, tie.right, tie.top)
    box(cell, tech.PSD, tie.left - implant, tie.bottom - implant, tie.right + implant, tie.top + implant)
    cuts(cell, tech.CONT, tie, tech.to_dbu(tech.RULES["Cnt.a"]), tech.to_dbu(tech.RULES["Cnt.b"]),
         tech.to_dbu(tech.RULES["Cnt.c"]))
    return port(cell, "Metal1", net, tie)


def _edges(b):
    return b.left, b.bottom, b.right, b.top


# PORTS

IDENTITY = "welgen.primitive"         # meta info of a drawn cell, kept in memory only
PORTS = "welgen.ports"
TOP = "welgen.top"


@dataclasses.dataclass(frozen=True)
class Port:
    """One shape of a port, in database units of the cell that holds it."""

    net: str
    metal: str
    box: db.Box

    def moved(self, trans):
        return Port(self.net, self.metal, self.box.transformed(trans))


def _store(cell, key, value):
    cell.add_meta_info(db.LayoutMetaInfo(key, value, "", False))


def _write_ports(cell, ports):
    _store(cell, PORTS, [[p.net, p.metal, *_edges(p.box)] for p in ports])


def ports_of(cell):
    """The port shapes recorded while the cell was drawn."""
    if cell.meta_info_value(IDENTITY) is None:
        raise CellError(f"{cell.name} was not drawn by a primitive, so it has no recorded ports")
    stored = cell.meta_info_value(PORTS) or []
    return tuple(Port(net, metal, db.Box(left, bottom, right, top))
                 for net, metal, left, bottom, right, top in stored)


def pins(cell, net):
    """Every recorded shape of one port."""
    found = [shape for shape in ports_of(cell) if shape.net == net]
    if not found:
        raise CellError(f"{cell.name} has no recorded shape of port {net}")
    return found


def record(cell, net, metal, shape):
    """Note a box already drawn in the cell as a shape of port `net`."""
    if metal not in tech.METALS:
        raise CellError(f"{cell.name}: port {net} is on {metal!r}, which is not a routing metal")
    if shape.width() <= 0 or shape.height() <= 0:
        raise CellError(f"{cell.name}: port {net} has an empty box {shape}")
    ports = list(ports_of(cell))
    ports.append(Port(net, metal, db.Box(shape)))
    _write_ports(cell, ports)
    return ports[-1]


def port(cell, metal, net, shape):
    """Draw a metal box and record it as a shape of port `net`."""
    box(cell, tech.METALS[metal], *_edges(shape))
    return record(cell, net, metal, shape)


def place(parent, child, trans=None):
    """Place `child` in `parent`; returns its ports in the parent's coordinates."""
    trans = trans or db.Trans()
    parent.insert(db.CellInstArray(child.cell_index(), trans))
    return tuple(shape.moved(trans) for shape in ports_of(child))


# CONTRACT

@dataclasses.dataclass(frozen=True)
class Primitive:
    """A cell whose fields are its sizes.

    A subclass checks its sizes in `check`, names its ports, writes its
    subcircuit from the fields alone and draws itself into a layout, where it
    records the shapes of its ports with `port` or `record`.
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
        """Draw a pin and a label on every recorded port shape of the top cell.

        Where a child holds the port's metal, a copy goes into the top cell,
        so that each label sits on metal of its own cell for Magic.
        """
        layout = cell.layout()
        for shape in ports_of(cell):
            layer, datatype = tech.METALS[shape.metal]
            own = db.Region(cell.shapes(layout.layer(layer, datatype)))
            if not (db.Region(shape.box) - own).is_empty():
                box(cell, (layer, datatype), *_edges(shape.box))
            box(cell, (layer, tech.PIN_DATATYPE), *_edges(shape.box))
            centre = shape.box.center()
            cell.shapes(layout.layer(layer, tech.LABEL_DATATYPE)).insert(
                db.Text(shape.net, db.Trans(centre.x, centre.y)))

    def draw(self, layout=None, top=False):
        """Draw the cell into `layout` once, and return it.

        A cell of the same name is handed back only when this same primitive
        drew it. Any other cell of that name is an error, because handing it
        back would silently drop this primitive's fields.
        """
        layout = layout or tech.new_layout()
        existing = layout.cell(self.name)
        if existing is not None:
            drawn = existing.meta_info_value(IDENTITY)
            if drawn is None:
                raise CellError(f"{self.name}: the layout already holds a cell of that name "
                                "that no primitive drew")
            if drawn != repr(self):
                raise CellError(f"{self.name}: the layout already holds {drawn}, "
                                f"so {self!r} cannot be drawn under the same name")
            if bool(existing.meta_info_value(TOP)) != top:
                kind = "a child" if top else "the top cell"
                raise CellError(f"{self.name}: already drawn as {kind}")
            return existing
        cell = layout.create_cell(self.name)
        _store(cell, IDENTITY, repr(self))
        _store(cell, TOP, top)
        _write_ports(cell, [])
        self.draw_into(cell)
        if top:
            self.label(cell)
            # LEF and GDS share one origin, the lower left corner
            corner = cell.bbox()
            shift = db.Trans(-corner.left, -corner.bottom)
            cell.transform(shift)
            _write_ports(cell, [shape.moved(shift) for shape in ports_of(cell)])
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
    """A CLASS BLOCK abstract: each port's recorded shapes, and all other metal as OBS."""
    bbox = cell.bbox()
    if bbox.left or bbox.bottom:
        raise ValueError(f"{cell.name}: the layout's lower left corner is not at the origin")
    fmt = lambda value: f"{um(value):.3f}"

    def rect(r):
        return f"        RECT {fmt(r[0])} {fmt(r[1])} {fmt(r[2])} {fmt(r[3])} ;"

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
    recorded = ports_of(cell)
    missing = [name for name in ports if not any(shape.net == name for shape in recorded)]
    if missing:
        raise ValueError(f"{cell.name}: no recorded pin shape for {', '.join(missing)}")
    strays = sorted({shape.net for shape in recorded} - set(ports))
    if strays:
        raise ValueError(f"{cell.name}: recorded pin shapes of {', '.join(strays)}, which is no port")
    for name in ports:
        use = "GROUND" if name == "vss" else "SIGNAL"
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for metal in tech.METALS:
            shapes = db.Region([shape.box for shape in recorded if shape.net == name and shape.metal == metal])
            if shapes.is_empty():
                continue
            lines.append(f"      LAYER {metal} ;")
            lines.extend(rect(r) for r in _rects(shapes.merged()))
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal, (layer, datatype) in tech.METALS.items():
        pin_shapes = db.Region([shape.box for shape in recorded if shape.metal == metal])
        rest = _metal_region(cell, layer, datatype) - pin_shapes
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines.extend(rect(r) for r in _rects(rest))
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
