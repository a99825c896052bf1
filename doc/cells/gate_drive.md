# Gate drive of classe_base

The switch's gate is AC coupled from `rfin` through `classe_cc` and biased through `classe_rb` from the bias cell `classe_bias`, which `en` supplies. With `en` low, `classe_clamp` holds the gate at `vss` while the LO runs. The clamp and the bias cell's keeper are driven by `pd`, the complement of `en`, which the enable inverter `classe_inv` makes on the always-on supply `vlo`. The series switch in the LO path is gone, and the bias follows a replica of the switch's threshold and not a share of `vlo`.

```
rfin --||-- g ---- classe_rb ---- bias ---- classe_bias ---- en
     cc     |                                    |           |
            +-- classe_clamp (gate pd)           pd ---- classe_inv (on vlo)
            |
          switch gate
```

## Interface

| Pin | Level | Rule |
|---|---|---|
| `rfin` | 0 to `vlo` | the LO at 400 MHz with duty 0.38 to 0.42. It runs whenever `en` is high, starting before `en` rises and stopping only after `en` falls |
| `en` | 0 or `vlo` | enable, and the supply of the bias cell |
| `vlo` | 1.08 to 1.32 V | always on; it feeds only `classe_inv` |

Within this interface every MOS device stays within the limits of its model card at every corner and crossing (runs D5 and D8 below). A stop of the LO with `en` high, or a held high level, drives the clamp and the switch past their cards, and the datasheet gives those figures as cases outside the ratings.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `classe_bias` | feed of 4 `rppd` segments of 1 x 11.215 um (11.8 kOhm) from `en` to `bias`; replica `sg13_hv_nmos` of 6 fingers of 0.5 um, L = 0.45 um, diode connected on `bias`; keeper `sg13_lv_nmos` of 2 fingers of 1 um, L = 0.13 um, from `bias` to `vss`, gate `pd`; hold MIM of 25 x 25 um (0.94 pF) on `bias`. The two MOS devices are in a closed substrate ring | `en`, `pd`, `bias`, `vss` |
| `classe_rb` | bias resistor, 3 `rppd` segments, 14.71 kOhm, with a substrate tie | `a` (gate), `b` (bias), `vss` |
| `classe_clamp` | `sg13_lv_nmos` of 8 fingers of 5 um (40 um), L = 0.13 um, drain on the gate, gate on `pd`, in a closed substrate ring | `g`, `pd`, `vss` |
| `classe_inv` | `sg13_lv_nmos` of 2 fingers of 0.5 um in a closed substrate ring on `vss`, and `sg13_lv_pmos` of 2 fingers of 1 um in an n-well with its own n-tie ring on `vlo`, both L = 0.13 um, gates on `en` and drains on `pd`. 15.64 x 10.6 um | `en`, `pd`, `vlo`, `vss` |

The sizes are drawn for the present `classe_switch` (520 um) and `classe_cc` (4.38 pF). `classe_rb` takes the bias resistor of the sizing point, and the clamp's width scales with the coupling MIM at 13.7 um per pF from a least width of 40 um, rounded up to an even count of 5 um fingers (`welgen/blocks/gate_drive.py`; the least width from runs B4 and B5 of `doc/cells/blocks.md`), so the next sizing run can move both.

## Bias

The replica has the switch's length, and its current comes from `en` through the feed. Its gate-source voltage is the switch's threshold plus an overdrive that grows with `vlo`, because more current flows at a higher `vlo`. This is the form that the gate's low level asks for: the LO swings the gate by about 0.8 `vlo` through the coupling MIM (the gate's levels in run D1), and for a duty of 0.4 the low level sits 0.4 of that swing, about 0.32 `vlo`, under the mean. A bias of the threshold plus a share of `vlo` therefore keeps the low level a fixed step under the threshold at every corner.

