import math
import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from welgen import extract, tech
from welgen.benches.ngspice import environment
from welgen.cell import SizeError, ports_of
from welgen.primitives import SpiralInductor
from welgen.primitives.spiral_inductor import GATPOLY_NOFILL, NOFILL_MAX
from welgen.study.spiral import Spiral, minimum_diameter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "models", "inductor2.lib")
LIMITS = os.path.join(ROOT, "signoff", "classe_base.limits.toml")
TAN = math.tan(math.pi / 8)
CORNERS = {6.0: (0.011, 0.018), 4.5: (0.0145, 0.021), 8.8: (0.0075, 0.015)}   # Q: TopMetal2, TopMetal1


# REFUSED SIZES

@pytest.mark.parametrize("fields, words", [
    (dict(diameter=100.0), "under the kit's"),             # inductor_minD is 176.91 um here
    (dict(width=1.99), "under the kit's 2.0 um"),
    (dict(space=2.095), "under the kit's 2.1 um"),
    (dict(width=5.01, space=4.995), "TopMetal2"),
    (dict(turns=2.5), "whole number"),
    (dict(turns=0), "whole number"),
    (dict(width=10.005), "off the 0.01 um grid"),
    (dict(diameter=180.005), "off the 0.01 um grid"),
])
def test_bad_sizes_are_refused(fields, words):
    sizes = dict(name="spiral", width=10.0, space=5.0, diameter=180.0, turns=3) | fields
    with pytest.raises(SizeError, match=words):
        SpiralInductor(**sizes)


@pytest.mark.parametrize("fields", [
    dict(width=2.0, space=2.1, diameter=120.0),
    dict(width=5.0, space=2.1),
    dict(width=5.01, space=5.0, diameter=190.0),
])
def test_sizes_at_the_limits_are_drawn(fields):
    sizes = dict(name="spiral", width=10.0, space=5.0, diameter=180.0, turns=3) | fields
    cell = SpiralInductor(**sizes)
    assert cell.spice().splitlines()[1].startswith("XL1 la lb vss inductor2 ")


def test_least_diameter_is_accepted_and_one_step_under_refused():
    edge = minimum_diameter(10.0, 5.0, 3)
    assert edge == pytest.approx(176.91)         # the deck measures such a spiral as 176.97 um
    SpiralInductor(name="edge", width=10.0, space=5.0, diameter=edge, turns=3)
    with pytest.raises(SizeError, match="under the kit's 176.91 um"):
        SpiralInductor(name="under", width=10.0, space=5.0, diameter=round(edge - 0.01, 2), turns=3)


# VIEWS

def test_netlist_states_the_extracted_parameters():
    cell = SpiralInductor(name="l0", width=13.98, space=5.0, diameter=311.28, turns=4)
    assert cell.spice().splitlines()[1] == "XL1 la lb vss inductor2 w=13.98u s=5u d=311.28u nr_r=4"


@pytest.fixture(scope="module")
def large(tmp_path_factory):
    cell = SpiralInductor(name="large", width=13.98, space=5.0, diameter=311.28, turns=4)
    layout = tech.new_layout()
    return layout, cell.draw(layout, top=True)


def test_ports_sit_on_the_pcell_pins(large):
    _, drawn = large
    nets = sorted(shape.net for shape in ports_of(drawn))
    assert nets == ["la", "lb", "vss"]
    la = [shape for shape in ports_of(drawn) if shape.net == "la"][0]
    lb = [shape for shape in ports_of(drawn) if shape.net == "lb"][0]
    assert la.metal == lb.metal == "TopMetal1"
    assert la.box.center().x < lb.box.center().x
    assert la.box.width() == lb.box.width() == tech.to_dbu(13.98)


def test_large_nofill_is_cut_under_gfil_i(large):
    _, drawn = large
    layout = drawn.layout()
    nofill = db.Region(drawn.begin_shapes_rec(layout.layer(*GATPOLY_NOFILL))).merged()
    ind = db.Region(drawn.begin_shapes_rec(layout.layer(27, 0))).merged()
    assert ind.bbox().width() > NOFILL_MAX
    assert nofill.count() == 4
    assert all(max(piece.bbox().width(), piece.bbox().height()) <= NOFILL_MAX for piece in nofill.each())

    # the gaps are too narrow for a 1.4 um GatPoly filler
    gaps = ind - nofill
    assert gaps.sized(-tech.to_dbu(0.7)).is_empty()


