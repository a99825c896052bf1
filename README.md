# welgen

welgen is a Python library of typed layout primitives for the IHP SG13G2 PDK, and the blocks built from them. Each primitive is a frozen dataclass of its sizes, checked when it is made, and writes its own SPICE subcircuit, GDS (klayout.db with the kit's SG13_dev PCells) and LEF. The netlist is written from the sizes and never from the layout, so LVS compares two independent views.

The first release is a fully integrated class-E power amplifier at 400 MHz from 0.5 V, with the switch on for 0.4 of each period, in two output networks (`classe_base` and `classe_bypass`). Both are held to the same locked specification in `signoff/*.limits.toml`.

## Quick start

On a fresh machine with the tools below, from the project's root:

```
make setup signoff     # set up, build every cell and sign off both designs
make test              # the unit tests
```

`.ci/run` does both, installs what is missing, prints `signoff/pending` and its own step times, and fails when either sign-off fails.

`make setup` makes a virtual environment in `build/venv` from `$PYTHON_EXE` with `--system-site-packages`, fetches setuptools (70.1 or later) and pytest from PyPI the first time, and installs welgen into it with pip. The cells, checks and tests then run with `python -P` (or `PYTHONSAFEPATH=1`), so they import the installed package and not the source tree. `make all` installs again whenever a Python file under `welgen/` or `pyproject.toml` has changed, and `make test` first fails unless welgen is imported from `build/venv`. The study commands read and write `doc/study/` and `build/study/` under the current directory, so they are run from the root.

### Using welgen in another project

welgen is installed from a clone into the other project's own virtual environment, which is made from `$PYTHON_EXE`:

```
$PYTHON_EXE -m venv --system-site-packages .venv
.venv/bin/python -m pip install /path/to/welgen
.venv/bin/python -c 'import klayout.db, welgen'
```

The klayout and numpy modules are not installed by pip. They come with `$PYTHON_EXE`, next to the EDA tools, and `--system-site-packages` lets the venv see them, so pip finds both requirements already met. Without that option pip would fetch another klayout from PyPI, which is not the module our cells are built and checked with. The last line fails when the venv cannot see klayout. Note that `$PYTHON_EXE` is itself a virtual environment on our machines, and a venv made from it sees the base interpreter's packages, where a `.pth` file adds those of `$PYTHON_EXE`.

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`, because the kit's SG13_dev PCells are loaded from there when a cell is drawn.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS with Magic and netgen, extraction, LEF, the specification over corners and the planted faults |
| IHP SG13G2 under `$PDK_ROOT` | PCells, DRC and LVS decks, ngspice models |
| `$PYTHON_EXE` | Python with the klayout module, for the generators and own checks |
| ngspice, Magic, netgen, KLayout | called by `signoff` and the benches |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and no release is cut while that list holds a row.

## Layout of the project

| Path | Contents |
|---|---|
| `welgen/tech.py` | layers, the rules the generators draw to, PCell loading |
| `welgen/cell.py` | the primitive contract, recorded ports, and the SPICE, GDS and LEF writers |
| `welgen/primitives/` | `GuardRing` (substrate or n-well ties), `CmimArray`, `MosArray`, `CurrentMirror`, `RppdResistor`, `SpiralInductor` |
| `welgen/extract.py` | own extraction of a cell that holds a spiral |
| `models/inductor2.lib` | the spiral model that every simulation includes |
| `welgen/blocks/` | the block netlists written from their cells (`block`, `classe_base`, `classe_bypass`), the cells of the amplifiers (`classe_switch`, the MIM arrays `classe_c0` to `classe_c3` and `classe_cc`, the spirals `classe_l0` and `classe_l1`, the gate drive `classe_bias`, `classe_rb`, `classe_clamp` and `classe_inv`), the cells of `classe_bypass` with the prefix `bypass_` (`classe_bypass.py`), and `sizing.py`, the chosen points that the sizing search writes |
| `welgen/checks/` | own layout checks (`guard_ring` for substrate and n-well rings, `latchup` for LU.b, which judges every point of N+ Activ and so is stricter than the kit's deck, `spacing` for the wide-line rules), which `make check` runs |
| `welgen/study/` | design study of the class-E: design equations, loss budget, periodic steady-state solver, peak-voltage fit, ngspice study benches and the spiral model |
| `welgen/sizing/` | the slow-corner sizing search (`search`), its ngspice bench of the amplifier (`bench`), and its corner checks, report and enable runs (`report`) |
| `welgen/benches/` | testbenches (`decks`, which writes the blocks' rf, enable and powerdown decks; `crossings`, those benches at the corners and crossings; `drive`, the gate drive testbench; `wiring`, the switch's extracted DC current against its schematic) and what they share (`ngspice`, which runs a deck with the kit's init file and reads its waves; `spec`, the corners of the specification) |
| `welgen/measure/` | figures taken from the waves of the benches, which import no bench (`block`, the post script of the blocks' benches; `rf`, Pout as the 400 MHz component, Pin, Pdc, PAE, drain efficiency, the drain peak and turn-on voltage, settling and the enable time constant; `gate`, the figures of the gate drive testbench; `devices`, every MOS device's worst voltages against the limits of its model card) |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `benches/` | ngspice decks: the blocks' benches under `benches/classe_base/` and `benches/classe_bypass/`, which `make decks` writes, and the timing bench |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, CI budget, notes on cells (`doc/cells/`), design study (`doc/study/`) |

`make` writes `build/<cell>/<cell>.{spice,gds,lef}` for each cell. Everything in `build/` is generated and ignored by git.

## Drawing with the primitives

`Primitive.draw(layout)` draws a cell once and returns it. Drawing the same primitive again returns the same cell. A second primitive of the same name with other fields, or of another kind, raises `CellError`, because the layout can hold only one cell of that name and the netlist would no longer match it.

While it draws, each primitive records the shapes of its ports as data (net, metal and box, in the cell's database units). `ports_of(cell)` returns them, and `place(parent, cell, trans)` places a cell and returns its ports moved into the parent. The pins and labels of a top cell and the PIN shapes of its LEF are written from the same record, so the two views cannot disagree. A port with no shape in a cell, such as the bulk of a bare `MosArray`, has nothing recorded, and its LEF is refused.

The kit rules that the generators draw to are in `tech.RULES` under the kit's DRC rule names. `tests/test_tech_rules.py` holds every one of them, and the MOS and MIM constants of `tech.py`, against the technology file of the kit's PCell library, and a deliberately wrong copy of M1.e in `tests/cases/` must fail that comparison.

### Example

One primitive is drawn and its three views written from the venv, and one bench of a design is run on its schematic:

```
build/venv/bin/python -P -c '
from welgen.primitives import CmimArray
cap = CmimArray(name="demo_c", unit_width=20.0, unit_length=20.0, columns=2, rows=2)
print(cap.capacitance_pf(), "pF in", cap.write("build/demo_c"))'
make all
signoff sim signoff/classe_base.toml rf --corner slow_hot --schematic --samples 0
```

The first command writes `build/demo_c/demo_c.spice`, `.gds` and `.lef`. The last one prints every figure of the rf bench at `slow_hot` and judges the rows that take them. `tests/test_readme.py` runs the first command.

## Ports of classe_base

| Port | Direction | Level | Description |
|---|---|---|---|
| `rfin` | input | 0 to `vlo` | LO drive from a 50 ohm source with 50 ps edges (0 to 100%), a square wave at 400 MHz with duty cycle 0.4 (0.38 to 0.42) |
| `en` | input | `vlo` high | enable, and the supply of the gate bias cell |
| `vlo` | supply | 1.2 V | the transmitter's always-on logic supply; it feeds only the enable inverter `classe_inv` |
| `rfout` | output | | RF output into a 50 ohm load |
| `vdd` | supply | 0.5 V | drain supply |
| `vss` | ground | 0 V | substrate and ground |

The rows are held with that source. Slower LO edges lower Pout, and classe_bypass fails the pout row at slow_hot with a logic buffer on vlo driving rfin; faster edges raise the power-down current with the LO running. `vlo` is 1.2 V nominal (1.08 to 1.32 V over the corners). The LO must run whenever `en` is high. It starts before `en` rises and stops only after `en` falls. A stop or a held level of the LO with `en` high drives the gate clamp and the switch past the limits of their model cards (section Interface of `doc/cells/gate_drive.md`). The complement of `en` (`pd`) is made inside the block and drives the gate clamp and the bias cell's keeper.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `classe_switch` | `sg13_hv_nmos`, L = 0.45 um, 48 fingers of 9.375 um (450 um), drains strapped on Metal1 to Metal3 with 10 um buses, in a closed substrate ring (`doc/cells/classe_switch.md`) | `d`, `g`, `vss` |
| `classe_c0` | C0 on the drain, 2 x 1 `cap_cmim` units of 19.805 um, 1.18 pF | `top`, `vss` |
| `classe_c1` | C1 from the drain to the tap, 9 x 8 units of 25.565 um, 70.9 pF | `top`, `bottom` |
| `classe_c2` | C2 from the tap to ground, one unit of 25.215 um, 0.958 pF | `top`, `vss` |
| `classe_c3` | C3 on the output, 2 x 2 units of 21.04 um, 2.67 pF | `top`, `vss` |
| `classe_cc` | coupling MIM from the LO to the gate, 2 x 2 units of 21.665 um, 2.83 pF | `top`, `bottom` |
| `classe_l0` | L0, `inductor2` of 8 turns, w = 11.01 um, s = 5 um, d = 195.67 um, 24.33 nH, with a substrate tie | `la`, `lb`, `vss` |
| `classe_l1` | L1, `inductor2` of 1 turn, w = 5.07 um, s = 5 um, d = 39.71 um, 0.0731 nH, with a substrate tie | `la`, `lb`, `vss` |
| `classe_bias` | gate bias: `rppd` feed of 11.8 kOhm (4 segments of 11.215 um) from `en`, diode-connected `sg13_hv_nmos` replica of 6 fingers of 0.5 um with L = 0.45 um, `sg13_lv_nmos` keeper on `pd`, 0.94 pF hold MIM; the MOS devices in a closed substrate ring (`doc/cells/gate_drive.md`) | `en`, `pd`, `bias`, `vss` |
| `classe_rb` | bias resistor from the gate to `bias`, 3 `rppd` segments, 14.71 kOhm | `a`, `b`, `vss` |
| `classe_clamp` | gate clamp, `sg13_lv_nmos` of 40 um (8 fingers of 5 um), L = 0.13 um, gate on `pd`, in a closed substrate ring | `g`, `pd`, `vss` |
| `classe_inv` | enable inverter on `vlo` that makes `pd` from `en`: `sg13_lv_nmos` of 2 x 0.5 um in a closed substrate ring on `vss` and `sg13_lv_pmos` of 2 x 1 um in an n-well with its own n-tie ring on `vlo`, both L = 0.13 um | `en`, `pd`, `vlo`, `vss` |
| `bypass_switch` | the switch of `classe_bypass`, `sg13_hv_nmos`, L = 0.45 um, 34 fingers of 10 um (340 um), four fingers more than its point (section The bypass switch of `doc/cells/blocks.md`), as `classe_switch` | `d`, `g`, `vss` |
| `bypass_c0` | C0 on the drain, one `cap_cmim` unit of 13.175 um, 0.262 pF | `top`, `vss` |
| `bypass_c1` | C1 from the drain to the tap, 4 x 4 units of 23.67 um, 13.5 pF | `top`, `bottom` |
| `bypass_c2` | C2 from the tap to ground, 2 x 1 units of 18.84 um, 1.07 pF | `top`, `vss` |
| `bypass_c3` | C3 in series from the tap to the output, 6 x 6 units of 24.655 um, 33.0 pF | `top`, `bottom` |
| `bypass_c4` | C4 from the trap to ground, one unit of 21.105 um, 0.672 pF | `top`, `vss` |
| `bypass_cc` | coupling MIM from the LO to the gate, 2 x 1 units of 24.49 um, 1.81 pF | `top`, `bottom` |
| `bypass_l0` | L0, `inductor2` of 9 turns, w = 9.36 um, s = 5 um, d = 193.88 um, 30.53 nH, with a substrate tie | `la`, `lb`, `vss` |
| `bypass_l1` | L1 of the trap, `inductor2` of 12 turns, w = 2.35 um, s = 2.1 um, d = 125.58 um, 35.48 nH, with a substrate tie | `la`, `lb`, `vss` |
| `bypass_bias` | gate bias as `classe_bias`, with the point's feed of 18.1 kOhm (4 segments of 17.315 um) and replica of 4 fingers of 0.5 um | `en`, `pd`, `bias`, `vss` |
| `bypass_rb` | bias resistor from the gate to `bias`, 3 `rppd` segments, 22.87 kOhm | `a`, `b`, `vss` |
| `bypass_clamp` | gate clamp, `sg13_lv_nmos` of 40 um (8 fingers of 5 um), L = 0.13 um, gate on `pd` | `g`, `pd`, `vss` |
| `bypass_inv` | enable inverter on `vlo`, drawn as `classe_inv` | `en`, `pd`, `vlo`, `vss` |

The cells are drawn from the `classe_base` and `classe_bypass` points of the sizing search in `welgen/blocks/sizing.py`, which `make sizing` writes (sections Search with the drawn gate drive, The gate's low level at every corner and Corner checks and the chosen points of `doc/study/classe.md`). Each point holds every check that the sizing can judge at the three corners and the five crossings on the schematic of the sizing bench (run P6 of the study note): `classe_base` at 23.04% PAE at `slow_hot` and 22.89% at least, `classe_bypass` at 23.71% and 23.46% with its clamp then at 20 um and its switch at 300 um (40 um and 340 um now, sections The bypass clamp and The bypass switch of `doc/cells/blocks.md`). The blocks' own benches hold every row on the schematic (`doc/cells/blocks.md`), but extraction is not in these figures, so the cells stay provisional until the blocks are signed off. Each MIM array is the near-square array of equal units of at most 1 pF that comes closest to its value on the grid, from the kit's cap_cmim model (1.5 fF/um2 of area and 0.04 fF/um of edge). `make sizing` runs the searches, the corner checks and the report again: three seeds of each network with the `cma` package, 1000 runs each, with the drawn gate drive of each point, the LO straight to the coupling MIM, and the network's element values free between bounds from the circuit. Run P4 of the study note ran the searches in 89 minutes on 8 cores, and run P6 the corner checks in 17 minutes. `make enable` then runs the enable bench on the chosen points and writes `doc/study/enable.md` (about 30 s).

`make drive` runs the gate drive testbench (`welgen.benches.drive`) at the three corners and the five crossings, in every state of the interface and in the LO stops outside it, and the sizing bench with the ideal and the drawn drive, and writes `doc/cells/gate_drive_runs.md` (about 5 minutes on 6 workers). It fails when a device goes past the limits of its model card within the interface, or when the power-down current passes 100 nA. `make drive-extracted` runs it on the extracted gate drive cells.

`make all` also writes the netlists of both blocks from their cells (`build/classe_base/classe_base.spice` and `build/classe_bypass/classe_bypass.spice`) and the decks of their rf, enable and powerdown benches. `signoff run` holds every binding row on those schematics at the three corners, with the pae row over 5 mismatch samples at typical, and plants `switch_half_width` and `c0_missing`. The blocks are not laid out yet. `make crossings` runs the three benches of both blocks at the corners and seven crossings, the five of the gate drive testbench and fast, hot transistors with the passives at wcs at both supplies, and the rf bench again at the LO's duty edges, 0.38 and 0.42 (about 8 minutes on 8 cores, runs B12 and B15 of `doc/cells/blocks.md`), and writes `doc/cells/block_crossings.md`, and `make fault-figures` does the same in a copy of the project with each circuit fault planted (`doc/cells/block_faults.md`). The benches and their figures are described in `doc/cells/blocks.md`.

Magic cannot extract the spirals, so `make all` also writes the own extracted netlist of each spiral cell (`make extract`, `build/<cell>/<cell>.extracted.spice`), which `signoff/classe_base.toml` names for sign-off. It is Magic's netlist of the cell without its spiral, written by `signoff extract`, with the spiral's instance, the resistance of its leads and its capacitance from the kit's Magic coefficients added. The spirals, their model and the extraction are described in `doc/cells/spirals.md`.