The hold MIM keeps the bias node still against the LO current that the bias resistor carries (about 35 uA peak by hand, 0.5 V over 14.3 kOhm). Without it the replica rectifies that current, and in an exploratory run at `slow_hot` the settling check failed. At its operating point the bias cell draws 16 uA from `en` at `slow_hot` and 49 uA at `fast_cold`, which counts in Pdc. Its output resistance is 4.8 and 2.5 kOhm there (run D1).

The feed and replica were chosen among three pairs with nearly the same output (feeds of about 20, 10 and 5 kOhm with 2, 4 and 8 fingers). A lower feed lowers the bias cell's output resistance, which adds to the bias resistor in the gate's time constant (9.8 kOhm for the 20 kOhm feed at `slow_hot`, 4.8 kOhm for the 10 kOhm feed), but costs current. Against the 20 kOhm feed, the 10 kOhm feed took the fitted time constant at `slow_hot` from 154.5 to 119.3 ns, in an earlier version of the testbench with L0 alone on the drain, and cost 0.04 points of PAE at `slow_hot` and 0.27 points at `fast_cold` in the sizing bench. These were exploratory runs with the other pairs, not kept.

We also simulated a feed through a `sg13_lv_pmos` mirror (a reference of 2 um by 1 um through about 80 kOhm to `vss`, and four output units), as a subcircuit that an exploratory script wrote, in runs that were not kept. It tracks `vlo` less, so the gate's low level at `fast_hot_high` came 25 mV under the threshold, with 19.21% PAE at `slow_hot` and 43.57% at `fast_cold`. But its output resistance is higher, and the bias settled in 287.5 ns at `slow_hot` against 225 ns. We kept the resistor feed, which also keeps `CurrentMirror` free of a pmos layout for now.

## Clamp and its drive

With `en` low the coupling MIM passes the LO to the gate, so the clamp must be strong while `en` is low, and its gate needs the LO level then. The enable inverter on `vlo` gives it that level from `en`:

- With `en` low, `pd` is at `vlo`, the 60 um clamp holds the gate's peak at 0.17 to 0.25 V, and the keeper holds the bias node, so that the gate's rectified current returns to `vss` and not through `en`. Without the keeper an exploratory run at `slow_hot` with an ideal 40 kOhm feed drew 178 nA out of `en`.
- With `en` high, `pd` is low and the clamp is off. Its drain capacitance is the cost, 0.4 points of PAE at `slow_hot` in an exploratory run of the sizing bench with and without the clamp.

An earlier version took `pd` as a second input of the block, and `en` and `pd` both low with the LO running drew up to 2.9 mA from `vdd` (design review, K4). Made inside the block, `pd` always follows `en`.

The inverter is sized for its leakage, because only its nmos leaks with `en` low. An `sg13_lv_nmos` of 1 um at L = 0.13 um leaks 1.7 nA at ff and 85 C with 1.32 V across, in an operating point that we ran while sizing it, and one at L = 0.5 um 14.7 nA, so the nmos keeps the least length. The clamp's own gate current (21.6 nA at ff and 85 C for 60 um at 1.32 V in the same run) passes through the pmos into `vlo` and counts in the power-down current. The pmos of 2 um holds `pd` within 69 mV of `vlo` against the LO coupled through the clamp's drain capacitance, and the nmos holds it within 0.22 V of `vss` with `en` high (run D5).

A `sg13_hv_nmos` clamp would have to be about 480 um wide to hold the power-down current, and it cost 2.3 points of PAE at `slow_hot` in an exploratory run, so the clamp is thin oxide. A cascode of two thin-oxide clamps survives a stop of the LO with `en` high, but its gate leakage into `vlo` left the power-down current at 110.5 nA at best at `fast_hot_high`, and it cost 0.66 points of PAE or more (design review, C1 and C2). The single clamp is therefore kept, and the interface forbids the LO stop instead.

