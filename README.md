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
| `welgen/cell.py` | the primitive contract and the SPICE, GDS and LEF writers |
| `welgen/primitives/` | `GuardRing`, `CmimArray`, `MosArray` |
| `welgen/blocks/` | cells of the amplifiers (`classe_switch`, `classe_c0`) |
| `welgen/checks/` | own layout checks (`guard_ring`) |
| `welgen/classe/` | design study of the class-E: design equations, loss budget, periodic steady-state solver, peak-voltage fit, ngspice study benches |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `benches/` | ngspice decks |
| `tests/` | unit tests, `tests/cases/`, `tests/fixtures/`, planted faults in `tests/faults/` |
| `doc/` | design review table, CI budget, design study (`doc/study/`) |

`make` writes `build/<cell>/<cell>.{spice,gds,lef}` for each cell. Everything in `build/` is generated and ignored by git.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `classe_switch` | `sg13_hv_nmos`, L = 0.45 um, 60 fingers of 10 um (600 um, provisional), in a closed substrate ring | `d`, `g`, `vss` |
| `classe_c0` | 2 x 2 `cap_cmim` units of 25.8 um, 4.01 pF (provisional) | `top`, `vss` |

The 4.01 pF is the kit's cap_cmim model (1.5 fF/um2 of area and 0.04 fF/um of edge) applied to the drawn units, and `tests/test_primitives.py` holds it to the same hand figure. The switch width and C0 are placeholders until the design study sizes them.
