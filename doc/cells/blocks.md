# Blocks on the schematic

Both amplifiers are written as block netlists from their cells, and `signoff run` holds every binding row on them at the three corners. The blocks are not laid out yet, so each row passes as the item ROW/schematic and stays in `signoff/pending` as a row without a layout.

## Netlists

`welgen.blocks.block.Block` writes a block's subcircuit from instances of its cells. It holds no device of its own, and the cells' own files hold their subcircuits, so `make` writes `build/classe_base/classe_base.spice` and `build/classe_bypass/classe_bypass.spice` beside the cells. The ports are those of the README's port table (`rfin en vlo rfout vdd vss`).

| Instance | Cell (base) | Cell (bypass) | Nets (base) | Nets (bypass) |
|---|---|---|---|---|
| `Xsw` | `classe_switch` | `bypass_switch` | d g vss | d g vss |
| `Xl0` | `classe_l0` | `bypass_l0` | vdd d vss | vdd d vss |
| `Xc0` | `classe_c0` | `bypass_c0` | d vss | d vss |
| `Xc1` | `classe_c1` | `bypass_c1` | d x | d x |
| `Xc2` | `classe_c2` | `bypass_c2` | x vss | x vss |
| `Xl1` | `classe_l1` | `bypass_l1` | x rfout vss | rfout trap vss |
| `Xc3` | `classe_c3` | `bypass_c3` | rfout vss | x rfout |
| `Xc4` | | `bypass_c4` | | trap vss |
| `Xcc` | `classe_cc` | `bypass_cc` | g rfin | g rfin |
| `Xrb` | `classe_rb` | `bypass_rb` | g bias vss | g bias vss |
| `Xbias` | `classe_bias` | `bypass_bias` | en pd bias vss | en pd bias vss |
| `Xclamp` | `classe_clamp` | `bypass_clamp` | g pd vss | g pd vss |
| `Xinv` | `classe_inv` | `bypass_inv` | en pd vlo vss | en pd vlo vss |

The spirals run through `models/inductor2.lib`, as everywhere else.

## Benches

`make decks` (part of `make all`) writes the decks under `benches/classe_base/` and `benches/classe_bypass/` from the cells with `welgen.benches.decks`, and a test holds the committed decks to the generator. Each deck instantiates the block as `Xdut`, drives `rfin` from a 50 ohm generator and loads `rfout` with 50 ohm. The post script `welgen.measure.block` reads the run's waves and prints the figures. It uses the same Pout, Pdc, envelope and time-constant code as the sizing bench (`welgen.measure.rf`), and it exits with an error when a run is void, so that the row fails.