Its drain follows the gate to 1.546 V at most within the interface (`fast_hot_high`, duty 0.38, run D5). The kit's model cards for `sg13_lv_nmos` and `sg13_lv_pmos` (`sg13g2_moslv_parm.lib`) give 1.6 V for VGS, VGD, VGB, VDS, VDB and VSB, and those are the ratings that we hold every thin-oxide device to. The card for `sg13_hv_nmos` (`sg13g2_moshv_parm.lib`) gives 3.0 V for VGS, VGD, VGB and VDS and 1.6 V for VDB and VSB. The switch's source is on its bulk, so its VDB of 1.6 V disagrees with its VDS of 3.0 V. We print it against 1.6 V and list it as an open question, while the switch's drain is held to the 2.0 V rows. The process specification of the kit is a PDF that we could not read on this machine, so its own voltage table was not checked.

We did not try a rectifier on `rfin`. A single diode gives about `vlo` less a threshold, 0.4 to 0.7 V over the corners, under the 1.08 V that the clamp needed at `slow_hot`, and a doubler adds a second diode drop. A clamp whose gate follows the LO through a pmos was tried in the review of the plan and leaked 1.8 to 19 uA.

## Testbench

`make drive` runs `python -m welgen.benches.drive`, which simulates the whole `classe_base` schematic from the cells' own subcircuits (switch, network with `inductor2`, gate drive with the inverter, 50 Ohm load) with the LO from its 50 Ohm source as a piecewise-linear wave with 50 ps edges, at the three corners and five crossings. It writes `doc/cells/gate_drive_runs.md`. Each condition has these runs:

| Run | What | Interface | Figures |
|---|---|---|---|
| threshold | the switch alone with its drain at `vdd`, gate swept | | constant-current threshold at 100 nA x W/L |
| bias | the bias cell alone at `en` high, an operating point | | output, output resistance, current from `en` |
| sequence at duty 0.38, 0.40 and 0.42 | the LO starts at 5 ns with `en` low, `en` rises at 20 ns, the bias settles, `en` falls, and the LO stops 16 periods later | within | steady gate bias, low and high levels over the last 10 periods before `en` falls; at duty 0.40 also bias settling, time constant and enable edge; drain and gate peaks in each state |
| powerdown | `en` low, LO running | within | power-down gate, pin currents |
| powerdown_low | the same with `rfin` held low | within | pin currents |
| stop | `en` high from a preset bias, LO stopped low for 400 ns after 60 periods, then 40 periods more | outside | drain and gate peaks, current from `vdd` over the last 100 ns of the stop |
| held | the same with the LO held high for 1.25, 2.5, 3.75, 5 and 7.5 ns from a rising edge, and running again from the first period that leaves it low for at least 0.6 of a period | outside | drain and gate peaks, current from `vdd` while held |

- Each run is cut into states by time. The sequence gives "LO start, en low" up to `en` rising, "en rising" up to the steady window, "steady" for the last 10 periods before `en` falls, "en falling" up to the LO stop, and "LO stop, en low" to the end. Both power-down runs are the state "power-down".
- In every state, `welgen.measure.devices` takes each MOS device's VGS, VGD, VGB, VDS, VDB and VSB from the node voltages and finds its largest magnitude. The devices and their nets come from the cells' own subcircuits, and the limits from the kit's model cards. The run fails when a device goes past its card in a state within the interface, with the switch's VDB left to its open question, when the switch's drain passes the 2.0 V of the peak rows within the interface, or when the power-down current passes 100 nA. The states outside the interface gate nothing.
- The gate bias is the mean over the last 10 periods before `en` falls, and a window 10 periods long that ends one time constant earlier must agree within 1%. The time constant is fitted on the run's period means, or is the bias resistor times the gate's capacitance where that is longer.
- Bias settling runs from `en` at half `vlo` to the first period from which every period's mean gate voltage stays within 10% of the settled value. The settled value is the gate bias, taken over the same two windows and held to the same 1% drift, so a gate that is still rising gives no settling time and fails the run. The enable edge is the greatest drain voltage from `en` rising to `en` falling.
- Each pin current is read from a charge counter, a current-controlled source that fills a 1 pF capacitor, so ngspice integrates the charge by its own formula. The mean of the sampled current was wrong by up to 150 nA against mA edges in exploratory runs, so it is not used. The run uses `reltol=1e-5` for the same reason.
- The power-down current is the sum of the magnitudes of the mean currents of `vdd`, `vlo`, `rfin` and `en`, the larger of the two power-down runs.
- `python -m welgen.measure.gate powerdown` gives the same figure from the two power-down waves of a bench. `--pins` names the counter column of each of the four pins and `--counter` the counters' capacitance. It reads the counters as the testbench does and refuses a current column.

