"""A block's netlist, written from the cells that it instantiates."""

import dataclasses
import os

from ..cell import CellError

PORTS = ("rfin", "en", "vlo", "rfout", "vdd", "vss")
MOS = ("sg13_hv_nmos", "sg13_lv_nmos", "sg13_lv_pmos")


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str                 # instance name, starting with X
    cell: object              # a Primitive
    nets: tuple               # block nets in the order of the cell's ports


@dataclasses.dataclass(frozen=True)
class Device:
    name: str                 # path through the block, such as xsw.xm1
    model: str
    d: str                    # net of the block, or a cell's inner net as xbias.feed1
    g: str
    s: str
    b: str


@dataclasses.dataclass(frozen=True)
class Block:
    """A netlist of cell instances on named nets, with no device of its own."""

    name: str
    instances: tuple
    ports: tuple = PORTS

    def __post_init__(self):
        names = [instance.name for instance in self.instances]
        if len(set(name.lower() for name in names)) != len(names):
            raise CellError(f"{self.name}: two instances of one name in {', '.join(names)}")
        nets = set()
        for instance in self.instances:
            if not instance.name.startswith("X"):
                raise CellError(f"{self.name}: instance {instance.name} does not start with X")
            if len(instance.nets) != len(instance.cell.ports):
                raise CellError(f"{self.name}: {instance.name} gives {len(instance.nets)} nets to the"
                                f" {len(instance.cell.ports)} ports of {instance.cell.name}")
            nets.update(instance.nets)
        unused = [port for port in self.ports if port not in nets]
        if unused:
            raise CellError(f"{self.name}: port {', '.join(unused)} reaches no instance")

    @property
    def cells(self):
        found = {}
        for instance in self.instances:
            known = found.setdefault(instance.cell.name, instance.cell)
            if known != instance.cell:
                raise CellError(f"{self.name}: two cells named {instance.cell.name}")
        return found

    def spice(self):
        """The block's subcircuit alone; the cells' own files hold theirs."""
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for instance in self.instances:
            lines.append(f"{instance.name} {' '.join(instance.nets)} {instance.cell.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def devices(self):
        """Every MOS device of the cells, on the block's nets or on a cell's inner nets, lower case as
        ngspice names them."""
        found = []
        for instance in self.instances:
            nets = dict(zip(instance.cell.ports, instance.nets))
            prefix = instance.name.lower()
            for line in instance.cell.spice().splitlines():
                words = line.split()
                if len(words) < 6 or not words[0].upper().startswith("XM") or words[5] not in MOS:
                    continue
                terminals = [nets.get(node, f"{prefix}.{node}").lower() for node in words[1:5]]
                found.append(Device(f"{prefix}.{words[0].lower()}", words[5], *terminals))
        return found

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        stem = os.path.join(folder, self.name)
        with open(stem + ".spice", "w") as handle:
            handle.write(self.spice())
        return stem
