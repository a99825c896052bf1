# Spirals of classe_base

`classe_l0` and `classe_l1` are the two spirals of `classe_base`, drawn by `SpiralInductor` for the inductances of the point that the sizing search chose (`welgen/blocks/sizing.py`). That point holds every check of the sizing bench at the three corners and the five crossings (run P6 of the Class-E design study, section "Corner checks and the chosen points"). Both cells stay provisional until the block is signed off, and are listed in `signoff/pending`.

Each cell holds one `inductor2` of the kit's SG13_dev library (TopMetal2 turns, TopMetal1 underpass and leads) and a p+ substrate tie 6 um under the IND marker, which names the substrate terminal that the kit's LVS deck extracts.

| Port | Metal | Meaning |
|---|---|---|
| `la` | TopMetal1 (TopMetal2 for one turn) | the PCell's LA pin, left |
| `lb` | TopMetal1 (TopMetal2 for one turn) | the PCell's LB pin, right |
| `vss` | Metal1 | substrate tie |

## Sizes

Each spiral keeps the width, space and turns of the point, and its diameter is the least on the 0.01 um grid whose model inductance reaches the point's inductance (`for_point` in `welgen.study.spiral`). The model is the modified Wheeler expression for two or more turns and a circular ring for one turn (see below). The search of run P4 drew its spirals with the same model, the ring for one turn, so both cells keep the search's diameters, and `for_point` gives them again. The cell sizes are the SIZE lines of the LEF of the build on 2026-12-25 at about 07:20 UTC.

| Cell | w (um) | s (um) | d (um) | Turns | TopMetal2 across (um) | Cell (um) | L (nH) |
|---|---|---|---|---|---|---|---|
| `classe_l0` | 11.01 | 5 | 195.67 | 8 | 441.97 | 501.99 x 509.02 | 24.33 |
| `classe_l1` | 5.07 | 5 | 39.71 | 1 | 49.85 | 109.87 x 116.90 | 0.0731 |

The point's figures at the corners (`doc/study/sizing.md`) are therefore those of the drawn spirals. At the earlier point, whose single turn the search drew with Wheeler at 58.03 um, the turn was drawn at 66.17 um, and the bench of the base point at `slow_hot` (run ST2, `test_chosen_point_simulates_as_reported` on 2026-12-25) gave 15.297% PAE against the reported 15.337%. The test then marked that point as a strict expected failure. The test no longer marks the new point so, and it passed on both new points in `make test` on 2026-12-25 at about 07:58 UTC.

`SpiralInductor` refuses a diameter under the kit's `inductor_minD`, because the PCell would silently draw the larger one and LVS would then extract it. It also refuses a width or space under the kit's least, a space under 5 um beside TopMetal2 wider than 5 um, a turn count that is not a whole number of at least 1, and a size off its grid.

The PCell covers the whole IND octagon with one GatPoly:nofill shape. `SpiralInductor` cuts that shape when it is over 400 um across, the largest that the kit's rule GFil.i allows. The octagon lies 30.01 um outside the outer turn on each side, so it is set by the outer turns and not by the inner diameter d. For `classe_l0` it is 501.99 um across (441.97 um of turns), so the cut still applies: the primitive copies the PCell's cell and cuts its GatPoly:nofill into four pieces with 1 um gaps, and the cell of the build holds four pieces of 250.50 um. A gap that narrow holds no GatPoly filler (1.4 um), so the fill is blocked as before. `classe_l1`, 109.87 um across, keeps the PCell's own cell.

## Single turn

The Wheeler expression was fitted to spirals of several turns, and on the five single turns of the next section it is 4% to 27% above the partial sum. A single turn is therefore taken as a circular ring of small section (Grover, "Inductance Calculations", the circular ring), L = mu0 R (ln(8 R / g) - 2). The ring runs through the midpoints of the sides of the octagon's centre line, R = (d + w) / 2, and g = 0.2235 (w + t) is the geometric mean distance of the rectangular section, with t = 3 um for TopMetal2. The thickness is that of the SG13G2 Process Specification, section 2.16 Layer Thickness Values, and the kit's typical interconnect technology file gives the same 3.0 um. The ring's length pi (d + w) is close to that of the drawn turn, which is open by s + w between its leads, so no correction for the gap is made.

