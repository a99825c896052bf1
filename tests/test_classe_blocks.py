import re
import tomllib
from pathlib import Path

import pytest

from welgen.blocks import classe_base, classe_bypass, sizing
from welgen.blocks.classe_base import mim_array
from welgen.cell import SizeError
from welgen.study.spiral import DIAMETER_GRID, Spiral, for_point

DESIGNS = {"classe_base": classe_base, "classe_bypass": classe_bypass}
PREFIXES = {"classe_base": "classe", "classe_bypass": "bypass"}
MAKE_LISTS = {"classe_base": "BASE", "classe_bypass": "BYPASS"}


def make_list(name):
    makefile = Path("Makefile").read_text()
    return re.search(rf"^{name} = (.*)$", makefile, re.MULTILINE).group(1).split()


@pytest.mark.parametrize("design", sorted(DESIGNS))
def test_switch_follows_the_chosen_point(design):
    switch = DESIGNS[design].SWITCH
    added = getattr(DESIGNS[design], "ADDED_FINGERS", 0)
    assert switch.width == sizing.POINTS[design]["switch_width"] + added * switch.finger_width
    assert DESIGNS[design].CELLS[f"{PREFIXES[design]}_switch"] is switch
    assert switch.spice().count("sg13_hv_nmos") == 1
    assert f"w={switch.width:g}u" in switch.spice()


@pytest.mark.parametrize("design", sorted(DESIGNS))
def test_every_chosen_capacitor_is_a_cell(design):
    point = sizing.POINTS[design]
    module = DESIGNS[design]
    for name, (field, top, bottom) in module.CAPACITORS.items():
        assert name.startswith(PREFIXES[design] + "_")
        if point[field]:
            cell = module.CELLS[name]
            assert cell.capacitance_pf() == pytest.approx(point[field] * 1e12, rel=5e-3)
            assert cell.ports == (top, bottom)
        else:
            assert name not in module.CELLS


def test_bypass_capacitors_follow_the_network():
    # C3 in series from the tap to the output, C4 from the trap below L1 to ground
    assert classe_bypass.CAPACITORS["bypass_c3"] == ("c3", "top", "bottom")
    assert classe_bypass.CAPACITORS["bypass_c4"] == ("c4", "top", "vss")
    fields = {field for field, _, _ in classe_bypass.CAPACITORS.values()}
    assert fields == {"c0", "c1", "c2", "c3", "c4", "coupling"}
    assert "c4" not in {field for field, _, _ in classe_base.CAPACITORS.values()}


def least_spiral_for(coil, drawn):
    """The drawn spiral reaches the coil's henry, and one diameter step less does not."""
    assert (drawn.width, drawn.space, drawn.turns) == (coil["width"], coil["space"], coil["turns"])
    assert drawn.inductance() >= coil["henry"]
    smaller = Spiral(drawn.width, drawn.space, round(drawn.diameter - DIAMETER_GRID, 2), drawn.turns)
    assert smaller.inductance() < coil["henry"]


@pytest.mark.parametrize("design", sorted(DESIGNS))
@pytest.mark.parametrize("field", ["l0", "l1"])
def test_spirals_follow_the_chosen_point(design, field):
    point = sizing.POINTS[design][field]
    cell = DESIGNS[design].CELLS[f"{PREFIXES[design]}_{field}"]
    least_spiral_for(point, cell.geometry())
    assert cell.inductance() == pytest.approx(for_point(point).inductance(), rel=1e-12)
    assert cell.inductance() == pytest.approx(point["henry"], rel=0.01)
    assert cell.ports == ("la", "lb", "vss")


@pytest.mark.parametrize("design", sorted(DESIGNS))
def test_gate_drive_follows_the_chosen_point(design):
    from welgen.blocks.gate_drive import CLAMP_LEAST_UM, CLAMP_UM_PER_PF, ClasseBias, ClasseClamp
    from welgen.blocks.inverter import ClasseInverter

    point = sizing.POINTS[design]
    prefix = PREFIXES[design]
    cells = DESIGNS[design].CELLS
    bias, resistor, clamp, inverter = (cells[f"{prefix}_{part}"] for part in ("bias", "rb", "clamp", "inv"))
    assert isinstance(bias, ClasseBias) and isinstance(clamp, ClasseClamp) and isinstance(inverter, ClasseInverter)
    assert resistor.ohm() == pytest.approx(point["bias_resistor"], rel=1e-3)
    assert f".subckt {prefix}_rb " in resistor.spice()

    # the clamp scales with the coupling MIM from its least width, up to the next even finger count
    fingers = clamp.width / clamp.finger_width
    assert fingers == round(fingers) and round(fingers) % 2 == 0
    wanted = max(CLAMP_UM_PER_PF * point["coupling"] * 1e12, CLAMP_LEAST_UM)
    assert wanted <= clamp.width < wanted + 2 * clamp.finger_width
    if point.get("feed_segments"):
        assert (bias.feed_segments, bias.replica_fingers) == (point["feed_segments"], point["replica_fingers"])
        assert bias.feed_length == pytest.approx(point["feed_length"], abs=0.0005)
    else:
        assert bias == ClasseBias(name=f"{prefix}_bias")