The method is checked in `tests/test_benches_drive.py`, `tests/test_measure_gate.py` and `tests/test_measure_devices.py`:

- With `rfin` low the counted currents match an operating point of the same circuit within 2% or 0.2 nA at `fast_hot_high`.
- With the LO running, `rfin` has no DC path, so its counted current is the counters' own error. It stays under 1 nA.
- At the end of the 400 ns stop at `typical` the block sits close to its operating point with `en` high and `rfin` low, and the current from `vdd` matches that operating point within 10%.
- On synthetic counter waves the `powerdown` command gives each pin's mean current within 1 pA, and a pin with 2 mA edges and no DC reads under 1 pA. A garbled or missing wave, a missing or extra pin, a missing column, a current column and a counter of 0 F each fail.
- A gate rising as 0.7 V (1 - exp(-t / 100 ns)) over 120 periods gives no settling time. Before the drift rule it read 188.975 ns against the 230.3 ns of a first-order rise, because the mean of its last 10 periods was taken as settled. A drift of 0.99% between the windows gives a settling time and one of 1.01% does not.
- The worst VGD of a device on a synthetic wave is held against a value worked out by hand, tightly enough that a swapped drain and gate or VGS in its place fails. Every card limit is tried 1 mV inside and 1 mV past.

## Results

Run D8 is `make drive` on the schematic with the cells drawn at the chosen point of the sizing search (run P6 of `doc/study/classe.md`: switch of 450 um, coupling MIM of 2.83 pF, bias resistor of 14.71 kOhm, feed of 11.8 kOhm, replica of 6 fingers, clamp of 40 um), on 6 workers in 4 minutes 38 s on 2026-12-25 at about 07:26 UTC (`doc/cells/gate_drive_runs.md`). It passed, with no device past its card within the interface and no power-down current over 100 nA. Its figures:

- gate bias 0.756 to 0.869 V, and the gate's low level under the threshold at every condition and duty: by 11 mV at `fast_hot_high` with duty 0.38, by 32 mV there at duty 0.40, and by 40 mV or more elsewhere (0.38 at `fast_hot_low`),
- bias settling 115.0 to 195.0 ns (`slow_hot` the longest), with fitted time constants of 55.5 to 81.5 ns,
- power-down current with the LO running 10.49 to 70.74 nA, the largest at `fast_hot_low` and `fast_hot_high`, where the switch's drain leaks 53.1 and 47.1 nA from `vdd`,
- least margins within the interface: the clamp's VGD 1.511 V (89 mV under the card) and the inverter's VGD and VDS 1.504 V (96 mV) at `fast_hot_high`, and the switch's drain to bulk at most 1.054 V,
- outside the interface, the switch's drain to bulk 1.771 V with the LO held high for 7.5 ns at `fast_wcs`, and the clamp's drain 0.158 V over its card with the LO stopped for 400 ns at `fast_wcs`,
- the drawn drive costs 0.54 points of PAE against an ideal bias at the bias cell's output at `slow_hot` (23.58% against 23.04%) and 1.09 points at `fast_cold` (48.44% against 47.35%). The point has no LO series switch, so that way is not run.

The rest of this section gives run D5, at the earlier point of the first sizing search (switch of 520 um, clamp of 60 um, default bias cell).

Run D5 is `make drive` on the schematic at commit e5fef6c, with `classe_l1` drawn for the single-turn ring, on 6 workers in 5 minutes 53 s (`doc/cells/gate_drive_runs.md`). It passed, with no device past its card within the interface and no power-down current over 100 nA. Run D3, the same command at commit b259b98 with `classe_l1` at d = 58.03 um, gave every figure within 1 mV, 0.15 nA and 0.05 points of PAE of run D5, and took 4 minutes 21 s. Run D7, the same command at commit bf180fc after the testbench moved to `welgen.benches.drive`, wrote the same tables but for the generator's name in their header, in 6 minutes 5 s on 4 cores.