`Spiral.inductance` and the `inductor2` subcircuit both switch on the turn count, and `test_model_inductance_follows_spiral_py` holds the ngspice value within 1e-4 of the Python value for one turn, two turns and three turns.

## Second method for the inductance

`welgen.study.partial` reads the drawn TopMetal2 turns and TopMetal1 underpass from the GDS, turns them into centre-line segments in the direction of the current, and sums Grover's self inductance of each straight bar and Neumann's mutual inductance of every pair. The leads are left out, as in both expressions of the model. The tests hold the model within 10% of the partial sum.

| Spiral | Partial sum (nH) | Model (nH) | Ratio |
|---|---|---|---|
| `classe_l0` | 23.942 | 24.330 | 0.984 |
| `classe_l1` | 0.0710 | 0.0731 | 0.972 |
| `classe_bypass` L0 (cell `bypass_l0`) | 30.178 | 30.530 | 0.988 |
| `classe_bypass` L1 (cell `bypass_l1`) | 34.127 | 35.478 | 0.962 |

Single turns of other sizes, among them `classe_l1` of the earlier point as the search drew it (58.03 um) and as it was drawn (66.17 um):

| w (um) | s (um) | d (um) | Partial sum (nH) | Ring (nH) | Wheeler (nH) |
|---|---|---|---|---|---|
| 5.07 | 5 | 39.71 | 0.0710 | 0.0731 | 0.0903 |
| 8.84 | 5 | 58.03 | 0.1074 | 0.1099 | 0.1287 |
| 8.84 | 5 | 66.17 | 0.1263 | 0.1287 | 0.1496 |
| 5 | 2.1 | 60 | 0.1222 | 0.1217 | 0.1444 |
| 10 | 5 | 200 | 0.4898 | 0.4838 | 0.5079 |

The ring is within 3% of the partial sum on all five (2.9% over on `classe_l1`), and Wheeler misses all but the turn of 200 um by more than 10% (27% on `classe_l1`). The rows of the four spirals of the chosen points and the row of 39.71 um are from run ST3 on 2026-12-25 at 07:41 UTC: `tests/test_study_partial.py` run with `pytest -s`, and the same module on the same drawings by a script that is not committed, for the ring and Wheeler of `classe_l1`. ST3 repeated the rows of 58.03 um, 60 um and 200 um unchanged. The row of 66.17 um is from the earlier run of the test with `pytest -s` on 2026-12-25, whose other rows were of the earlier points (`classe_l0` 9.699 nH against 10.423 nH, `classe_l1` 0.1263 nH against 0.1287 nH, and the bypass spirals 28.211 nH against 28.498 nH and 24.796 nH against 24.977 nH). For the earlier turn of 58.03 um, closing the lead gap in the sum gave 0.1188 nH, and keeping the leads down to the pins 0.1310 nH (run on 2026-12-24 with the same module on altered segment lists, by a script that is not committed). Neither the model nor the extraction counts the leads' inductance, which was about 0.02 nH on that turn. For the new turn of `classe_l1`, the two leads alone, taken as straight bars of 31 um with opposite currents 10.07 um apart, give 0.018 nH (run ST3, same module, by a script that is not committed), a quarter of the turn's 0.0731 nH.

## Netlist and model

The schematic states `w`, `s`, `d` and `nr_r`, which are the parameters that the kit's deck extracts. A probe showed that LVS compares all four: a schematic off in any one of them (w 10.5 against 10, s 5.5 against 5, d 185 against 180, nr_r 4 against 3, or no nr_r) fails with the device only in the layout.