def test_small_spiral_keeps_the_pcell():
    cell = SpiralInductor(name="small", width=8.84, space=5.0, diameter=58.03, turns=1)
    layout = tech.new_layout()
    drawn = cell.draw(layout, top=True)
    children = [layout.cell(index) for index in drawn.each_child_cell()]
    assert any(child.is_proxy() for child in children)


# MODEL

def run_model(folder, instance, q=None, temperature=27.0):
    """Impedance of the model at 400 MHz and at DC (real, imaginary, dc) in ohm."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = ["* spiral model", f".include {MODEL}"]
    if q is not None:
        lines.append(f".param inductor_q = {q}")
    lines += [f".temp {temperature}", "V1 a 0 dc 1 ac 1", f"X1 a 0 0 inductor2 {instance}", ".control", "op",
              "let dc = -1/i(v1)", "print dc", "ac lin 1 400e6 400e6", "let z = -1/i(v1)",
              "print real(z) imag(z)", ".endc", ".end"]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model.cir"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "model.cir"], cwd=folder, env=environment(),
                         capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.MULTILINE))
    if run.returncode != 0 or re.search(r"\berror\b", run.stdout + run.stderr, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed:\n{run.stdout}{run.stderr}")
    try:
        return float(values["real(z)"]), float(values["imag(z)"]), float(values["dc"])
    except KeyError:
        raise RuntimeError(f"ngspice printed no impedance:\n{run.stdout}") from None


def instance(spiral):
    return f"w={spiral.width}u s={spiral.space}u d={spiral.diameter}u nr_r={spiral.turns}"


WIDE = Spiral(20.0, 5.0, 320.0, 3)          # the stated Q sets R at every corner
THIN = Spiral(2.0, 2.1, 100.0, 5)           # the DC resistance sets R


@pytest.mark.parametrize("q", sorted(CORNERS))
def test_model_q_is_the_stated_q(tmp_path, q):
    real, imaginary, _ = run_model(tmp_path, instance(WIDE), q)
    assert imaginary / real == pytest.approx(q, rel=0.01)


# One turn takes the loop and two or more Wheeler, in the lib as in spiral.py
@pytest.mark.parametrize("spiral", [WIDE, Spiral(8.84, 5.0, 95.03, 2), Spiral(8.84, 5.0, 58.03, 1),
                                    Spiral(8.84, 5.0, 66.17, 1), Spiral(10.0, 5.0, 200.0, 1)])
def test_model_inductance_follows_spiral_py(tmp_path, spiral):
    _, imaginary, _ = run_model(tmp_path, instance(spiral), 6.0)
    assert imaginary / (2 * math.pi * 400e6) == pytest.approx(spiral.inductance(), rel=1e-4, abs=0)


def test_model_of_one_turn_is_not_wheeler(tmp_path):
    spiral = Spiral(8.84, 5.0, 58.03, 1)
    _, imaginary, _ = run_model(tmp_path, instance(spiral), 6.0)
    assert imaginary / (2 * math.pi * 400e6) != pytest.approx(spiral.wheeler_inductance(), rel=0.10, abs=0)


def drawn_squares(spiral):
    """TopMetal2 and TopMetal1 squares of the drawn turns and underpass, leads left out.

    A single turn's leads are TopMetal2, 31 um from the pin to the turn.
    """
    layout = tech.new_layout()
    cell = SpiralInductor(name="drawn", width=spiral.width, space=spiral.space, diameter=spiral.diameter,
                          turns=spiral.turns).draw(layout, top=True)
    child = [layout.cell(index) for index in cell.each_child_cell()][0]
    top_metal2 = db.Region(child.begin_shapes_rec(layout.layer(*tech.TOPMETAL2))).merged()
    top_metal1 = db.Region(child.begin_shapes_rec(layout.layer(*tech.TOPMETAL1))).merged()
    pins = db.Region(child.begin_shapes_rec(layout.layer(126, 2)))
    side = tech.to_dbu(spiral.width) ** 2
    if spiral.turns == 1:
        return top_metal2.area() / side - 2 * 31 / spiral.width, 0.0
    leads = top_metal1.interacting(pins)
    return top_metal2.area() / side, (top_metal1 - leads).area() / side


def model_squares(spiral):
    """The squares that models/inductor2.lib counts, written again from its lines."""
    w, s, d, n = spiral.width, spiral.space, spiral.diameter, spiral.turns
    pitch = s + w + 0.01
    return 8 * TAN * (n * (d + w) + n * (n - 1) * pitch) / w - 2.5 * (n - 1), 5.0 * (n - 1)


# The single turn of classe_l1 at the point of run P6: the model counts 29.27 squares of
# TopMetal2 where the drawing holds 28.30, 3.4% over (signoff/pending, welgen:study:sizing_spirals)
NARROW_TURN = pytest.param((5.07, 5.0, 39.71, 1), marks=pytest.mark.xfail(strict=True, reason=(
    "known miss: the model charges the small single turn 3.4% more TopMetal2 squares than drawn")))


@pytest.mark.parametrize("sizes", [(13.98, 5.0, 311.28, 4), (8.84, 5.0, 66.17, 1), (8.84, 5.0, 58.03, 1),
                                   (9.0, 5.0, 180.63, 9), (8.33, 5.0, 157.46, 9), (2.0, 2.1, 100.0, 5),
                                   (10.0, 5.0, 180.0, 3), (5.0, 2.1, 120.0, 6), (20.0, 5.0, 320.0, 2),
                                   (11.01, 5.0, 195.67, 8), (9.36, 5.0, 193.88, 9), (2.35, 2.1, 125.58, 12),
                                   NARROW_TURN])
def test_model_squares_follow_the_drawing(sizes):
    spiral = Spiral(*sizes)
    drawn = drawn_squares(spiral)
    model = model_squares(spiral)
    assert model[0] == pytest.approx(drawn[0], rel=0.03)
    # the underpass is about 5% of the resistance, so its count is held loosely
    assert model[1] == pytest.approx(drawn[1], rel=0.30, abs=1e-9)


def test_thin_spiral_is_charged_its_dc_resistance(tmp_path):
    real, _, dc = run_model(tmp_path, instance(THIN), 6.0)
    sheet2, sheet1 = CORNERS[6.0]
    squares2, squares1 = model_squares(THIN)
    assert real == pytest.approx(squares2 * sheet2 + squares1 * sheet1, rel=1e-6)
    assert real > 2 * math.pi * 400e6 * THIN.inductance() / 6.0
    drawn2, drawn1 = drawn_squares(THIN)
    assert real == pytest.approx(drawn2 * sheet2 + drawn1 * sheet1, rel=0.03)
    assert dc == pytest.approx(real, rel=1e-6)


def test_resistance_rises_with_temperature(tmp_path):
    cold, _, _ = run_model(tmp_path / "27", instance(WIDE), 4.5, 27.0)
    hot, _, _ = run_model(tmp_path / "85", instance(WIDE), 4.5, 85.0)
    assert hot / cold == pytest.approx(1 + 3.5e-3 * 58, rel=1e-4)


def test_missing_q_fails(tmp_path):
    with pytest.raises(RuntimeError, match=r"Undefined parameter \[inductor_q\]"):
        run_model(tmp_path, instance(WIDE), None)


# OWN EXTRACTION

ONE_TURN = (8.84, 5.0, 58.03, 1)
THREE_TURNS = (10.0, 5.0, 180.0, 3)


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    cell = SpiralInductor(name="probe", width=10.0, space=5.0, diameter=180.0, turns=3)
    stem = cell.write(str(folder))
    with open(stem + ".spice") as handle:
        _, body = extract.subcircuit(handle.read(), "probe")
    found, _ = extract.spirals(stem + ".gds", "probe", extract.spiral_lines(body))
    return stem, found[0]


def test_spiral_capacitance_against_hand_calculation(probe):
    _, spiral = probe
    w, s, d, n = 10.0, 5.0, 180.0, 3
    pitch = w + s + 0.01
    outer = d + 2 * (n - 1) * pitch + 2 * w                     # 260.04 um across flats
    top_metal2 = 8 * TAN * w * sum(d + w + 2 * turn * pitch for turn in range(n))    # 21,873 um2
    outline = 8 * TAN * (d + outer)                             # 1,458 um
    overlap = 2 * n * w * w + (n - 1) * w * 3 * w                # leads under the turns, two crossings

    # the 2 um pin boxes are the port boxes of the rest, which Magic charges
    top_metal1 = 2 * w * (31 - 2 + n * w + (n - 1) * s) + (n - 1) * 5 * w * w
    outside = 2 * 2 * (31 - 2)                                  # lead sides below the outer turn
    hand = (3.233 * (top_metal2 - overlap) + 5.649 * top_metal1 + 31.175 * outline + 37.383 * outside) / 1000
    assert hand == pytest.approx(130.1, abs=0.5)
    assert spiral.substrate_ff() == pytest.approx(hand, rel=0.10)
    assert spiral.top_metal2_area == pytest.approx(top_metal2, rel=0.05)

    # Across the terminals, only the leads under the outer turns and the middle of each
    # underpass are plates. The lead landings and underpass ends touch TopVia2.
    plates = 2 * (n - 1) * w * w + (n - 1) * w * w
    assert plates == pytest.approx(drawn_plates(w, s, d, n), abs=0.5)
    assert 12.965 * plates / 1000 == pytest.approx(7.78, abs=0.005)
    assert spiral.across_ff() == pytest.approx(12.965 * plates / 1000, rel=0.002)


def drawn_plates(width, space, diameter, turns):
    """Area of the drawn TopMetal2 over TopMetal1 in um2, less every overlap that touches TopVia2."""
    layout = tech.new_layout()
    cell = SpiralInductor(name="plates", width=width, space=space, diameter=diameter,
                          turns=turns).draw(layout, top=True)

    def drawn(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    overlap = drawn(tech.TOPMETAL2) & drawn(tech.TOPMETAL1)
    vias = drawn(tech.TOPVIA2)
    kept = [piece for piece in overlap.each() if db.Region(piece).interacting(vias).is_empty()]
    assert len(kept) == 3 * (turns - 1)
    return sum(piece.area() for piece in kept) * tech.DBU ** 2


def measured(sizes, edit=None):
    """The extraction of one SpiralInductor, after `edit(layout, top cell, spiral cell)` if given."""
    cell = SpiralInductor(name="measured", width=sizes[0], space=sizes[1], diameter=sizes[2], turns=sizes[3])
    layout = tech.new_layout()
    drawn = cell.draw(layout, top=True)
    instance_ = [inst for inst in drawn.each_inst() if layout.cell(inst.cell_index).name.startswith("inductor2")]
    if edit is not None:
        edit(layout, drawn, instance_[0])
    match = extract.spiral_lines(cell.spice().splitlines()[1:-1])[0]
    return extract.measure(drawn, instance_[0], "XL1", match.group(2, 3, 4), match.group(5))


@pytest.mark.parametrize("sizes, across", [(THREE_TURNS, 7.78), ((13.98, 5.0, 311.28, 4), 22.80)])
def test_capacitance_across_leaves_out_the_vias(sizes, across):
    plates = drawn_plates(*sizes)
    assert 12.965 * plates / 1000 == pytest.approx(across, abs=0.01)
    spiral = measured(sizes)
    assert spiral.across_ff() == pytest.approx(12.965 * plates / 1000, rel=1e-6)

    # the substrate term keeps the whole overlap, which TopMetal1 shields either way
    width, turns = sizes[0], sizes[3]
    assert spiral.overlap_area == pytest.approx((2 * turns + 3 * (turns - 1)) * width ** 2, rel=0.001)


def static_copy(layout, instance):
    """Point the instance at a flat copy of its spiral, which can be edited."""
    spiral = layout.cell(instance.cell_index)
    copy = layout.create_cell(spiral.name)
    copy.copy_tree(spiral)
    copy.flatten(True)
    instance.cell_index = copy.cell_index()
    return copy


def drop_vias(joints):
    """An edit that removes the TopVia2 of the first `joints` clusters."""
    def edit(layout, top, instance):
        copy = static_copy(layout, instance)
        index = layout.layer(*tech.TOPVIA2)
        clusters = db.Region(copy.shapes(index)).sized(tech.to_dbu(1.0)).merged()
        doomed = db.Region(copy.shapes(index)).interacting(db.Region(list(clusters.each())[:joints]))
        kept = db.Region(copy.shapes(index)) - doomed
        copy.shapes(index).clear()
        copy.shapes(index).insert(kept)
    return edit


def extra_via(layout, top, instance):
    copy = static_copy(layout, instance)
    overlap = (db.Region(copy.shapes(layout.layer(*tech.TOPMETAL2)))
               & db.Region(copy.shapes(layout.layer(*tech.TOPMETAL1))))
    vias = db.Region(copy.shapes(layout.layer(*tech.TOPVIA2)))
    plate = list(overlap.merged().not_interacting(vias).each())[0].bbox().center()
    copy.shapes(layout.layer(*tech.TOPVIA2)).insert(db.Box(plate.x - 450, plate.y - 450, plate.x + 450, plate.y + 450))


@pytest.mark.parametrize("edit, words", [
    (drop_vias(6), "joins 0 overlaps"),
    (drop_vias(1), "joins 5 overlaps"),
    (extra_via, "joins 7 overlaps"),
])
def test_joints_other_than_the_drawing_fail(edit, words):
    with pytest.raises(extract.ExtractError, match=words):
        measured(THREE_TURNS, edit)


def port_boxes(change):
    """An edit that replaces each top-level TopMetal1 and TopMetal2 box by `change(box, middle)`, or removes it.

    `middle` is the abscissa halfway between the boxes of the layer.
    """
    def edit(layout, top, instance):
        for layer in (tech.TOPMETAL1, tech.TOPMETAL2):
            shapes = top.shapes(layout.layer(*layer))
            boxes = [shape.box for shape in shapes.each()]
            shapes.clear()
            if not boxes:
                continue
            middle = sum(box.center().x for box in boxes) / len(boxes)
            for box in boxes:
                if change(box, middle) is not None:
                    shapes.insert(change(box, middle))
    return edit


def ports_in_child(layout, top, instance):
    """The top-level TopMetal2 boxes moved into a child cell, which is placed where they were."""
    child = layout.create_cell("ports")
    shift = db.Trans(db.Vector(5000, -3000))
    for layer in (tech.TOPMETAL1, tech.TOPMETAL2):
        shapes = top.shapes(layout.layer(*layer))
        for shape in shapes.each():
            child.shapes(layout.layer(*layer)).insert(shape.box.transformed(shift.inverted()))
        shapes.clear()
    top.insert(db.CellInstArray(child.cell_index(), shift))


def outward(gap):
    """Each port box moved off its pin, away from the other lead, leaving `gap` dbu to the pin."""
    return port_boxes(lambda box, middle: box.moved((box.width() + gap) * (1 if box.center().x > middle else -1), 0))


NO_PORTS = port_boxes(lambda box, middle: None)


# what the 2 um pin boxes take off when the rest holds them, per pin in fF
@pytest.mark.parametrize("sizes, edit, saved", [
    (ONE_TURN, None, (3.233 * 8.84 * 2 + 31.175 * (8.84 + 2 * 2)) / 1000),
    (THREE_TURNS, None, (5.649 * 10 * 2 + 37.383 * (10 + 2 * 2)) / 1000),
    (ONE_TURN, port_boxes(lambda box, middle: db.Box(box.left, box.bottom, box.right, box.bottom + 1000)),
     (3.233 * 8.84 * 1 + 31.175 * (8.84 + 2 * 1)) / 1000),
    (ONE_TURN, ports_in_child, (3.233 * 8.84 * 2 + 31.175 * (8.84 + 2 * 2)) / 1000),
    (ONE_TURN, outward(0), 31.175 * 2 / 1000),
    (ONE_TURN, outward(1), 0.0),
])
def test_metal_of_the_rest_is_not_charged_twice(sizes, edit, saved):
    alone = measured(sizes, NO_PORTS)
    beside = measured(sizes, edit)
    assert alone.substrate_ff() - beside.substrate_ff() == pytest.approx(2 * saved, abs=1e-4)


@pytest.mark.parametrize("edit, leads", [(None, 4 * (31 - 2)), (NO_PORTS, 4 * 31 + 2 * 8.84)])
def test_single_turn_keeps_the_edges_of_both_leads(edit, leads):
    w, d = ONE_TURN[0], ONE_TURN[2]
    ring = 8 * TAN * (d + d + 2 * w)                          # the turn closed across its opening
    spiral = measured(ONE_TURN, edit)
    assert spiral.outline == pytest.approx(ring - 2 * w + leads, abs=0.5)


def test_lead_resistance_against_hand_calculation(probe):
    _, spiral = probe
    squares = (31 + 3 * 10.0 + 2 * 5.0 - 10.0 / 2) / 10.0      # pin to the inner turn's vias
    assert spiral.leads == (("TopMetal1", pytest.approx(squares)), ("TopMetal1", pytest.approx(squares)))
    assert spiral.lead_ohms()[0] == pytest.approx(squares * 0.018)


def test_single_turn_leads_are_top_metal2():
    cell = SpiralInductor(name="single", width=8.84, space=5.0, diameter=58.03, turns=1)
    layout = tech.new_layout()
    drawn = cell.draw(layout, top=True)
    body = cell.spice().splitlines()[1:-1]
    instance_ = list(drawn.each_inst())
    spirals = [inst for inst in instance_ if layout.cell(inst.cell_index).name.startswith("inductor2")]
    match = extract.spiral_lines(body)[0]
    spiral = extract.measure(drawn, spirals[0], "XL1", match.group(2, 3, 4), match.group(5))
    assert spiral.leads[0] == ("TopMetal2", pytest.approx(31 / 8.84))
    assert spiral.across_ff() == 0


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("nr_r=3", ""), "gives no nr_r"),
    (lambda text: text.replace("w=10u", "w=tenu"), "as a length"),
    (lambda text: text.replace("d=180u", "d=190u"), "drawn turns"),
    (lambda text: text.replace("XL1 la lb vss inductor2", "XL1 la lb inductor2"), "spiral line"),
    (lambda text: text.replace(".ends probe", ""), "no complete subcircuit"),
])
def test_garbled_schematic_fails(probe, tmp_path, damage, words):
    stem, _ = probe
    with open(stem + ".spice") as handle:
        text = damage(handle.read())
    with pytest.raises(extract.ExtractError, match=words):
        _, body = extract.subcircuit(text, "probe")
        extract.spirals(stem + ".gds", "probe", extract.spiral_lines(body))


def test_missing_gds_fails(probe, tmp_path):
    stem, _ = probe
    with open(stem + ".spice") as handle:
        _, body = extract.subcircuit(handle.read(), "probe")
    with pytest.raises(extract.ExtractError, match="cannot read"):
        extract.spirals(str(tmp_path / "none.gds"), "probe", extract.spiral_lines(body))


def test_cell_without_spiral_fails(probe):
    stem, _ = probe
    with pytest.raises(extract.ExtractError, match="0 schematic"):
        extract.spirals(stem + ".gds", "probe", [])


def test_extraction_writes_the_rest_and_the_spiral(tmp_path, monkeypatch):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    monkeypatch.chdir(tmp_path)
    shutil.copy(LIMITS, "limits.toml")
    cell = SpiralInductor(name="single", width=8.84, space=5.0, diameter=58.03, turns=1)
    stem = cell.write("build/single")
    found = extract.extract("limits.toml", stem + ".gds", stem + ".spice", "build/single/single.extracted.spice")
    with open("build/single/single.extracted.spice") as handle:
        text = handle.read()
    ports, body = extract.subcircuit(text, "single")
    assert ports == ["la", "lb", "vss"]
    assert "XL1 la__XL1 lb__XL1 vss inductor2 w=8.84u s=5u d=58.03u nr_r=1" in body
    assert any(line.startswith("RXL1_la la la__XL1") for line in body)
    magic = [line for line in body if line.startswith("Cw")]
    assert magic, "Magic's netlist of the rest holds the pins' capacitance"
    half = found[0].substrate_ff() / 2
    assert f"CXL1_la la__XL1 vss {half:.6g}f" in body
