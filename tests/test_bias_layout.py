from collections import Counter

import pytest

from welgen import tech
from welgen.blocks.bias_layout import BiasPair
from welgen.blocks.gate_drive import ClasseBias
from welgen.cell import SizeError, ports_of
from welgen.checks import guard_ring, latchup, spacing
from welgen.primitives.guard_ring import RING_PREFIX

BIAS = ClasseBias()
PCELLS = {"rppd": "rppd", "sg13_hv_nmos": "nmosHV", "sg13_lv_nmos": "nmos", "cap_cmim": "cmim"}


@pytest.fixture(scope="module")
def top():
    layout = tech.new_layout()
    yield BIAS.draw(layout, top=True)


def placements(cell, factor=1, found=None):
    """Kit PCells under the cell by name, and (parent, child) for each cell of ours placed."""
    found = found if found is not None else (Counter(), [])
    layout = cell.layout()
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        count = factor * instance.cell_inst.size()
        if child.is_proxy():
            found[0][child.basic_name()] += count
        else:
            found[1].extend([(cell.name, child.name)] * count)
            placements(child, count, found)
    return found


# PINS

def test_each_port_has_one_pin_on_the_lower_edge(top):
    shapes = ports_of(top)
    assert sorted(shape.net for shape in shapes) == sorted(BIAS.ports)
    for shape in shapes:
        assert shape.metal in tech.METALS
        assert shape.box.bottom == top.bbox().bottom


# HIERARCHY

def test_one_ring_holds_both_arrays_in_a_child(top):
    _, cells = placements(top)
    rings = [pair for pair in cells if pair[1].startswith(RING_PREFIX)]
    assert rings == [("classe_bias_mos", "guard_ring_classe_bias_mos")]
    assert ("classe_bias", "classe_bias_mos") in cells
    held = {child for parent, child in cells if parent == "classe_bias_mos"}
    assert held == {"classe_bias_replica", "classe_bias_keeper", "guard_ring_classe_bias_mos"}


def test_drawn_pcells_match_the_netlist(top):
    models = Counter([word for word in line.split() if "=" not in word][-1]
                     for line in BIAS.spice().splitlines() if line.startswith("X"))
    assert models == {"rppd": 4, "sg13_hv_nmos": 1, "sg13_lv_nmos": 1, "cap_cmim": 1}
    drawn, _ = placements(top)
    assert drawn == {PCELLS[model]: count for model, count in models.items()}


@pytest.mark.parametrize("field", ["replica", "keeper"])
def test_pair_needs_both_arrays(field):
    fields = dict(replica=BIAS.replica(), keeper=BIAS.keeper()) | {field: None}
    with pytest.raises(SizeError, match=f"{field} must be a MosArray"):
        BiasPair(**fields)


# OWN CHECKS

def test_own_checks_pass(tmp_path):
    gds = BIAS.write(str(tmp_path)) + ".gds"
    assert guard_ring.check_file(gds).passed
    assert latchup.check_file(gds).passed
    assert spacing.check_file(gds).passed