- The gate bias is 0.81 to 0.92 V, the same at the three duties. At `slow_hot` it is 0.901 V against 0.901 V at the bias cell's operating point, since the bias resistor carries no DC.
- The gate's low level is under the switch's threshold at seven of the eight conditions at every duty, by 6 to 202 mV. At `fast_hot_high` (ff, 85 C, 0.55 V, bcs) it is 34 mV over the 0.486 V threshold at duty 0.38, 12 mV over at 0.40 and 9 mV under at 0.42. This is listed as a miss.
- Bias settling takes 165 to 280 ns, the longest at `slow_hot`. The gate bias of every sequence drifted by 0.01% at most, well inside the 1% that the settling is now held to. The enable row allows 200 ns to 90% of the output, so the enable bench of the block must show whether the output waits for the gate.
- The enable edge is 1.316 V at `fast_cold`, the same as the steady peak of 1.312 V in the sizing bench with the drawn drive, so enabling adds no overshoot there. The drain peaks at 1.325 V within the interface (`fast_cold`, duty 0.38).
- The power-down current is 9.4 to 45.7 nA, under the 100 nA of the specification at every condition. At `fast_hot_high` it is 15.8 nA from `vdd`, 24.4 nA from `vlo` (the clamp's gate and the inverter's nmos) and 5.5 nA into `en`.

The least margins to the cards within the interface are:

| Device | Quantity | Worst | Limit | Where |
|---|---|---|---|---|
| `classe_clamp` | VDS, VDB, VGD | 1.546 V | 1.6 V | `fast_hot_high`, steady, duty 0.38 |
| `classe_inv` nmos and pmos | VGD, VDS, VDB | 1.539 V | 1.6 V | `fast_hot_high`, `en` rising |
| `classe_bias` keeper, `classe_clamp`, `classe_inv` nmos | VGS, VDS | 1.389 V | 1.6 V | `fast_hot_high`, `en` falling |
| `classe_switch` | VDB | 1.325 V | 1.6 V (open question) | `fast_cold`, `en` rising |
| `classe_switch` | VDS | 1.325 V | 3.0 V | `fast_cold`, `en` rising |

The generated file holds every device and quantity with its worst state within the interface and outside it.

### Outside the interface

These states are run for the datasheet and gate nothing (run D5).

| Case | Gate peak | Drain peak | Current from `vdd` | Worst device |
|---|---|---|---|---|
| LO stopped low for 400 ns, then restarted | 1.642 to 1.900 V | 0.791 to 1.324 V | 2.35 to 9.38 mA at the end of the stop | the clamp's drain, 0.300 V over its card at `fast_hot_high` |
| LO held high for 1.25 to 7.5 ns, then restarted | 1.399 to 1.601 V | 0.823 to 1.960 V | 10.3 to 55.7 mA while held | the switch's drain to bulk, 1.960 V at `fast_cold` after 5 ns |

The stop reproduces the review's gate peaks (1.900 V at `fast_hot_high`, 1.833 V at `typical`). With the LO held high for 3.75 ns the drain reaches 1.954 V at `fast_cold`, where the review read 1.910 V with its own restart, within the 2.0 V of the peak rows by 2.3%.

### Cost against the ideal drive

`make drive` also runs the sizing bench (`welgen.sizing.bench`, the stand-in point of the sizing search) three ways at `slow_hot` and `fast_cold`. The straight LO with the ideal bias of the sizing bench (0.838 `vlo` through an ideal 14.3 kOhm) is the second simulation. A point with a bias cell of its own, as in run D8, has no LO series switch, so it runs two ways: the straight LO with an ideal bias source at the bias cell's output at the corner, and the drawn cells. The table below is run D5's.