`models/inductor2.lib` holds the subcircuit `inductor2`, an ideal inductance in series with a resistance. The inductance is the modified Wheeler expression for octagonal spirals of two or more turns and the ring above for one turn. The resistance at 27 C is the larger of 2 pi f0 L / Q and the DC resistance of the turns and underpass at the corner's sheet resistances, and it rises by 3.5e-3 per K. The model counts the TopMetal2 squares from the octagons' centre lines less 2.5 squares for each crossing, and 5 TopMetal1 squares for each crossing. `test_model_squares_follow_the_drawing` holds the TopMetal2 count within 3% of the drawn squares on nine spirals of the earlier points and three of the new ones, among them both cells of the earlier point, the search's turn of 58.03 um and the two spirals of the earlier bypass point, and the TopMetal1 count within 30%, since the underpass carries about 5% of the resistance. The test now also holds the four spirals of the chosen points, the single turn of `classe_l1` as a strict expected failure. Run ST3 counted them with the test's own functions: `classe_l0` has 750.15 TopMetal2 squares by the model against 751.22 drawn and 35.0 TopMetal1 squares against 33.95, and `classe_l1` 29.27 TopMetal2 squares against 28.30 drawn, 3.4% over, which is outside the test's 3%. The model therefore charges the single turn about 3% more DC resistance than its drawing holds. The leads are left to the extraction.

| Cell | Corner | R (ohm) | Q |
|---|---|---|---|
| `classe_l0` | typical, 27 C | 10.191 | 6.00 |
| `classe_l0` | slow_hot, 85 C | 16.347 | 3.74 |
| `classe_l0` | fast_cold, -40 C | 5.319 | 11.50 |
| `classe_l1` | typical, 27 C | 0.322 | 0.57 |
| `classe_l1` | slow_hot, 85 C | 0.510 | 0.36 |
| `classe_l1` | fast_cold, -40 C | 0.168 | 1.09 |

These are ngspice AC runs of the model at 400 MHz with the deck of `run_model` in `tests/test_spiral_inductor.py`, made by run ST3 on 2026-12-25 at 07:41 UTC through a script that is not committed. The same runs gave the Python inductance of both cells to five figures. The single turn of `classe_l1` is charged its DC resistance at every corner, and `classe_l0` its stated Q. The earlier rows (`classe_l0` of 4 turns at 4.366 ohm and Q 6.00 at typical, `classe_l1` at d = 66.17 um at 0.309 ohm) were from 2026-12-24 and run ST1 on 2026-12-25. Note that the sizing search counts the leads inside the spiral's DC resistance. At typical its model (`Spiral.series_resistance`, run ST3) charges `classe_l0` 10.191 ohm, its stated Q as in sign-off, where sign-off adds 0.243 ohm for each lead, and `classe_l1` 0.446 ohm, where sign-off charges 0.322 ohm plus 0.067 ohm for each lead (0.456 ohm). At the earlier point it charged `classe_l0` 4.398 ohm where sign-off charged 4.366 ohm plus 0.244 ohm of leads.

## Own extraction

Magic cannot extract a cell that holds an `inductor2`, so `make extract` writes each spiral cell's own netlist to `build/<cell>/<cell>.extracted.spice`, which the cell names as `extracted` in `signoff/classe_base.toml`. `python -m welgen.extract` does the following:

- It removes the spiral from the cell and runs `signoff extract` on the rest, with `parasitics = "rc"`, and keeps Magic's netlist of it.
- It adds the spiral's instance from the schematic, with the resistance of each lead in series. A lead is counted from the pin to the centre of its vias on the inner turn (TopMetal1, 18 mOhm/sq) or to the lower edge of a single turn (TopMetal2, 11 mOhm/sq). These are the typical sheets that Magic's netlist of the rest also uses.
- It adds the spiral's capacitance to the substrate from the kit's Magic coefficients, half at each terminal: TopMetal2 not over TopMetal1 at 3.233 aF/um2, TopMetal1 at 5.649 aF/um2, and fringe at 31.175 aF/um on the outline of the band of turns and 37.383 aF/um on TopMetal1 outside it.
- It places TopMetal2 over TopMetal1 at 12.965 aF/um2 across the two terminals.

The band is the TopMetal2 of the turns closed across their spaces (by s/2 + 0.1 um), so the fringe between turns is left out, because the turns shield each other there. The TopMetal2 leads of a single turn are added to the band after the closing, so the two leads are not merged across their 5 um space and both edges of each lead are charged.

The top-level port boxes lie over the PCell's 2 um pins, and Magic's netlist of the rest charges them. The spiral's capacitance therefore leaves out every area and edge that the rest's metal covers.