@pytest.mark.parametrize("name", sorted(sizing.POINTS))
def test_search_would_draw_the_same_spirals(name):
    from welgen.sizing import search

    point = sizing.POINTS[name]
    for coil in ("l0", "l1"):
        assert search.draw_spiral(point[coil]["henry"], point[coil]["width"]) == for_point(point[coil])


def test_spirals_of_several_turns_keep_the_search_diameter():
    # Wheeler still holds there, so only a single turn is drawn again
    for point in sizing.POINTS.values():
        for coil in ("l0", "l1"):
            if point[coil]["turns"] > 1:
                assert for_point(point[coil]).diameter == point[coil]["diameter"]


@pytest.mark.parametrize("farad", [0.09e-12, 0.52e-12, 1.0e-12, 1.01e-12, 4.0e-12, 25.8e-12, 60e-12])
def test_mim_array_sizes(farad):
    cell = mim_array("c", farad)
    assert cell.capacitance_pf() == pytest.approx(farad * 1e12, rel=5e-3)
    assert cell.unit_pf() <= classe_base.UNIT_PF + 1e-9
    assert cell.columns * cell.rows >= farad * 1e12 / classe_base.UNIT_PF - 1e-9


@pytest.mark.parametrize("farad", [0.0, -1e-12])
def test_mim_array_of_nothing_raises(farad):
    with pytest.raises(SizeError):
        mim_array("c", farad)


@pytest.mark.parametrize("design", sorted(DESIGNS))
def test_make_and_signoff_build_the_same_cells(design):
    from welgen import build

    config = tomllib.loads(Path(f"signoff/{design}.toml").read_text())
    cells = DESIGNS[design].CELLS
    assert sorted(make_list(f"{MAKE_LISTS[design]}_CELLS")) == sorted(cells)
    assert sorted(config["library"]["cells"]) == sorted(cells)
    assert all(build.CELLS[name] is cell for name, cell in cells.items())
    assert make_list("CELLS") == ["$(BASE_CELLS)", "$(BYPASS_CELLS)"]
    assert len(build.CELLS) == sum(len(module.CELLS) for module in DESIGNS.values())


def test_make_checks_the_ring_of_every_ringed_cell():
    from welgen import tech
    from welgen.primitives.guard_ring import RING_PREFIX

    ringed = []
    for module in DESIGNS.values():
        for name, cell in module.CELLS.items():
            layout = tech.new_layout()
            cell.draw(layout, top=True)
            if any(child.name.startswith(RING_PREFIX) for child in layout.each_cell()):
                ringed.append(name)
    assert sorted(make_list("RINGED")) == sorted(ringed)
    assert "classe_inv" in ringed and "bypass_inv" in ringed


@pytest.mark.parametrize("design", sorted(DESIGNS))
def test_every_spiral_cell_signs_off_on_its_own_extraction(design):
    from welgen.primitives import SpiralInductor

    prefix = PREFIXES[design]
    listed = make_list(f"{MAKE_LISTS[design]}_SPIRALS")
    config = tomllib.loads(Path(f"signoff/{design}.toml").read_text())
    own = {cell["name"]: cell.get("extracted") for cell in config["cell"]}
    cells = DESIGNS[design].CELLS
    spirals = sorted(name for name, cell in cells.items() if isinstance(cell, SpiralInductor))
    assert spirals == sorted(listed) == [f"{prefix}_l0", f"{prefix}_l1"]
    for name in spirals:
        assert own[name] == f"build/{name}/{name}.extracted.spice"
    assert "models/inductor2.lib" in config["spice"]["include"]
    assert make_list("SPIRALS") == ["$(BASE_SPIRALS)", "$(BYPASS_SPIRALS)"]


def test_each_spiral_is_extracted_at_the_corners_of_its_design():
    import subprocess

    targets = [f"build/{name}/{name}.extracted.spice" for name in make_list("BASE_SPIRALS") + make_list("BYPASS_SPIRALS")]
    dry = subprocess.run(["make", "-n", "-B", "-o", "build/venv/installed", *targets], capture_output=True, text=True,
                         check=True)
    found = {}
    for line in dry.stdout.splitlines():
        words = line.split()
        if "welgen.extract" in words:
            at = words.index("welgen.extract")
            found[Path(words[at + 2]).stem] = words[at + 1]
    for design, module in DESIGNS.items():
        for name in make_list(f"{MAKE_LISTS[design]}_SPIRALS"):
            assert found[name] == f"signoff/{design}.limits.toml"
            assert name in module.CELLS
    assert len(found) == 4


