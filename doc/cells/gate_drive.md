# Gate drive of classe_base

The switch's gate is AC coupled from `rfin` through `classe_cc` and biased through `classe_rb` from the bias cell `classe_bias`, which `en` supplies. With `en` low, `classe_clamp` holds the gate at `vss` while the LO runs. The clamp is driven by a second control input, `pd`, from the transmitter's 1.2 V domain. The series switch in the LO path is gone, and the bias follows a replica of the switch's threshold and not a share of `vlo`.

```
rfin --||-- g ---- classe_rb ---- bias ---- classe_bias ---- en
     cc     |                                    |
            +-- classe_clamp (gate pd)           pd
            |
          switch gate
```

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `classe_bias` | feed of 4 `rppd` segments of 1 x 9.25 um (9.8 kOhm) from `en` to `bias`; replica `sg13_hv_nmos` of 4 fingers of 0.5 um, L = 0.45 um, diode connected on `bias`; keeper `sg13_lv_nmos` of 2 fingers of 1 um, L = 0.13 um, from `bias` to `vss`, gate `pd`; hold MIM of 25 x 25 um (0.94 pF) on `bias`. The two MOS devices are in a closed substrate ring | `en`, `pd`, `bias`, `vss` |
| `classe_rb` | bias resistor, 3 `rppd` segments of 1 x 18.33 um, 14.34 kOhm, with a substrate tie | `a` (gate), `b` (bias), `vss` |
| `classe_clamp` | `sg13_lv_nmos` of 12 fingers of 5 um (60 um), L = 0.13 um, drain on the gate, gate on `pd`, in a closed substrate ring | `g`, `pd`, `vss` |

The sizes are drawn for the present `classe_switch` (520 um) and `classe_cc` (4.38 pF). `classe_rb` takes the bias resistor of the sizing point, and the clamp's width scales with the coupling MIM at 13.7 um per pF (`welgen/blocks/gate_drive.py`), so the next sizing run can move both.

## Bias

The replica has the switch's length, and its current comes from `en` through the feed. Its gate-source voltage is the switch's threshold plus an overdrive that grows with `vlo`, because more current flows at a higher `vlo`. This is the form that the gate's low level asks for: the LO swings the gate by about 0.8 `vlo` through the coupling MIM (the gate's levels in run D1), and for a duty of 0.4 the low level sits 0.4 of that swing, about 0.32 `vlo`, under the mean. A bias of the threshold plus a share of `vlo` therefore keeps the low level a fixed step under the threshold at every corner.

The hold MIM keeps the bias node still against the LO current that the bias resistor carries (about 35 uA peak by hand, 0.5 V over 14.3 kOhm). Without it the replica rectifies that current, and in an exploratory run at `slow_hot` the settling check failed. At its operating point the bias cell draws 16 uA from `en` at `slow_hot` and 49 uA at `fast_cold`, which counts in Pdc. Its output resistance is 4.8 and 2.5 kOhm there (run D1).

The feed and replica were chosen among three pairs with nearly the same output (feeds of about 20, 10 and 5 kOhm with 2, 4 and 8 fingers). A lower feed lowers the bias cell's output resistance, which adds to the bias resistor in the gate's time constant (9.8 kOhm for the 20 kOhm feed at `slow_hot`, 4.8 kOhm for the 10 kOhm feed), but costs current. Against the 20 kOhm feed, the 10 kOhm feed took the fitted time constant at `slow_hot` from 154.5 to 119.3 ns, in an earlier version of the testbench with L0 alone on the drain, and cost 0.04 points of PAE at `slow_hot` and 0.27 points at `fast_cold` in the sizing bench. These were exploratory runs with the other pairs, not kept.

We also simulated a feed through a `sg13_lv_pmos` mirror (a reference of 2 um by 1 um through about 80 kOhm to `vss`, and four output units), as a subcircuit that an exploratory script wrote, in runs that were not kept. It tracks `vlo` less, so the gate's low level at `fast_hot_high` came 25 mV under the threshold, with 19.21% PAE at `slow_hot` and 43.57% at `fast_cold`. But its output resistance is higher, and the bias settled in 287.5 ns at `slow_hot` against 225 ns. We kept the resistor feed, which also keeps `CurrentMirror` free of a pmos layout for now.

## Clamp and its drive

With `en` low the coupling MIM passes the LO to the gate, so the clamp must be strong while `en` is low. Its gate needs the LO level then, and the block has no such level of its own. We chose a second control input, `pd`, which the transmitter's 1.2 V domain drives as the complement of `en`:

- With `en` low, `pd` is at `vlo`, the 60 um clamp holds the gate's peak at 0.18 to 0.30 V, and the keeper holds the bias node, so that the gate's rectified current returns to `vss` and not through `en`. Without the keeper an exploratory run at `slow_hot` with an ideal 40 kOhm feed drew 178 nA out of `en`.
- With `en` high, `pd` is low and the clamp is off. Its drain capacitance is the cost, 0.4 points of PAE at `slow_hot` in an exploratory run of the sizing bench with and without the clamp.

A `sg13_hv_nmos` clamp would have to be about 480 um wide to hold the power-down current, and it cost 2.3 points of PAE at `slow_hot` in an exploratory run, so the clamp is thin oxide. Its drain follows the gate to 1.53 V at most (`fast_hot_high` in run D1). The kit's model cards for `sg13_lv_nmos` (`sg13g2_moslv_parm.lib`) set the safe-operating limits VDS_MAX and VGD_MAX to 1.6 V, and those are the rating we hold it to, with 71 mV to spare. The process specification of the kit is a PDF that we could not read on this machine, so its own voltage table was not checked.