The capacitance across the terminals counts only the plates. TopVia2 joins TopMetal1 to TopMetal2 where each lead lands on the inner turn and at both ends of each underpass, and those overlaps are one conductor, so every overlap that touches TopVia2 is left out. That leaves 3 (n - 1) w^2 for n turns, the two leads under the n - 1 outer turns and the middle of each underpass. The substrate term keeps the whole overlap, because TopMetal1 shields it either way. The extraction fails unless TopVia2 touches exactly 2n overlaps of a spiral of n turns (none for a single turn).

The figures below are of the new cells, from the build on 2026-12-25 at about 07:20 UTC (`make all`, working tree at commit 2bc6e0d with the new `welgen/blocks/sizing.py`), as `welgen.extract` printed and wrote them. Run ST3 ran `python -m welgen.extract signoff/classe_base.limits.toml` again on the build's GDS and schematic of each cell at 07:40 UTC, from a scratch folder so that the build's own outputs were left alone, and it gave the same figures and netlists identical to those of the build.

| Cell | Lead (ohm each) | To substrate (fF) | Across (fF) | Magic, rest (fF) | Magic, whole cell (fF) |
|---|---|---|---|---|---|
| `classe_l0` | 0.243 | 436.27 | 33.01 | 2.19 | 319.71 |
| `classe_l1` | 0.067 | 15.85 | 0 | 0.92 | 3.76 |

The column of the rest is the capacitance of the port boxes in the same run's netlists of the rest (for `classe_l1`, 0.07 fF of it lies between the two boxes). The last column is the capacitance of Magic's flat netlist of the whole cell in the `pex` check of the `signoff run` of the same build, at about 07:20 UTC (`build/signoff/classe_base/cells/classe_l0/flat.spice` and the same for `classe_l1`). The spiral is one net there, so it holds no capacitance across. The flat layout of that check matches each cell of the build on every layer but the pin shapes, which it leaves out. To the substrate our extraction holds 36% more than Magic for `classe_l0` and about four times as much for `classe_l1`. With the earlier spirals the gap was put down to Magic counting almost no fringe under the spiral; that reading was not checked again for the new cells. The plates of `classe_l0` are 2,545.7 um2, the 3 (n - 1) w^2 = 2,545.6 um2 of 8 turns of 11.01 um, and give the 33.01 fF across at 12.965 aF/um2.

The rest of this section is of the earlier spirals, `classe_l0` of 4 turns at w = 13.98 um and d = 311.28 um, and `classe_l1` of one turn at w = 8.84 um. Run X2, `make all` at commit e5fef6c on 2026-12-25, with `classe_l1` drawn at d = 66.17 um, gave these figures:

| Cell | Lead (ohm each) | To substrate (fF) | Across (fF) | Magic, rest (fF) | Magic, whole cell (fF) |
|---|---|---|---|---|---|
| `classe_l0`, 4 turns, d = 311.28 um | 0.122 | 349.0 | 22.8 | 2.7 | 242.5 |
| `classe_l1`, 1 turn, d = 66.17 um | 0.039 | 27.2 | 0 | 1.4 | 9.4 |

Their last column is from run CI-9 of the CI budget note at commit 5211c1b. With `classe_l1` at d = 58.03 um the same check gave 8.6 fF on 2026-12-24. Run X1, `make all` at commit 8387b99 with `classe_l1` at d = 58.03 um, gave the same figures for `classe_l0` and 24.7 fF to the substrate for `classe_l1`.

The run of 2026-12-24 at commit 1a8b0f2, before the plates, the rest's metal and the single turn's leads were treated as above, gave 350.7 fF and 43.1 fF for `classe_l0` and 23.7 fF for `classe_l1`. Run X0, `make all` at commit 6dc5f87 on 2026-12-25, gave the same figures. From X0 to X1, `classe_l0` lost its eight via overlaps (20.3 fF) from the capacitance across and 1.66 fF of pin boxes from the substrate, and `classe_l1`, then at d = 58.03 um, gained 1.93 fF from the 62 um of lead edge and lost 0.91 fF of pin boxes.

For the 3-turn spiral of w = 10 um, s = 5 um and d = 180 um, a closed-form calculation from the drawn areas and the octagons' perimeters gives 130.1 fF to the substrate against the script's 138.7 fF, and 7.78 fF across (600 um2 of plates) against the script's 7.78 fF (`test_spiral_capacitance_against_hand_calculation`).