# BOTH DESIGNS IN ONE LAYOUT

def primitive_cells(layout):
    from welgen.cell import IDENTITY

    return {cell.name for cell in layout.each_cell() if cell.meta_info_value(IDENTITY) is not None}


@pytest.mark.parametrize("design", sorted(DESIGNS))
def test_every_child_is_named_after_its_cell(design):
    from welgen import tech

    for name, cell in DESIGNS[design].CELLS.items():
        layout = tech.new_layout()
        cell.draw(layout, top=True)
        assert name in primitive_cells(layout)
        assert all(name in child for child in primitive_cells(layout)), name


def test_both_designs_draw_into_one_layout():
    from welgen import tech

    drawn = {}
    for design, module in DESIGNS.items():
        layout = tech.new_layout()
        for cell in module.CELLS.values():
            cell.draw(layout, top=True)
        drawn[design] = primitive_cells(layout)
    assert not drawn["classe_base"] & drawn["classe_bypass"]

    layout = tech.new_layout()
    for module in DESIGNS.values():
        for cell in module.CELLS.values():
            cell.draw(layout, top=True)
    assert primitive_cells(layout) == drawn["classe_base"] | drawn["classe_bypass"]


def test_a_cell_of_the_other_design_under_the_same_name_is_refused():
    import dataclasses

    from welgen import tech
    from welgen.cell import CellError

    layout = tech.new_layout()
    classe_base.CELLS["classe_rb"].draw(layout, top=True)
    assert classe_bypass.CELLS["bypass_rb"].ohm() != classe_base.CELLS["classe_rb"].ohm()
    with pytest.raises(CellError, match="cannot be drawn under the same name"):
        dataclasses.replace(classe_bypass.CELLS["bypass_rb"], name="classe_rb").draw(layout, top=True)


# A NEW POINT

def bypass_at(point, monkeypatch):
    """classe_bypass loaded afresh against point, the module in use left as it is."""
    import importlib.util

    monkeypatch.setitem(sizing.POINTS, "classe_bypass", point)
    spec = importlib.util.spec_from_file_location("welgen.blocks.classe_bypass_probe", classe_bypass.__file__)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cells_follow_a_new_point(monkeypatch):
    point = dict(sizing.POINTS["classe_bypass"], switch_width=410.0, c3=12e-12, c4=2.2e-12, coupling=3e-12,
                 bias_resistor=20e3, feed_length=6.5, feed_segments=3, replica_fingers=6)
    coil = Spiral(8.33, 5.0, 200.0, 3)
    point["l1"] = {"width": coil.width, "space": coil.space, "diameter": coil.diameter, "turns": coil.turns,
                   "henry": coil.inductance()}
    module = bypass_at(point, monkeypatch)
    # 410 um is 40 fingers of 10.25 um, and the block draws four more
    assert (module.CELLS["bypass_switch"].width, module.CELLS["bypass_switch"].finger_width) == (451.0, 10.25)
    assert module.CELLS["bypass_c3"].capacitance_pf() == pytest.approx(12.0, rel=5e-3)
    assert module.CELLS["bypass_c4"].capacitance_pf() == pytest.approx(2.2, rel=5e-3)
    assert module.CELLS["bypass_rb"].ohm() == pytest.approx(20e3, rel=1e-3)
    assert (module.CELLS["bypass_l1"].turns, module.CELLS["bypass_l1"].diameter) == (3, 200.0)
    assert module.CELLS["bypass_bias"].feed_segments == 3
    assert module.CELLS["bypass_clamp"].width > classe_bypass.CELLS["bypass_clamp"].width


def test_bypass_switch_has_four_fingers_more_than_its_point():
    assert classe_bypass.ADDED_FINGERS == 4
    assert (classe_bypass.SWITCH.width, classe_bypass.SWITCH.finger_width) == (340.0, 10.0)
    assert classe_bypass.SWITCH.array().fingers == 34
    assert "w=340u l=0.45u ng=34" in classe_bypass.SWITCH.spice()


def test_a_c0_of_nothing_leaves_the_drain_mim_out(monkeypatch):
    module = bypass_at(dict(sizing.POINTS["classe_bypass"], c0=0.0), monkeypatch)
    assert "bypass_c0" not in module.CELLS
    assert sorted(classe_bypass.CELLS) == sorted([*module.CELLS, "bypass_c0"])


@pytest.mark.parametrize("field, value", [("c3", -1e-12), ("c4", 0.0), ("coupling", -2e-12), ("bias_resistor", -1e3),
                                          ("switch_width", 10.0)])