| Bench | Schedule | Figures |
|---|---|---|
| `rf` | en high from the operating point, the LO from 50 ohm, 30 periods and one gap to settle, then two windows of 10 periods a gap apart (a gap of 44 periods in `classe_base` and 45 in `classe_bypass`) | `pout_dbm` (400 MHz component), `h2_dbc`, `h3_dbc`, `pin_uw` (the generator), `pin_rfin_uw`, `pdc_uw` (vdd, en and vlo), `pae_pct`, `de_pct`, `vswitch_peak_v`, `turn_on_v`, the drifts, each device's margin to its card and `switch_vdb_v` |
| `enable` | the LO from 5 ns, en rising at 20 ns and falling at 720 ns (745 ns in `classe_bypass`), the LO stopping 16 periods later, 300 ns more | `t90_ns`, `vswitch_peak_v` over the whole run, `tau_ns` (fitted to the gate's mean), the drifts, the device margins |
| `powerdown` | en low, the operating point (rfin low), then the LO running for 60 periods with a charge counter on each pin | `idd_na` (the larger sum of magnitudes), each run's sum and pins, `gate_high_v`, the device margins |

The gap is 1.6 times the estimated bias time constant at the slowest corner (bias resistor at its corner times the coupling MIM at its largest corner and the switch's gate), rounded up to whole periods. That estimate leaves out the bias cell's output resistance. It is 67.6 ns (base) and 70.3 ns (bypass) at `slow_hot`, where the enable runs fit 81.2 ns (B1) and 84.4 ns (B19), so the gaps of 110 and 112.5 ns are 1.35 and 1.33 times the fits. Our own row `rf_window_gap` holds the fitted time constant of every enable run (`enable.tau_ns`) at 110 ns or less. A test holds that limit to the deck's gap, which the bypass row, at 110 ns under its gap of 112.5 ns, no longer equals (a strict xfail, listed in `signoff/pending`). en stays high for six gaps and two windows.

The rf deck takes the LO's duty as a parameter, `duty` (0.4 in the deck), and draws the pulse's flat top as `duty` periods less one edge, so that the duty holds at half swing. `make crossings` runs the rf bench again at the ends of the README's range, 0.38 and 0.42, with `signoff sim ... --at duty=0.38,0.42`, and prints those runs in a second table for each design. In the runs of B12 at `slow_bcs` and `fast_cold` the generator's wave stays over half of vlo for 0.380 and 0.420 of a period, read from the crossings of 64 pulses in each wave. The rf deck runs without KLU, which stopped 18 of 30 runs of the bypass rf bench with its cells extracted ("timestep too small" on a drain piece of the extracted switch) where Sparse 1.3 runs them all (B16). On the schematics both solvers give the tables of `make crossings` to the printed digits (B15).

The generator of the rf bench starts at the LO's mean for the operating point (a 1 ps step of `0.4 vlo` in series), so the coupling MIM starts at the charge that the LO leaves on it in steady state. From that start the gate's mean still moved by 0.63% over one gap after 30 periods (B0), so the first gap is waited out as well. The settling rule then holds at every corner, crossing and sample, with at most 0.28% of drift (the largest `pout_drift_pct` or `gate_drift_pct` that the runs of B1, B2, B6 and B9 printed).

The powerdown bench's rfin-low figure is the operating point at the start of its transient, where the generator is at 0 V.

## Runs

| Run | What | Where |
|---|---|---|
| B0 | the first `signoff sim` runs of the benches: the rf bench of `classe_base` with 30 periods to settle and one gap of 34 periods, whose gate's mean moved 0.63 to 0.65% between the windows at the three corners, and the bypass powerdown bench with the clamp at 20 um, 597 nA at `slow_hot` (571 nA of it from vdd, gate up to 0.54 V) | this note |
| B1 | `signoff run signoff/classe_base.toml` and `signoff/classe_bypass.toml`, with the bypass clamp at 30 um and the gap of 44 periods | `build/signoff/*/spec/table.md` |
| B2 | `make crossings`: `signoff sim` of the three benches at the corners and the five crossings, both designs | `doc/cells/block_crossings.md` at a7ea02a |
| F1 | `make fault-figures`: B2 in a copy of the project with each circuit fault planted | `doc/cells/block_faults.md` at a7ea02a |
| B3 | `test_chosen_point_simulates_as_reported[classe_bypass]` of `tests/test_classe_blocks.py`, the sizing bench at the bypass point of run P6 with the 30 um clamp: 23.60% at `slow_hot` | this note |
| B4 | `make crossings` with the seven crossings of `welgen.benches.crossings` (the five of B2 and fast, hot transistors with the passives at wcs at both supplies), the bypass clamp at 30 um: `classe_bypass` draws 126.99 nA at `fast_hot_wcs_high` and 105.58 nA at `fast_hot_wcs_low` with en low (8 min 32 s on 8 cores, beside the runs of B5) | `doc/cells/block_crossings.md` at 7fe5873 |
| B5 | `signoff sim` of the three benches of `classe_bypass` at the corners and the seven crossings, with the clamp's netlist at 40, 50 and 60 um (and of `classe_base` with 50 and 60 um, which gave at most 46.36 and 37.65 nA with en low and 23.17 and 23.10% at `slow_hot`) | section The bypass clamp |
| B6 | `make crossings` with the clamp rule's least width of 40 um, both designs (8 min 9 s on 8 cores, beside the extraction runs of B8) | `doc/cells/block_crossings.md` |
| B7 | B3 with the 40 um clamp: 23.50% at `slow_hot` | this note |
| B8 | `signoff extract` of every cell of both blocks but the spirals, then their powerdown benches at the corners and the seven crossings and the bypass rf bench at `slow_hot` with those netlists (the spirals from their schematics; `patience = 5` for the base runs, which passed the bench's 2 minutes on the loaded machine): with en low at most 34.30 nA in `classe_bypass` and 72.27 nA in `classe_base`, both at `fast_hot_wcs_high`, and least device margins 0.083 and 0.064 V there; bypass Pout -3.68 dBm and PAE 24.22% at `slow_hot` | this note |
| B9 | `signoff run signoff/classe_bypass.toml` with the 40 um clamp | `build/signoff/classe_bypass/spec/table.md` |
| B10 | `signoff sim` of the powerdown bench with the 5 fixed-seed mismatch samples at `fast_hot_wcs_high`, `fast_hot_wcs_low`, `fast_hot_high` and `fast_hot_low` on both schematics, and at `fast_hot_wcs_high` with the base cells extracted as in B8: `classe_base` gives 85.09 to 101.39 nA at `fast_hot_wcs_high` on the schematic (two samples over the row, 100.66 and 101.39 nA) and 72.62 to 74.68 nA with its cells extracted; `classe_bypass` at most 42.91 nA | this note |
| B11 | ngspice operating point of one `sg13_lv_nmos` of 40 um (8 fingers), L = 0.13 um, from the kit's `mos_ff` section at 85 C, with 1.32 V on its gate and 50 mV from drain to source: 16.34 ohm | this note |
| F2 | `make fault-figures` with the 40 um bypass clamp: B6 with each circuit fault planted | `doc/cells/block_faults.md` |
| B12 | `make crossings` with the rf bench also at the LO's duty edges (0.38 and 0.42), both designs, the bypass switch at the point's 300 um (5 min 56 s on 8 cores, beside other runs): `classe_bypass` gives -4.03 dBm at `slow_bcs` at duty 0.38 | `doc/cells/block_crossings.md` at 309931b |
| B13 | with the bypass switch at the point's 300 um, `signoff extract` of every cell of `classe_bypass` but the spirals, which take their own extracted netlists as `signoff run` does, then its rf bench at `slow_bcs` and `slow_hot` at duty 0.38, 0.40 and 0.42 with those netlists (`patience = 5`): -4.14, -3.99 and -3.87 dBm at `slow_bcs`, -3.87, -3.74 and -3.65 dBm at `slow_hot` | this note |
| B15 | B12 with the bypass switch at 340 um and the rf deck without KLU (8 min 48 s on 8 cores, beside other runs); the same tables with KLU, run first, agree to the printed digits | `doc/cells/block_crossings.md` |
| B16 | B13 with the switch at 340 um: the rf bench at the corners and the seven crossings at duty 0.38, 0.40 and 0.42 without KLU (with KLU 18 of the 30 runs stopped), the enable and powerdown benches there | section The bypass switch |
| B17 | B16's rf bench at duty 0.38 at the corners and crossings with `en` driven from the kit's `sg13g2_buf_1` on vlo, its input tied to vlo | section The bypass switch |
| B18 | the bypass rf bench at `slow_hot` on the schematic with `rfin` driven from two `sg13_lv` inverters on vlo (L = 0.13 um, the first a quarter of the last) and no 50 ohm, run 1 us longer so that the coupling MIM settles | section The bypass switch |
| B19 | `signoff run signoff/classe_bypass.toml` with the switch at 340 um | `build/signoff/classe_bypass/spec/table.md` |
| B20 | B10's bypass runs with the switch at 340 um: at most 45.70 nA over the samples, at `fast_hot_wcs_high` | this note |
| F3 | `make fault-figures` with the bypass switch at 340 um | `doc/cells/block_faults.md` |

B0 to F2 were made on 2026-12-25 and B12 to F3 on 2026-12-26, all on the 8-core machine of `doc/ci_budget.md`, with signoff 1.6c and ngspice-45.

## Results

Every binding row holds on both schematics at the three corners (B1 for `classe_base`, B19 for `classe_bypass`), at the seven crossings and at the LO's duty edges (B15). The tables of B15 are in `doc/cells/block_crossings.md`, and at the corners they agree with B1 and B19 to the digits below.

The least Pout of either design is at `slow_bcs` at duty 0.38: -1.90 dBm in `classe_base` and -3.78 dBm in `classe_bypass` (B15), whose switch is drawn wider than its point for that condition (section The bypass switch).

| Figure | classe_base typical | slow_hot | fast_cold | classe_bypass typical | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| Pout (dBm) | 1.10 | -1.65 | 3.37 | -0.880 | -3.33 | 1.00 |
| PAE (%) | 35.39 | 23.25 | 47.49 | 35.24 | 23.53 | 46.60 |
| Drain efficiency (%) | 46.88 | 36.02 | 58.04 | 47.85 | 36.68 | 59.08 |
| Steady peak (V) | 0.834 | 0.654 | 1.04 | 0.820 | 0.649 | 1.03 |
| t90 (ns) | 109.0 | 169.0 | 68.9 | 108.7 | 173.7 | 63.7 |
| Power-down (nA) | 10.42 | 36.40 | 10.97 | 3.67 | 8.85 | 7.99 |
| H2, H3 (dBc) | -14.7, -14.3 | -14.5, -15.0 | -14.3, -13.8 | -16.4, -13.4 | -14.9, -13.7 | -18.9, -13.7 |

Over the 5 mismatch samples at typical the PAE is 35.39 to 35.50% in `classe_base` (B1) and 35.15 to 35.39% in `classe_bypass` (B19). The locked `pae` row with its samples is judged over those samples alone, so each design also carries our own row `pae_corners` with the same limit at the three corners.

Our own rows `device_margin_rf`, `device_margin_enable` and `device_margin_powerdown` hold the least margin of every MOS device to its card (`soa_margin_v`, the switch's drain to bulk aside) at zero or more, so a device past its card fails the sign-off. They were added after B1, from the same benches, and first judged in run CI-14 of `doc/ci_budget.md`. The least margin is 0.081 V, the base clamp's gate to drain at `fast_hot_wcs_high`, and 0.084 V in `classe_bypass`, its inverter's gate to drain as en rises at `fast_hot_high` (B15). The switch's drain to bulk, printed apart as `switch_vdb_v`, reaches 1.04 V at `fast_cold`.

The harmonics are printed only. The L1 and C3 match filters little, so H2 and H3 sit 14 to 18 dB under the fundamental, and no row bounds them.

## The bypass clamp

In run B0 the bypass powerdown bench drew 597 nA at `slow_hot` with the LO running and a 20 um clamp, which the rule (60 um per 4.38 pF) had rounded from 24.8 um to the nearest even finger count. The rule now rounds up and draws every clamp at least 40 um (`CLAMP_LEAST_UM` in `welgen/blocks/gate_drive.py`). The LO's 50 ohm source bounds the edge current through the coupling MIM under vlo / 50 ohm for any MIM, so the gate's peak with en low follows the clamp's on-resistance more than the MIM. At `fast_hot_wcs_high` the 40 um clamps of both blocks hold their gates to 0.274 V (bypass, 1.81 pF) and 0.291 V (base, 2.83 pF), as `gate_high_v` in the powerdown runs of B6. The runs of this section had the bypass switch at the point's 300 um.

With 30 um `classe_bypass` drew 126.99 nA at `fast_hot_wcs_high` and 105.58 nA at `fast_hot_wcs_low` (B4), where the passives at wcs put the largest coupling MIM beside the leakiest switch. Runs B5 took the bypass clamp to 40, 50 and 60 um at the corners and the seven crossings:

| Bypass clamp | Power-down at `fast_hot_wcs_high` | Gate's peak there | Pout at `slow_hot` | PAE at `slow_hot` | Least device margin | Run |
|---|---|---|---|---|---|---|
| 30 um | 126.99 nA | 0.351 V | -3.60 dBm | 23.68% | 0.040 V, the clamp at `fast_hot_wcs_high` (en low) | B4 |
| 40 um | 38.41 nA | 0.274 V | -3.61 dBm | 23.57% | 0.078 V, the inverter at `fast_hot_high` (en rising) | B5, B6 |
| 50 um | 29.21 nA | 0.226 V | -3.62 dBm | 23.46% | 0.047 V, the inverter at `fast_hot_high` (en rising) | B5 |
| 60 um | 29.32 nA | 0.192 V | -3.62 dBm | 23.35% | 0.025 V, the inverter at `fast_hot_high` (en rising) | B5 |

The gate's peaks agree with that reading. An operating point of the clamp at ff and 85 C with 1.32 V on its gate and 50 mV across gives 654 ohm um over its width (B11), so the peaks ask 16.1 to 17.6 mA through the bypass clamp at every width in the table and 17.8 mA through the base clamp (0.291 V at 40 um). That is about two thirds of vlo / 50 ohm (26.4 mA), because the 50 ps edge is shorter than 50 ohm times the coupling MIM (90 ps for 1.81 pF, 141 ps for 2.83 pF).

From 40 to 60 um the current from vdd at `fast_hot_wcs_high` falls from 19.8 to 4.3 nA, while the clamp's gate draws 17.1 to 24.2 nA from vlo, so the sum stops falling at 50 um. A wider clamp also takes the inverter's gate to drain closer to its card as en rises (1.522 V at 40 um, 1.575 V at 60 um), and at `fast_hot_high`, where 30 um left the listed least margin of 0.053 V, it leaves 0.078 V at 40 um but 0.047 V at 50 um. The bypass clamp is therefore drawn at the least width, 40 um. With the switch at 340 um its block's largest power-down current is 40.95 nA, at `fast_hot_wcs_high` (B15), and 36.03 nA with its cells as `signoff extract` writes them (B16). The base clamp's 2.83 pF asks 38.8 um, so it stays 40 um. `classe_base` draws at most 90.33 nA, at `fast_hot_wcs_high` (B6), the nearest of either block to the row, and 72.27 nA with its cells extracted (B8). Over the 5 mismatch samples there it reaches 101.39 nA on the schematic, two samples over the row, and 74.68 nA with its cells extracted (B10), a listed miss. A 50 um base clamp gave at most 46.36 nA and 23.17% at `slow_hot` in B5, but the base clamp is not changed here.

The bypass point was chosen in run P6 with the 20 um clamp. With 40 um it gives 23.50% at `slow_hot` on the sizing bench against the reported 23.71% (B7). The sizing search draws its gate drive with the same rule, so a new `make sizing` would simulate a clamp of at least 40 um for every candidate, where P6 had the rule of its time.

## The bypass switch

The switch of `classe_bypass` is drawn with four fingers more than its point, 340 um against 300 um (`ADDED_FINGERS` in `welgen/blocks/classe_bypass.py`). The point was taken with 0.35 dB of Pout over the row at `slow_hot` (run P6 of the study note), and at `slow_bcs` at the LO's duty of 0.38 with its cells extracted the point's switch leaves the block at -4.14 dBm (B13). At the slow corners the gate swings little over the switch's threshold, so the switch's on-resistance sets much of the Pout, while the network, the coupling MIM and the gate drive stay at the point. A wider switch adds its own drain capacitance beside C0 (0.26 pF), so the listed fault `c0_missing` moves PAE less, 0.29 points at `fast_cold` at duty 0.40 against 0.31 with 300 um (F3 and F2). The switch is kept narrow enough to hold that within a tenth.

Every row holds on the schematic at the corners, the seven crossings and both duty edges (B15), and the bias time constant stays within the rf bench's windows (at most 84.4 ns fitted against a gap of 112.5 ns). With the cells extracted (B16) the rf bench gives:

| Condition | Pout at duty 0.38, 0.40, 0.42 (dBm) | PAE at duty 0.38, 0.40, 0.42 (%) |
|---|---|---|
| typical | -1.21, -1.03, -0.86 | 34.93, 35.30, 35.35 |
| slow_hot | -3.59, -3.46, -3.36 | 23.39, 23.64, 23.61 |
| fast_cold | 0.58, 0.81, 1.03 | 46.17, 46.69, 46.85 |
| slow_cold | -1.93, -1.76, -1.62 | 36.41, 36.59, 36.47 |
| fast_hot_low | -3.44, -3.27, -3.14 | 23.31, 23.79, 23.97 |
| fast_hot_high | -0.44, -0.23, -0.04 | 34.89, 35.77, 36.22 |
| slow_bcs | -3.90, -3.74, -3.61 | 22.98, 23.39, 23.52 |
| fast_wcs | 0.98, 1.19, 1.38 | 46.90, 47.21, 47.19 |
| fast_hot_wcs_high | -1.09, -0.92, -0.79 | 25.75, 26.13, 26.20 |
| fast_hot_wcs_low | -3.30, -3.15, -3.03 | 23.59, 23.96, 24.04 |

Its greatest steady peak is 1.02 V (`fast_cold`, duty 0.42) and its least device margin 0.149 V. The extracted enable runs give t90 of at most 178.8 ns (`slow_hot`) and a least device margin of 0.083 V, and the powerdown runs at most 36.03 nA (`fast_hot_wcs_high`). Over the 5 mismatch samples of the powerdown bench at the four fast, hot crossings the schematic draws at most 45.70 nA (B20).

With `en` driven from the kit's `sg13g2_buf_1` on vlo, which sits 30 mV under vlo while it feeds the bias cell, the extracted block gives at least -3.94 dBm at duty 0.38, at `slow_bcs`, 0.06 dB over the row, and more at every other condition (B17). A logic buffer on `rfin` is a harder load: at `slow_hot` on the schematic, two inverters on vlo driving `rfin` without the 50 ohm source give -6.63, -5.03, -4.08 and -3.76 dBm for a last stage of 2/4, 3/6, 5/10 and 10/20 um (B18), so only the last meets the pout row.

Against the point's switch the wider one costs 0.04 points of PAE at `slow_hot` (23.53% in B19 against 23.57% in B9), takes 13% more power from the LO there (166.6 against 147.5 uW) and raises the power-down current at `fast_hot_wcs_high` from 38.41 nA (B6) to 40.95 nA (B15). The sizing bench's figures of run P6 are those of the point's 300 um switch.

## Second simulations and hand calculations

| Figure | This bench | Second simulation | Source of the second |
|---|---|---|---|
| Power-down, base (nA) | 10.42, 36.40, 10.97, 70.67 at typical, slow_hot, fast_cold, fast_hot_low | 10.49, 36.35, 10.98, 70.74 | the gate drive testbench, run D8 of `doc/cells/gate_drive.md` |
| t90, base (ns) | 109.0, 169.0, 68.9 at typical, slow_hot, fast_cold | 111.5, 169.0, 69.0 | the enable runs of the sizing checks, run P6 (en 10 ns after the LO starts, the sizing bench's netlist) |
| t90, bypass (ns) | 108.7, 173.7, 63.7 (B19) | 101.2, 161.2, 61.2 | run P6, with the 20 um clamp and the 300 um switch |
| Pout, PAE at slow_hot, base | -1.65 dBm, 23.25% | -1.68 dBm, 23.04% | the sizing checks, run P6 |

The review run of the stand-in `classe_base` gave 182.5, 107.5 and 57.5 ns at `slow_hot`, typical and `fast_cold`, for another design point, so its values are not ours. Its ordering over the corners is the same. It takes the first whole period whose peak reaches 90%, where our figure is the crossing time within that period, so the two readings differ by less than one period (2.5 ns).

The post script's figures are held against hand calculations in `tests/test_measure_block.py`: Pout as the fundamental of a 0 to 1 V rectangular wave at duty 0.4 (5.642 dBm), the harmonics of a square wave (H3 at -9.54 dBc, no H2), t90 of an RC envelope (tau ln 10), Pin, Pdc, PAE and drain efficiency of known waves, and the powerdown sum with either run the larger.

## Circuit faults

Both faults are `[[fault]]` patches (`tests/faults/`) that change the sizing points, so the cells and the block netlist move together. The full tables at every corner, crossing and duty edge are in `doc/cells/block_faults.md` (run F3).

| Fault | Design | Row | Where | Faulty | Clean | Clean margin |
|---|---|---|---|---|---|---|
| `switch_half_width` | `classe_base` | `pae_corners` | slow_hot | 19.82% | 23.25% | 3.25 points |
| `switch_half_width` | `classe_bypass` | `pout` | slow_hot | -4.98 dBm | -3.33 dBm | 0.67 dB |
| `c0_missing` | `classe_base` | none | | PAE at least 22.58% at the corners (22.04% at slow_bcs) | 23.25% | |
| `c0_missing` | `classe_bypass` | none | | PAE at least 23.46% at the corners | 23.53% | |

In `classe_base` the half switch is caught at `slow_hot` by 0.18 points of PAE. In `classe_bypass` the fault halves the point's switch, and the block draws four fingers more, so the faulty switch is 187.5 um against 340 um. Its Pout of -3.93 dBm still meets the pout row by 0.07 dB, so that row cannot catch it. `c0_missing` is caught by no row in either design and stays a listed miss in `signoff/pending`. It costs `classe_base` at most 1.91 points of PAE at the LO's duty of 0.40 and 2.18 points at 0.38 (both `fast_cold`) and 0.15 dB of Pout, and raises its peak by at most 0.04 V. In `classe_bypass` it moves PAE by at most 0.29 points at the LO's duty of 0.40 (`fast_cold`) and 0.41 points at duty 0.38 there. In either design t90 moves by at most 2.57 ns, about one period, and the power-down current by at most 0.21 nA, both in `classe_base` at `fast_hot_wcs_high`.
