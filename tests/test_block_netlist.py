import re
from pathlib import Path

import pytest

from welgen.blocks import classe_base, classe_bypass
from welgen.blocks.block import PORTS, Block, Instance
from welgen.cell import CellError

BLOCKS = {"classe_base": classe_base, "classe_bypass": classe_bypass}


def readme_ports():
    text = Path("README.md").read_text()
    table = text[text.index("## Ports of classe_base"):text.index("## Cells")]
    return tuple(re.findall(r"^\| `(\w+)` \|", table, re.MULTILINE))


def instances(block):
    return {instance.name: (instance.cell.name, instance.nets) for instance in block.instances}


def test_ports_are_the_readmes():
    assert PORTS == readme_ports()
    for module in BLOCKS.values():
        assert module.BLOCK.spice().splitlines()[0] == f".subckt {module.BLOCK.name} {' '.join(PORTS)}"


@pytest.mark.parametrize("design", sorted(BLOCKS))
def test_every_cell_is_instantiated_once(design):
    module = BLOCKS[design]
    assert sorted(module.BLOCK.cells) == sorted(module.CELLS)
    assert all(module.BLOCK.cells[name] is cell for name, cell in module.CELLS.items())
    assert len(module.BLOCK.instances) == len(module.CELLS)


def test_base_network_nets():
    found = instances(classe_base.BLOCK)
    assert found["Xsw"] == ("classe_switch", ("d", "g", "vss"))
    assert found["Xl0"] == ("classe_l0", ("vdd", "d", "vss"))
    assert found["Xc0"] == ("classe_c0", ("d", "vss"))
    assert found["Xl1"] == ("classe_l1", ("x", "rfout", "vss"))
    assert found["Xc3"] == ("classe_c3", ("rfout", "vss"))
    assert found["Xcc"] == ("classe_cc", ("g", "rfin"))
    assert found["Xinv"] == ("classe_inv", ("en", "pd", "vlo", "vss"))


def test_bypass_network_nets():
    found = instances(classe_bypass.BLOCK)
    assert found["Xc3"] == ("bypass_c3", ("x", "rfout"))
    assert found["Xl1"] == ("bypass_l1", ("rfout", "trap", "vss"))
    assert found["Xc4"] == ("bypass_c4", ("trap", "vss"))


def test_the_netlist_holds_no_device_of_its_own():
    for module in BLOCKS.values():
        body = module.BLOCK.spice().splitlines()[1:-1]
        assert body and all(line.startswith("X") and line.split()[-1] in module.CELLS for line in body)


def test_a_block_without_c0_leaves_the_instance_out():
    cells = {name: cell for name, cell in classe_base.CELLS.items() if name != "classe_c0"}
    block = classe_base.block_of("classe_base", cells, "classe", "base")
    assert "Xc0" not in instances(block)
    assert "classe_c0" not in block.spice()


def test_devices_reach_inner_nets_by_path():
    found = {device.name: device for device in classe_base.BLOCK.devices()}
    assert sorted(found) == ["xbias.xm1", "xbias.xm2", "xclamp.xm1", "xinv.xm1", "xinv.xm2", "xsw.xm1"]
    switch = found["xsw.xm1"]
    assert (switch.model, switch.d, switch.g, switch.s, switch.b) == ("sg13_hv_nmos", "d", "g", "vss", "vss")
    assert found["xinv.xm2"].s == "vlo"


class Inner:
    """A cell whose device sits on a net of its own."""

    name = "inner"
    ports = ("a", "vss")

    def spice(self):
        return ".subckt inner a vss\nXM1 a n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends inner\n"


def test_devices_name_a_cells_inner_net_by_its_instance():
    found = Block("b", (Instance("Xone", Inner(), ("out", "vss")),), ports=("out", "vss")).devices()
    assert [(device.name, device.d, device.g, device.s) for device in found] == [("xone.xm1", "out", "xone.n1", "vss")]


def test_block_refuses_a_wrong_net_count():
    switch = classe_base.CELLS["classe_switch"]
    with pytest.raises(CellError, match="gives 2 nets to the 3 ports"):
        Block("b", (Instance("Xsw", switch, ("d", "g")),), ports=("d", "g"))


def test_block_refuses_a_port_that_reaches_nothing():
    switch = classe_base.CELLS["classe_switch"]
    with pytest.raises(CellError, match="port rfin reaches no instance"):
        Block("b", (Instance("Xsw", switch, ("d", "g", "vss")),), ports=("rfin", "d"))


def test_block_refuses_two_instances_of_one_name():
    switch = classe_base.CELLS["classe_switch"]
    with pytest.raises(CellError, match="two instances of one name"):
        Block("b", (Instance("Xsw", switch, ("d", "g", "vss")), Instance("XSW", switch, ("d", "g", "vss"))),
              ports=("d",))


def test_written_netlist(tmp_path):
    stem = classe_base.BLOCK.write(tmp_path)
    assert Path(stem + ".spice").read_text() == classe_base.BLOCK.spice()