def test_a_point_out_of_range_is_refused(field, value, monkeypatch):
    with pytest.raises(SizeError):
        bypass_at(dict(sizing.POINTS["classe_bypass"], **{field: value}), monkeypatch)


@pytest.mark.parametrize("field", ["switch_width", "c1", "c4", "coupling", "bias_resistor", "l0"])
def test_a_point_without_a_field_is_refused(field, monkeypatch):
    point = {key: value for key, value in sizing.POINTS["classe_bypass"].items() if key != field}
    with pytest.raises(SizeError, match=f"no {field}$"):
        bypass_at(point, monkeypatch)


# CHOSEN POINTS AGAINST A NEW RUN

def chosen(name):
    from welgen.benches import spec
    from welgen.sizing import report

    point = sizing.POINTS[name]
    amplifier = report.chosen_amplifier(name, point, spec.corners())
    for coil in ("l0", "l1"):
        drawn = for_point(point[coil])
        least_spiral_for(point[coil], drawn)
        assert getattr(amplifier, coil).henry == pytest.approx(drawn.inductance(), rel=1e-12, abs=0)
    return amplifier


# The clamp of classe_bypass was widened from 20 to 40 um after run P6, because its block's powerdown
# bench drew 597 nA at slow_hot with 20 um and 127 nA at fast_hot_wcs_high with 30 um, so its
# reported figures are those of the 20 um clamp.
WIDENED_CLAMP = pytest.mark.xfail(strict=True, reason="bypass clamp widened after run P6: 23.50% against the"
                                                     " reported 23.71% at slow_hot (run B7)")


@pytest.mark.parametrize("name", [name if name != "classe_bypass" else pytest.param(name, marks=WIDENED_CLAMP)
                                  for name in sorted(sizing.POINTS)])
def test_chosen_point_simulates_as_reported(name, tmp_path):
    from welgen.benches import spec
    from welgen.sizing import report, search

    point = sizing.POINTS[name]
    amplifier = chosen(name)
    # the report's own path: the drawn drive for a point with a bias cell, else the ideal bias
    figures, _ = report.simulate(amplifier, spec.corners()[search.SEARCH_CORNER], tmp_path / "run")
    reported = point[search.SEARCH_CORNER]
    assert figures.settled
    assert figures.pae == pytest.approx(reported["pae"], abs=0.01)
    assert figures.pout_dbm == pytest.approx(reported["pout_dbm"], abs=0.01)
    assert figures.peak == pytest.approx(reported["peak"], abs=1e-3)


@pytest.mark.parametrize("name", sorted(sizing.POINTS))
def test_bias_time_bounds_an_enable_run(name, tmp_path):
    # An enable run of the chosen point settles the gate's mean at slow_hot, where it is slowest.
    # With a bias cell the estimate holds the cell's output resistance beside the bias resistor.
    from welgen.benches import spec
    from welgen.sizing import bench, report

    amplifier = chosen(name)
    corner = spec.corners()["slow_hot"]
    cells = report.gate_cells(amplifier, corner, tmp_path)
    estimate = cells.time_constant if cells else amplifier.bias_time
    fitted = bench.enable_time_constant(amplifier, corner, tmp_path, cells)
    assert fitted <= estimate <= 1.15 * fitted


@pytest.mark.parametrize("width, fingers, finger_width", [
    (600.0, 60, 10.0), (340.0, 34, 10.0), (330.0, 30, 11.0), (410.0, 40, 10.25), (20.0, 2, 10.0),
])
def test_switch_takes_an_even_finger_count(width, fingers, finger_width):
    drawn = classe_base.switch(width)
    assert drawn.width == width
    assert drawn.finger_width == finger_width
    assert round(drawn.width / drawn.finger_width) == fingers


def test_switch_without_an_even_count_raises():
    with pytest.raises(SizeError, match="even count"):
        classe_base.switch(10.0)


@pytest.mark.parametrize("coupling_pf", [0.0, -1.0])
def test_clamp_without_a_coupling_mim_raises(coupling_pf):
    from welgen.blocks.gate_drive import clamp

    with pytest.raises(SizeError, match="bypass_clamp: .* needs no clamp"):
        clamp(coupling_pf, name="bypass_clamp")


def test_clamp_of_a_small_coupling_mim_keeps_the_least_width():
    from welgen.blocks.gate_drive import clamp

    drawn = clamp(0.01, name="bypass_clamp")
    assert (drawn.name, drawn.width, drawn.finger_width) == ("bypass_clamp", 40.0, 5.0)


def test_two_cells_of_one_name_raise():
    switch = classe_bypass.SWITCH
    with pytest.raises(SizeError, match="cells of one name"):
        classe_base.by_name([switch, classe_base.switch(410.0, name=switch.name)])