| Corner | Series LO, ideal bias | Straight LO, ideal bias | Straight LO, drawn cells |
|---|---|---|---|
| `slow_hot` | 15.30% | 19.67% | 19.13% |
| `fast_cold` | 33.94% | 36.51% | 43.82% |

The drawn drive with the inverter costs 0.54 points of PAE at `slow_hot` in run D5, under the 1 point that asks for a redesign. Most of it is the clamp's drain capacitance and the bias current from `en`. At `fast_cold` it gains 7.3 points, because the ideal bias of 0.838 `vlo` (1.106 V) leaves the gate's low level over the threshold, while the replica gives 0.89 V. `tests/test_benches_drive.py` holds the cost at `slow_hot` under 1 point.

## Extracted netlists

`make drive-extracted` runs the same testbench with `classe_bias`, `classe_rb`, `classe_clamp`, `classe_inv` and `classe_cc` as `signoff extract` writes them (wiring resistance and capacitance), and the switch, network and spirals from their schematics. It writes `doc/cells/gate_drive_extracted.md`. It runs no cost comparison.

Run D9 is `make drive-extracted` with the cells drawn at the chosen point of run P6, with 6 workers, in 17 minutes 58 s with the extraction of the five cells, on 2026-12-25 from 07:32 UTC. It passed, with no device past its card within the interface and no power-down current over 100 nA. Its figures against run D8:

- the gate's low level at `fast_hot_high` 10 mV under the threshold at duty 0.38 and 30 mV at 0.40 (D8: 11 and 32 mV),
- bias settling 117.5 to 197.5 ns (D8: 115.0 to 195.0 ns),
- power-down current with the LO running 10.75 to 85.00 nA, the largest at `fast_hot_high`, where the switch's drain leaks 61.4 nA from `vdd` with its gate held at 0.292 V (D8: 70.74 nA at most, 0.281 V),
- least margins within the interface: the clamp's VGD 1.524 V (76 mV under the card) and the inverter's VGD 1.513 V (87 mV) at `fast_hot_high` (D8: 1.511 and 1.504 V), and the switch's drain to bulk 1.053 V at most,
- outside the interface, the switch's drain to bulk 1.769 V with the LO held high for 7.5 ns at `fast_wcs`, and the clamp's drain 0.154 V over its card with the LO stopped at `fast_wcs` (D8: 1.771 V and 0.158 V).

The rest of this section gives run D6, at the earlier point.

Run D6 is `make drive-extracted` at commit e5fef6c with 6 workers, in 19 minutes 30 s with the extraction of the five cells. It passed, with no device past its card within the interface and no power-down current over 100 nA. Its figures against run D5:

- gate bias 0.812 to 0.916 V (D5: 0.814 to 0.916 V), and the low level over the threshold at `fast_hot_high` by 34 mV at duty 0.38 and 13 mV at 0.40 (D5: 34 and 12 mV),
- bias settling 167.5 to 282.5 ns (D5: 165 to 280 ns),
- power-down current with the LO running 9.9 to 49.3 nA, the largest at `fast_hot_high` (D5: 9.4 to 45.7 nA),
- least margins within the interface: the inverter's VGD and VDS 1.551 V, 49 mV under the card, at `fast_hot_high` as `en` rises (D5: 1.539 V), and the clamp's VDS, VGD and VDB 1.541 V (D5: 1.546 V),
- outside the interface, the drain reaches 1.956 V with the LO held high for 5 ns at `fast_cold` (D5: 1.960 V), and the gate 1.896 V with the LO stopped at `fast_hot_high` (D5: 1.900 V).

Run D4, the same command at commit b259b98 with `classe_l1` at d = 58.03 um, took 12 minutes 58 s and gave the same figures within 1 mV and 0.5 nA (49.2 nA at most). Run D8, the same command at commit 0adf052 after the testbench moved to `welgen.benches.drive`, wrote the same tables but for the generator's name in their header, in 18 minutes 49 s on 4 cores.

The extracted switch was not used, because its 52 finger instances slow each run about 15 times (CI budget note).
