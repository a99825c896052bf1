import klayout.db as db
import pytest

from welgen import tech
from welgen.blocks.classe_base import ClasseSwitch
from welgen.cell import CellError, Port, lef_view, pins, place, ports_of, record
from welgen.primitives import CmimArray, GuardRing, MosArray

# the first drawn sizes of the switch and of C0, kept as fixed cases of the primitives
SWITCH = ClasseSwitch()
C0 = CmimArray(name="classe_c0", unit_width=25.8, unit_length=25.8, columns=2, rows=2,
               top_net="top", bottom_net="vss")


def labelled_pins(path):
    """(net, metal, box) of every labelled pin shape of a written GDS."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = []
    for metal, (layer, _) in tech.METALS.items():
        labels = layout.find_layer(layer, tech.LABEL_DATATYPE)
        shapes = layout.find_layer(layer, tech.PIN_DATATYPE)
        if labels is None:
            continue
        boxes = [shape.bbox() for shape in top.shapes(shapes).each()]
        for text in top.shapes(labels).each():
            point = db.Point(text.text_pos.x, text.text_pos.y)
            found += [(text.text_string, metal, b) for b in boxes if b.center() == point]
    return sorted(found, key=str)


def lef_pins(text):
    """(net, metal, box) of every PIN rectangle of a LEF view."""
    found, net, metal = [], None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            net = words[1]
        elif words[:1] == ["OBS"]:
            net = None
        elif words[:1] == ["LAYER"] and net:
            metal = words[1]
        elif words[:1] == ["RECT"] and net:
            edges = [round(float(value) / tech.DBU) for value in words[1:5]]
            found.append((net, metal, db.Box(*edges)))
    return sorted(found, key=str)


# CELL IDENTITY

@pytest.mark.parametrize("first, second", [(2, 8), (8, 2)])
def test_same_name_other_fields_is_an_error(first, second):
    layout = tech.new_layout()
    kept = MosArray(name="m", fingers=first).draw(layout)
    with pytest.raises(CellError, match=f"fingers={first}.*fingers={second}"):
        MosArray(name="m", fingers=second).draw(layout)
    channels = db.Region(kept.begin_shapes_rec(layout.find_layer(*tech.GATPOLY))) & \
        db.Region(kept.begin_shapes_rec(layout.find_layer(*tech.ACTIV)))
    assert channels.count() == first


def test_same_primitive_twice_is_one_cell():
    layout = tech.new_layout()
    first = MosArray(name="m", fingers=4).draw(layout)
    again = MosArray(name="m", fingers=4).draw(layout)
    assert first.cell_index() == again.cell_index()
    assert len([cell for cell in layout.each_cell() if cell.name == "m"]) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_same_name_other_kind_is_an_error(order):
    ring = GuardRing(name="guard_ring_x")
    array = CmimArray(name="guard_ring_x")
    first, second = (ring, array) if order == 0 else (array, ring)
    layout = tech.new_layout()
    first.draw(layout)
    with pytest.raises(CellError, match="cannot be drawn under the same name"):
        second.draw(layout)


def test_foreign_cell_of_that_name_is_an_error():
    layout = tech.new_layout()
    layout.create_cell("m")
    with pytest.raises(CellError, match="no primitive drew"):
        MosArray(name="m", fingers=2).draw(layout)


def test_top_and_child_of_one_name_is_an_error():
    layout = tech.new_layout()
    C0.draw(layout)
    with pytest.raises(CellError, match="already drawn as a child"):
        C0.draw(layout, top=True)


# RECORDED PORTS

def test_mos_array_records_its_buses():
    layout = tech.new_layout()
    array = MosArray(name="m", fingers=2)
    cell = array.draw(layout)
    geometry = array.geometry(layout.cell(next(cell.each_inst()).cell_index))
    assert ports_of(cell) == (
        Port("g", "Metal1", geometry["gate_bus"]),
        Port("s", "Metal1", geometry["source_bus"]),
        Port("d", "Metal2", geometry["drain_bus"]),
    )


def test_ring_records_four_sides():
    ring = GuardRing(name="guard_ring_x", inner_width=10.0, inner_height=5.0, width=0.8)
    layout = tech.new_layout()
    cell = ring.draw(layout)
    assert [shape.box for shape in pins(cell, "vss")] == [db.Box(*side) for side in ring.sides()]


def test_placed_ports_move_with_the_instance():
    layout = tech.new_layout()
    child = MosArray(name="m", fingers=2).draw(layout)
    parent = layout.create_cell("parent")
    moved = place(parent, child, db.Trans(db.Trans.R90, 1000, 2000))
    for here, there in zip(ports_of(child), moved):
        assert there.net == here.net and there.metal == here.metal
        assert there.box == here.box.transformed(db.Trans(db.Trans.R90, 1000, 2000))
    drawn = db.Region(parent.begin_shapes_rec(layout.find_layer(*tech.METAL2)))
    assert (db.Region(moved[2].box) - drawn).is_empty()


def test_top_cell_ports_follow_the_origin_shift():
    layout = tech.new_layout()
    cell = C0.draw(layout, top=True)
    top, bottom = C0.plates()
    margin = tech.to_dbu(tech.RULES["MIM.c"])
    shift = db.Trans(margin, margin)
    assert ports_of(cell) == (Port("top", "TopMetal1", top.transformed(shift)),
                              Port("vss", "Metal5", bottom.transformed(shift)))
    assert cell.bbox().left == 0 and cell.bbox().bottom == 0


def test_switch_ports_against_hand_positions():
    layout = tech.new_layout()
    cell = SWITCH.draw(layout, top=True)
    shapes = {shape.net: shape for shape in ports_of(cell)}
    assert sorted(shapes) == ["d", "g", "vss"]
    ring = layout.cell(f"guard_ring_{SWITCH.name}")
    width = tech.to_dbu(SWITCH.ring_width)
    # The ring's lower side is vss; only its implant, pSD.c1 wide, lies below it
    implant = tech.to_dbu(tech.RULES["pSD.c1"])
    assert shapes["vss"].box.bottom == implant and shapes["vss"].box.height() == width
    assert shapes["vss"].box.width() == ring.bbox().width() - 2 * (width + implant)
    assert shapes["d"].box.top < cell.bbox().top and shapes["g"].box.top < shapes["d"].box.bottom


@pytest.mark.parametrize("primitive", [C0, SWITCH], ids=["classe_c0", "classe_switch"])
def test_labels_and_lef_read_the_recorded_ports(primitive, tmp_path):
    stem = primitive.write(str(tmp_path))
    layout = tech.new_layout()
    recorded = sorted(((shape.net, shape.metal, shape.box)
                       for shape in ports_of(primitive.draw(layout, top=True))), key=str)
    assert labelled_pins(stem + ".gds") == recorded
    assert lef_pins(open(stem + ".lef").read()) == recorded


def test_record_refuses_bad_shapes():
    layout = tech.new_layout()
    cell = MosArray(name="m", fingers=2).draw(layout)
    with pytest.raises(CellError, match="not a routing metal"):
        record(cell, "x", "Poly", db.Box(0, 0, 10, 10))
    with pytest.raises(CellError, match="empty box"):
        record(cell, "x", "Metal1", db.Box(0, 0, 0, 10))


def test_ports_of_a_cell_no_primitive_drew():
    layout = tech.new_layout()
    with pytest.raises(CellError, match="not drawn by a primitive"):
        ports_of(layout.create_cell("loose"))


def test_lef_refuses_a_stray_port():
    layout = tech.new_layout()
    cell = C0.draw(layout, top=True)
    record(cell, "spare", "Metal5", db.Box(0, 0, 100, 100))
    with pytest.raises(ValueError, match="spare, which is no port"):
        lef_view(cell, C0.ports)