We did not try a rectifier on `rfin`. A single diode gives about `vlo` less a threshold, 0.4 to 0.7 V over the corners, under the 1.08 V that the clamp needed at `slow_hot`, and a doubler adds a second diode drop. A clamp whose gate follows the LO through a pmos was tried in the review of the plan and leaked 1.8 to 19 uA.

## Testbench

`make drive` runs `python -m welgen.classe.drive`, which simulates the whole `classe_base` schematic from the cells' own subcircuits (switch, network with `inductor2`, gate drive, 50 Ohm load) with the LO from its 50 Ohm source, at the three corners and five crossings. It writes `doc/cells/gate_drive_runs.md`. Each condition has four runs:

| Run | What | Figures |
|---|---|---|
| threshold | the switch alone with its drain at `vdd`, gate swept | constant-current threshold at 100 nA x W/L |
| enable | LO running, `en` rises and `pd` falls at 5 ns | gate bias, low and high levels over the last 10 periods, bias settling, time constant, enable edge |
| powerdown | `en` low, `pd` at `vlo`, LO running | power-down gate, pin currents |
| powerdown_low | the same with `rfin` held low | pin currents |

- The gate bias is the mean over the last 10 periods, and a window 10 periods long that ends one time constant earlier must agree within 1%. The time constant is fitted on the run's period means, or is the bias resistor times the gate's capacitance where that is longer. At `slow_hot` the fitted one (118.9 ns in run D1) is 1.24 times that estimate (95.6 ns), because the bias cell's output resistance adds to the bias resistor.
- Bias settling runs from `en` at half `vlo` to the first period from which every period's mean gate voltage stays within 10% of the settled value.
- The enable edge is the greatest drain voltage from `en` rising to the end of the run.
- Each pin current is read from a charge counter, a current-controlled source that fills a 1 pF capacitor, so ngspice integrates the charge by its own formula. The mean of the sampled current was wrong by up to 150 nA against mA edges in exploratory runs, so it is not used. The run uses `reltol=1e-5` for the same reason.
- The power-down current is the sum of the magnitudes of the mean currents of `vdd`, `rfin`, `en` and `pd`, the larger of the two power-down runs.

Two checks of the method are in `tests/test_gate_drive.py`. With `rfin` low the counted currents match an operating point of the same circuit within 2% or 0.2 nA at `fast_hot_high`. With the LO running, `rfin` has no DC path, so its counted current is the counters' own error, and it stays under 1 nA (0.39 nA at most over the eight conditions of run D1).

## Results

Run D1 is `make drive` on the schematic, with 6 workers, in 2 minutes 2 s (`doc/cells/gate_drive_runs.md`).

- The gate bias is 0.82 to 0.92 V. At `slow_hot` it is 0.901 V against 0.900 V at the bias cell's operating point, since the bias resistor carries no DC.
- The gate's low level is under the switch's threshold at seven of the eight conditions, by 22 to 183 mV. At `fast_hot_high` (ff, 85 C, 0.55 V, bcs) it is 15 mV over the 0.486 V threshold. This is listed as a miss.
- Bias settling takes 115 to 225 ns, the longest at `slow_hot`. The enable row allows 200 ns to 90% of the output, so the enable bench of the block must show whether the output waits for the gate.
- The enable edge is 1.316 V at `fast_cold`, the same as the steady peak of 1.312 V in the sizing bench with the drawn drive, so enabling adds no overshoot there.
- The power-down current is 10.9 to 46.8 nA, under the 100 nA of the specification at every condition. The largest parts are the current out of `en` (up to 31 nA) and the clamp's gate current from `pd` (22 nA at `fast_hot_high`).

### Cost against the ideal drive

`make drive` also runs the sizing bench (`welgen.classe.bench`, the stand-in point of the sizing search) three ways at `slow_hot` and `fast_cold`. The straight LO with the ideal bias of the sizing bench (0.838 `vlo` through an ideal 14.3 kOhm) is the second simulation.

| Corner | Series LO, ideal bias | Straight LO, ideal bias | Straight LO, drawn cells |
|---|---|---|---|
| `slow_hot` | 15.34% | 19.72% | 19.16% |
| `fast_cold` | 33.96% | 36.53% | 43.86% |

The drawn drive costs 0.56 points of PAE at `slow_hot`, under the 1 point that asks for a redesign. Most of it is the clamp's drain capacitance and the bias current from `en`. At `fast_cold` it gains 7.3 points, because the ideal bias of 0.838 `vlo` (1.106 V) leaves the gate's low level over the threshold, while the replica gives 0.89 V. `tests/test_gate_drive.py` holds the cost at `slow_hot` under 1 point.

## Extracted netlists

`make drive-extracted` runs the same testbench with `classe_bias`, `classe_rb`, `classe_clamp` and `classe_cc` as `signoff extract` writes them (wiring resistance and capacitance), and the switch, network and spirals from their schematics. It writes `doc/cells/gate_drive_extracted.md`. It runs no cost comparison.

Run D2 is `make drive-extracted` with 6 workers, in 4 minutes 52 s with the rebuild of the cells. Every figure is within a few mV or ns of run D1:

- gate bias 0.816 to 0.918 V, and the low level 17 mV over the threshold at `fast_hot_high` (15 mV in D1),
- bias settling 132.5 to 227.5 ns,
- power-down current 11.5 to 50.8 nA, the largest at `fast_hot_high`,
- the `rfin` floor 0.49 nA at most.

The extracted switch was not used, because its 52 finger instances slow each run about 15 times (CI budget note).
