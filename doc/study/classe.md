# Class-E design study

The study gives the theory that the sizing of both amplifiers rests on. It is the package `welgen.study`, with its tests, and this note reports what it found. D is the switch's on-fraction throughout, and the switch runs at 400 MHz from 0.5 V with D = 0.4.

Each figure below names the run that made it. The runs are listed at the end.

## Network

In `classe_base` L0 feeds the drain from `vdd`, C0 shunts it, C1 runs from the drain to the tap and C2 from the tap to ground, and L1 with C3 matches the tap to the 50 ohm load ("Efficiency Analysis of Low Power Class-E Power Amplifier", section 2).

The tapped capacitor folds into the drain node. With the output current alpha Ia cos(w0 t + phi) assumed sinusoidal, equations 6 and 7 give

- at the drain, a shunt capacitance Ceq = C0 + C1 C2 / (C1 + C2) and a sinusoidal current alpha Ia leaving it,
- at the tap, a source alpha V1 behind 1 / (j w0 (C1 + C2)).

The drain therefore sees the ideal class-E with a finite DC-feed inductance and a high-Q output, the model of "Simple Expression for Estimating the Switch Peak Voltage on the Class-E Amplifier With Finite DC-Feed Inductance" (section Class-E model) with C = Ceq and I = alpha Ia. For a given q = 1 / (w0 sqrt(L0 Ceq)) and D, the two class-E conditions of equation 1 fix the normalised drain load R + jX, the power P R / Vdd^2, w0 Ceq R and w0 L0 / R.

`welgen.study.equations.design(q, alpha, beta, pout)` sizes the network from that solution:

| Step | Result |
|---|---|
| drain load | R = (P R / Vdd^2) Vdd^2 / Pout, and X from X / R |
| equations 4 and 5 | Ceq = (w0 C R) / (w0 R), L0 = (w0 L / R) R / w0 |
| equations 2 to 4 | C0 = beta Ceq, C1 = (1 - beta) Ceq / (1 - alpha), C2 = (1 - beta) Ceq / alpha |
| equations 21 and 22 | the output network must show alpha^2 (R + jX) - 1 / (j w0 (C1 + C2)) at the tap, so the L match gives C3 and L1, and alpha^2 R must stay under 50 ohm |

The free choices are q, alpha, beta and Pout. The sizing search picks them. The switch's own drain capacitance is part of C0.

### Readings of the printed equations

Our copy of the paper is a text conversion. These readings were taken, and each is stated in the code.

- Equation 13 prints a sine and a trailing "+ V_DD". The derivative of equation 11 gives a cosine and no constant, and the code uses that.
- Equation 18 prints the on-state ramp as V_DD t / L0 + i(t1), which jumps by V_DD t1 / L0 at t1. The ramp needs t - t1, and the code uses that.
- Equations 25 and 27 print I_L0 and r_L0 where r_L0 and r_L1 are meant.
- Equation 23 names a variable h that the appendix never defines. Pdc is taken as VDD times the mean L0 current, as the text says.
- The closed forms 15 to 17 and 20 are not used. In their place `off_state(q, D)` solves V1(0) = 0, V1(t1) = 0, dV1(t1)/dt = 0 and a periodic L0 current as one 4 x 4 linear system in A1, A2, kappa cos(phi) and kappa sin(phi). It agrees with the solver to 2e-5 in the peak and 3e-5 in kappa (run S1, section Equation 11 against the solver).

We also coded the printed closed forms as they stand, with every plausible reading of the garbled terms, and compared them with `off_state` at ten points, q from 0.8 to 1.65 and D = 0.4 and 0.5 (run S3).

| Equation | Best reading | Worst error | Verdict |
|---|---|---|---|
| 16 (A2) | a5 = 2 pi (1 - D) + phi for the second printed a1 | 4.6e-15 | reproduces as printed |
| 15, 17 (A1, kappa), at our phi | a2 with -phi in place of +phi | 2.4e-13 | reproduces only with the sign changed. As printed, off by up to 52 relative |
| 20 (phi) | n = n2 in g1, D the on-fraction | 0.245 rad | fails at D = 0.4. It is exact at D = 0.5 only because sin(n1) = 0 there |
| 26 (rms of iL0), Appendix B | D the off-fraction, plain products in E4 to E6 | 2.41 relative | fails. The printed squares are off by up to 30.5 |
| 70 (E8) | D the off-fraction | 0.964 relative | fails. It prints sin(phi) where the integral of the on interval needs sin(2 phi), and lacks the factor kappa^2 w0^2 V_DD^2 of the drain current |
| 33 (rms of iC1) | E8 as derived, the radical over the whole sum | 0.533 relative at beta = 0.5 | holds only at beta = 0. It reuses the L0 current's E1 to E6, which are the C1 current only when C0 is absent |
| 36 (rms of iC2) | as printed | 0.928 relative | fails. It leaves out the -(1 - alpha) Ia cos(w0 t + phi) term of the C2 current |

Appendix A treats D as the on-fraction and Appendix B as the off-fraction (E1, E2 and E7 match their integrals only that way). Equations 33 and 36 were also held against the solver at q = 1.3, alpha = 0.2 and small losses. At beta = 0.5 equation 33 gives 53% more C1 current than the solver and equation 36 gives a quarter of its C2 current, while the currents with every term agree with the solver within 2.4% (tests of `tests/test_study_printed.py`).

A form that is wrong under every plausible reading of the text conversion is a finding about the paper, not about our copy, and the code says the same. The design uses none of the failing forms. `welgen.study.losses` integrates the element currents and does not use equations 33, 36 or 70. The failing comparisons stay in `tests/test_study_printed.py` as strict expected failures.

## Solver

`welgen.study.waveform.steady_state(network, frequency, duty)` finds the periodic steady state of a network of resistors, capacitors, inductors, DC sources, sinusoidal current sources and one switch. It builds the modified nodal equations, reduces them to a state equation, and integrates each phase of the switch exactly with a matrix exponential. The periodic state follows from one linear solve over the period, so nothing is iterated and no closed form is used. The switch conducts for 0 <= t < D T. Element losses are integrated exactly on each phase (Van Loan's block exponential over a short step, then doubled), because a switch that closes on a charged capacitor through a small on-resistance dumps that charge far inside one sample.

`nominal(q, D)` solves the ideal class-E for zero voltage and zero slope at turn-on. Both conditions are linear in I sin(phi) and I cos(phi), so they are one 2 x 2 system built from three periodic solutions. The output current leaving the drain is I sin(w0 t + phi).

The solver was checked against hand and reference figures (tests of `tests/test_study_waveform.py` and run S1).

| Check | Result |
|---|---|
| switched RC against its closed-form periodic state | within 1e-9 |
| infinite-feed limit, q = 0.02, D = 0.5, against the classical 0.1836, 0.5768, 1.1525 and 3.562 | within 0.2% |
| Pout at q = 0.8, 1.412 and 1.65, D = 0.5, against the theoretical column of the peak-voltage document (136.8, 247.9 and 140.4 mW at 2 V into 22 ohm) | 136.76, 247.86 and 140.35 mW |
| R_DC at the same points (29.2, 16.1 and 28.5 ohm) | 29.25, 16.14 and 28.50 ohm |
| energy balance of the lossy classe_base network | Pdc equals the sum of every loss and the load power within 1e-6 |

### Against ngspice

The same networks were written as ngspice decks (`welgen.study.spice`), with the switch as a voltage-controlled switch whose drive crosses its threshold at t = 0 and t = D T, and run with the trapezoidal method, reltol = 1e-6 and a fixed maximum step. A run counts only when every figure of its last period agrees within 1e-4 with the same period one settling gap earlier (run S4).

At one point of `classe_base` (design(1.3, 0.5, 0.5, 2 mW), spiral Q = 6, MIM Q = 50, Ron = 2 ohm, 400 MHz, D = 0.4) every figure agreed within 2e-4 (run S4).

| Figure | Solver | ngspice |
|---|---|---|
| drain peak | 1.38272 V | 1.38272 V |
| time of the peak | 0.608966 T | 0.608969 T |
| Pout at 400 MHz | 0.816127 mW | 0.816138 mW |
| Pdc | 2.12864 mW | 2.12861 mW |
| loss in L0 | 779.99 uW | 779.98 uW |
| loss in L1 | 276.58 uW | 276.58 uW |
| loss in the switch | 104.85 uW | 104.86 uW |
| loss in C0, C1, C2, C3 | 47.02, 36.59, 35.99, 12.25 uW | 47.03, 36.59, 35.99, 12.25 uW |

The tolerance is 0.5% on each figure and 0.002 T on the time of the peak. The tests show that the comparison fails when the solver runs at D = 0.6 against ngspice at 0.4, when ngspice is read half a period late, and when a figure is doubled.

The first version of the solver took losses from the sampled waveform. At the reference points, where the 1 mOhm switch closes on a few millivolts, its switch loss was 19% to 76% above ngspice. The exact phase integrals above replaced it, and the same cases now agree within 0.13%.

## Loss budget

`welgen.study.losses.budget(design, losses)` is section 3 of the paper. It takes each element's current from the lossless waveforms of section 2 and charges it to the element's series resistance. The rms values are the integrals of equation 24 and its kin, taken by quadrature, because the closed forms of Appendix B fail (see above). At small losses it agrees with the solver within 10% for every element (spiral Q = 1000, MIM Q = 10000, Ron = 0.02 ohm), and its L1 loss equals the closed form 0.5 Ia^2 r_L1 (tests of `tests/test_study_equations.py`).

The budget holds to first order only, and it fails at our losses. At design(1.3, 0.5, 0.5, 2 mW) with spiral Q = 6, MIM Q = 50 and Ron = 2 ohm (run S1):

| Figure | Budget | Solver |
|---|---|---|
| loss in L0 | 1003 uW | 780 uW |
| loss in L1 | 635 uW | 277 uW |
| Pdc | 2000 uW | 2129 uW |
| Pout | 76 uW | 816 uW |
| drain efficiency | 3.8% | 38.3% |

With alpha = 0.2 the budget even gives a negative Pout. The currents fall well below their lossless values once Q is 6, so the budget can rank losses but cannot size the amplifier. The sizing uses the solver.

## Peak-voltage fit

The fit G_V = 1.8208 / (1 - D) was compared with the solver's peak over q from 0.10 to 1.65 and D from 0.10 to 0.90 in steps of 0.05, 544 points (run S2, `doc/study/peak_fit.md` and `peak_fit.svg`).

| Figure | All points | D = 0.4 |
|---|---|---|
| mean absolute error | 2.15% | 1.42% |
| largest absolute error | 7.74% at q = 1.65, D = 0.20 | 3.54% at q = 1.65 |

No point is worse than 10%, and every point has a valid nominal solution. The fit reads low at small D and high q, and 4.2% high along D = 0.9. At our duty cycle it gives 3.035 Vdd, and the solver 2.977 to 3.146 Vdd. A least-squares a over our grid is 1.8085.

ngspice agreed with the solver at the three points of the document's table, with a loaded Q of 100 in a series output as there (run S4).

| q | D | ngspice | solver, same network | nominal | document, Sim. (QL = 100) | fit |
|---|---|---|---|---|---|---|
| 0.8 | 0.5 | 3.5993 | 3.5993 | 3.5864 | 3.60 | 3.6416 |
| 1.412 | 0.5 | 3.6542 | 3.6538 | 3.6467 | 3.66 | 3.6416 |
| 1.65 | 0.5 | 3.6990 | 3.6989 | 3.6859 | 3.70 | 3.6416 |
| 1.3 | 0.4 | 3.0714 | 3.0711 | 3.0685 | | 3.0347 |

## Notes for the sizing

- At D = 0.4 the power P R / Vdd^2 peaks near q = 1.2 to 1.3 at about 1.1 (run S1, section Nominal class-E at D = 0.4). L0 = (w0 L / R)(P R / Vdd^2) Vdd^2 / (w0 Pout), which from that table is 47 nH at q = 1.3 and 1 mW, 29 nH at q = 1.5 and 19 nH at q = 1.65. A small L0 at -2 to 0 dBm therefore needs q above 1.5, where X / R is strongly negative.
- The nominal peak at D = 0.4 is 2.99 to 3.29 Vdd for q from 0.6 to 2.0, that is 1.50 to 1.64 V at 0.5 V and 1.65 to 1.81 V at 0.55 V, before any detuning.
- The L1 and C3 match has a low Q when alpha^2 R is close to 50 ohm, and then passes harmonics that detune the drain. At q = 1.3 and 2 mW, alpha = 0.5 (match Q 0.68) closes the switch at 6.6% of Vdd and gives 5% more Pout than designed, while alpha = 0.2 closes it at 0.12% of Vdd (run S1). A small alpha raises Ia and the L1 loss with it.
- At spiral Q = 6 and Ron = 2 ohm, L0 took 37% of Pdc at alpha = 0.5 and 48% at alpha = 0.2 (run S1), as finding O1 of the design review predicted.

## Sizing at the slow corner

The sizing search (`welgen.sizing.search`, runs S5 to S8) sizes both amplifiers with the kit's `sg13_hv_nmos` switch in ngspice. Its full report is `doc/study/sizing.md`, generated by run S7, and the points it chose are the generated module `welgen/blocks/sizing.py`, which the block generators read. The figures in this section are from that report.

### Bench

Each run is one transient of the amplifier at one corner (`welgen.sizing.bench`). The kit's models are loaded with the corner's MOS and MIM sections, and every MIM is one or more `cap_cmim` of at most 8 pF. The spirals are the model of the plan, an inductance from the modified Wheeler expression with the larger of 2 pi f0 L / Q and the drawn DC resistance in series (`welgen.study.spiral`), and their area is that of the kit's `inductor2` PCell as drawn. Since these runs, a single turn takes the expression of a circular ring in place of Wheeler's (`doc/cells/spirals.md`), so the single turn of the base point's L1 is now drawn larger for the same inductance, and the report's figures for that point are those of the smaller turn.

| Part | In the bench |
|---|---|
| LO | 0 to `vlo`, duty 0.4, 50 ps edges, behind 50 ohm |
| LO series switch | `sg13_lv_nmos` and `sg13_lv_pmos` (twice as wide), L = 0.13 um, gates at `en` and `vss` |
| AC drive | coupling MIM to the gate, gate biased through an ideal resistor from an ideal source at a fixed share of `vlo` |
| DC drive | the series switch drives the gate directly |
| switch | one instance, 10 um fingers, L = 0.45 um |

The bench runs 30 periods, then two windows of 10 periods that are at least one bias time constant apart. The bias time constant is the bias resistor times the coupling MIM at its largest corner (the kit's `cap_wcs`, 1.1 times typical) and the switch's gate, which we take as 2.38 fF per um of switch (an ngspice AC run of `sg13_hv_nmos` on at the fast corner, the most that the gate presents at any corner). Tests repeat both. It is an estimate meant never to be short of the true time constant, and an enable run of each chosen point holds it to that (run S8). Pout is the 400 MHz component of v(rfout) over the late window. Pdc counts `vdd`, `en` and the bias source, and Pin is the mean power of the LO generator. A run whose Pout or mean gate voltage moves by more than 1% between the windows is void. The drain voltage at turn-on is read where the gate rises through the middle of its swing.

Note that the bias source, the bias resistor and the pull-down of the gate are ideal or left out. The bias cell is not designed yet, so its own current is not in Pdc, and the bias is assumed to follow `vlo` at every corner. Its upper bound, 0.85 `vlo` (0.92 V at the slow corner), is our estimate of what a mirror fed from `en` leaves after its pmos.

### Search

The search maximises PAE at `slow_hot` and charges 10 points for each dB of Pout under the row, 100 points for each 100% of area over it and 50 points for each volt of peak over it. Undrawable, failed and void runs score under every measured run. It is the CMA evolution strategy ("The CMA Evolution Strategy: A Tutorial") from the best of 8 populations of uniform draws, with a fixed seed and a fixed number of runs.

- In `classe_base` the search varies q, the designed Pout, alpha and beta of the design equations, trims of L1 and C3, the switch and series-switch widths, the spiral widths and, with AC drive, the bias, the coupling MIM and the bias resistor. The switch's own drain capacitance (0.43 fF/um, an ngspice AC run that a test repeats) is taken off C0.
- In `classe_bypass` it varies C0 to C3, L0, L1 and the trap resonance directly, because the design equations do not hold for that network.
- Each spiral is drawn with the turn count that gives the smallest outer size for its inductance and width. The space is 2.1 um, or 5 um above 5 um of width.
- The bias time constant, with the switch's gate and the MIM's largest corner, is held under 200 ns / ln 10 = 87 ns, so that the gate's mean is expected to settle to 90% within the `enable_time` row. That row itself is judged by the enable bench of the block, not by this estimate.
- The block area is the rectangle of the two spirals side by side with 40 um between them, over a strip that holds the MIMs (1.5 fF/um2 with 50% overhead), the switch (2 um2 per um) and 20,000 um2 for the bias cell and routing.

After 2000 runs each, the best points of the three seeds agree within 0.9 points of PAE in the bypass network and within 1.1 points in the base network (run S5), so a fourth seed could still gain about a point in the base network.

| Network | Drive | Seeds | Runs each | Best PAE at `slow_hot` by seed |
|---|---|---|---|---|
| `classe_base` | AC | 1, 2, 3 | 2000 | 14.26%, 15.34%, 15.16% |
| `classe_bypass` | AC | 1, 2, 3 | 2000 | 19.97%, 20.62%, 20.85% |
| `classe_base` | DC | 1 | 1500 | -10.29% |
| `classe_bypass` | DC | 1 | 1500 | -4.00% |

DC drive loses on Pin. It needs a switch about 2.5 times as wide for the same on-resistance, because the gate only reaches `vlo`, and its drive power rises with the width. We therefore ran it with one seed only, as a comparison.

### Answer

The bypass network has a point that meets every binding row that the sizing can judge, at every check, within 600,000 um2. The base network has none (run S6).

| Network | PAE at `slow_hot` | Least PAE over the checks | Pout at `slow_hot` | Largest peak | Block area |
|---|---|---|---|---|---|
| `classe_base` | 15.34% | 14.16% (`slow_hot` with bcs MIMs) | -1.14 dBm | 1.29 V | 488,212 um2 |
| `classe_bypass` | 20.85% | 20.01% (`slow_hot` with bcs MIMs) | -2.80 dBm | 0.96 V | 599,490 um2 |

- `classe_base` misses the `pae` row at `slow_hot` by 4.7 points (5.8 with bcs MIMs). It meets Pout, the peak and the area there, and it meets every row at `typical` and `fast_cold` (28.5% and 34.0%).
- `classe_bypass` holds every check, but only just. Its least PAE, 20.01% at the crossing of slow MOS with bcs MIMs, is 0.01 points over the row, its area is 510 um2 under the row, and a near copy of it (candidate 3 of the report) misses one check. Mismatch, the bias cell's own current and extraction are not in these figures and will lower them, so this point is not yet a design that meets the `pae` row. Neither network meets the plan's 22% target at the slow corner.
- More area does not help. In the area table of the report, the best PAE between 600,000 and 700,000 um2 is 20.91% for the bypass network and 15.02% for the base network. Note that the search charges area over the row, so it explored that range less than the range below it.
- The rows of the enable and power-down benches (`vswitch_peak_transient`, `enable_time`, `powerdown_current`) need the block's own benches and are not judged here.

The bypass point is the report's chosen point, and `welgen/blocks/sizing.py` marks it as holding every check. The base network's point that misses the fewest checks, with the largest least PAE, stands in as its chosen point and is marked as not holding every check. The cells of `classe_base` are drawn from it.

Both points sit on the search's cap of the bias time constant, 86.9 ns. Enable runs of the two points (run S8, `doc/study/enable.md`) fitted 74.9, 80.7 and 70.2 ns (base) and 72.6, 76.7 and 69.9 ns (bypass) at `typical`, `slow_hot` and `fast_cold`, so the estimate is 8% and 13% above the slowest run. At `slow_hot` the gate's mean would reach 90% of its bias after about ln 10 x 80.7 ns = 186 ns (base) and 177 ns (bypass), within the 200 ns of the `enable_time` row. The row is still open: it needs the block's enable bench, with the bias cell that is not designed yet.

### The points

Both points switch hard. The drain is at 0.82 `vdd` (base) and 0.97 `vdd` (bypass) when the gate turns on at `slow_hot`, and the peak is only 1.7 and 1.4 times `vdd`. The searches with the turn-on voltage held under 0.1 `vdd` (one seed each) reached only -9.5% and -6.9% PAE at `slow_hot`, so we took the hard-switching points. The reason is the small drain capacitance at this power. The 330 um switch of the bypass point has about 0.14 pF, so switching it on at 0.45 V costs C V^2 f / 2 = 6 uW, against 1.46 mW of Pdc. A zero-voltage waveform needs a drain swing of about three times `vdd`, and the ripple loss of L0 grows with that swing.

The losses at `slow_hot` are led by the switch and L0 in both networks.

| Loss at `slow_hot` | `classe_base` | `classe_bypass` |
|---|---|---|
| switch | 40% of Pdc | 36% |
| L0 | 28% | 23% |
| LO path (Pin) | 16% | 18% |
| L1 | 0.4% | 1.6% |

In the bypass point the gate bias sits on its upper bound of 0.85 `vlo` and L1 on the upper bound of its range (25 nH). The base point's bias is 0.838 `vlo`, just under the bound. A bias cell that reaches higher might gain PAE. The ranges are our own, and wider ones were not tried.

In the base point, L1 has fallen to 0.13 nH with a single turn, so the search has all but removed the L1 and C3 match and feeds the load from the tapped capacitor.

### Bypass network

We read the bypass network of section 4 of "Efficiency Analysis of Low Power Class-E Power Amplifier" as follows, and this is the network that was searched. C0 shunts the drain, C1 runs from the drain to the tap, C2 from the tap to ground, and C3 from the tap to `rfout`. L1 in series with C4 shunts `rfout` to ground, resonant near the second harmonic. The fundamental reaches the load through capacitors only, and at 400 MHz the trap is a capacitive branch of high impedance.

In the chosen point, L1 = 25.0 nH with C4 = 1.34 pF resonates at 870 MHz, 2.17 times 400 MHz. At 400 MHz the trap shows about -234 ohm against the 50 ohm load, so L1 carries about a fifth of the load's fundamental current, and its loss is 1.6% of Pdc against 23% for L0. The same reading gave 20.9% PAE against 15.3% for the base network at `slow_hot`.

### Planted circuit faults

The faults of the plan were run on each chosen point at the three corners (run S6). A fault counts as caught only by a row that the clean design passes and the faulty one fails.

| Network | Fault | Caught by | Corner | Faulty margin | Clean margin |
|---|---|---|---|---|---|
| `classe_base` | switch at half width | none | `slow_hot` | pout +0.38 dB, pae -7.98 points | pout +2.86 dB, pae -4.66 points |
| `classe_base` | C0 missing | none | `slow_hot` | pout +2.71 dB, pae -6.16 points | pout +2.86 dB, pae -4.66 points |
| `classe_bypass` | switch at half width | `pout`, `pae` | `slow_hot` | pout -1.13 dB, pae -2.96 points | pout +1.20 dB, pae +0.85 points |
| `classe_bypass` | C0 missing | none | `slow_hot` | pae +0.85 points | pae +0.85 points |

- The half-width switch is caught in the bypass network by `pout` and `pae` at `slow_hot`. In the base network no row catches it: Pout falls by 2.5 dB at `slow_hot` but stays 0.38 dB over its row, and `pae`, which it lowers by 3.3 points, fails clean already. It is a miss there.
- The missing C0 is a miss in both networks. In `classe_base` it lowers PAE by 1.5 points at `slow_hot`, in a row that fails clean. In `classe_bypass` C0 is 0.10 pF beside about 0.14 pF of switch capacitance, and leaving it out moves no figure by more than 0.01.
- The earlier points of issue 4 were caught more often (the half-width switch by `pout` in both networks), because the base point then had 1.08 dB of Pout margin at `slow_hot` against 2.86 dB now.

### Search with the drawn gate drive

The next full run of the search uses a new bench and new variables. Its figures are not in this note yet, only those of a short pilot.

- Each run simulates the drawn gate drive of its own point in place of the ideal bias. The bias resistor `classe_rb` is drawn for the point's value, the clamp scales with the coupling MIM, the enable inverter is `classe_inv` as drawn, and the bias cell's feed (segment length and count) and replica (finger count) are search variables. The LO drives the coupling MIM straight, so the series switch and its width are gone.
- The gate's preset is the bias cell's output from an operating point at the corner. Pdc is the mean over the late window of `vdd` times its current, `vlo` times the current of `en` (which feeds the bias cell) and `vlo` times the current of `vlo` (which feeds the inverter).
- The bias time constant counts the bias cell's output resistance. It is (the bias resistor at its corner's rppd plus the cell's output resistance) times the gate's load, the largest over `typical`, `slow_hot` and `fast_cold`, and the bias resistor is lowered until it is under 200 ns / ln 10.
- Every run records the gate's low level over the late window and the switch's constant-current threshold at the corner. The search charges 100 points per volt of low level over the threshold less 22 mV (the replica's mismatch at 3 sigma), and the corner checks count a point over that level as a miss.
- The element values of both networks are searched directly on a log scale. The design equations give four starts (the first at q = 1.4, 3 dBm, alpha 0.5 and beta 0.475), which cma takes as its first candidates and our own strategy as its first draws.
- The strategy is `cma` 4.6.0 (`--strategy cma`) with IPOP restarts, each of which doubles the population. Our own strategy stays selectable (`--strategy own`). With `--workers` a population is simulated in that many processes.

The bounds come from the circuit where an element is part of the network:

| Variable | Least | Greatest | Reason |
|---|---|---|---|
| C0 (with the switch's drain capacitance), C1, C2, C3 | 80 fF | 728 pF | our least MIM; the greatest MIM whose drawn array alone fits the 600,000 um2 area row |
| L0, L1 | 0.022 nH | 216 nH | one turn of 2 um at the kit's least diameter; the greatest inductance of 2 um spirals of 1 to 12 turns whose drawn box alone fits the area row |
| spiral widths | 2 um | 30 um | TM2.a; our range |
| switch width | 100 um | 4000 um | our range |
| coupling MIM | 1 pF | 30 pF | our range |
| bias resistor | 596 ohm | 100 kOhm | `classe_rb` at the kit's least rppd length; our range, capped by the bias time |
| feed segment length, segments | 2 um, 2 | 20 um, 8 | our range around the three feeds tried for the bias cell |
| replica fingers | 2 | 16 | our range, even |
| trap resonance (bypass) | 1.6 | 2.6 times 400 MHz | our range |

The report names every variable of a candidate within 2% of its range from an end, and a bias resistor within 2% of its time cap, so that the next run can widen a range of our own.

The area is the bounding rectangle of the two spirals side by side, 40 um apart, over a strip 40 um below them that holds the switch, the MIM arrays and the gate drive cells packed edge to edge. The wiring between those cells is not counted. The spirals' boxes come from their outer diameter and the MIMs' from the array arithmetic of `mim_array`, and tests hold both to a draw within 0.01 um. The switch and the gate drive cells are drawn once per size, in under 0.2 s each.

Runs P1 and P2 are the pilot, 100 runs each of the base network from seed 1 at `slow_hot`, P1 with cma and P2 with our own strategy.

| Run | Strategy | Wall time | Core time per run | Simulated | Settled | Best score |
|---|---|---|---|---|---|---|
| P1 | cma | 4 min 2 s | 4.4 s | 98 | 97 | -4.78 (run 1) |
| P2 | own | 2 min 46 s | 3.1 s | 60 | 46 | -4.78 (run 1) |

- Neither pilot found a point within Pout, the peak and the area at once. In both the best score is the first design start, with -1.38% PAE and -4.34 dBm, 0.34 dB under the Pout row. The best settled PAE was 4.69% at -4.62 dBm in P1 and 13.32% at 1.66 mm2 in P2.
- The other runs of P2 were undrawable, mostly because the bias cell's output resistance alone took the bias time over its limit (17 runs) or because no spiral of that width reached so small an inductance. P1 had two undrawable runs.
- Each simulated run took 3.8 s of ngspice in P1 on average, about 5 s at most, against 1.1 s with the ideal bias.

Run P3 is the seven searches that the Makefile names, 1000 runs each with the drawn gate drive, started together with `make -j7` on 7 cores at commit b208a21 on 2026-12-25 at 03:00 UTC. The last ended after 72 minutes. The best of each search, at `slow_hot`:

| Search | Best run | PAE | Pout | Peak | Turn-on (vdd) | Area (um2) | Switch | Simulated, settled |
|---|---|---|---|---|---|---|---|---|
| base, cma, seed 1 | 997 | 23.89% | -1.98 dBm | 0.672 V | 1.05 | 473,629 | 420 um | 890, 889 |
| base, cma, seed 2 | 985 | 23.72% | -3.52 dBm | 0.613 V | 1.18 | 475,124 | 300 um | 906, 904 |
| base, cma, seed 3 | 998 | 24.45% | -3.36 dBm | 0.645 V | 1.10 | 585,062 | 280 um | 929, 923 |
| base, own, seed 1 | 991 | 24.12% | -1.45 dBm | 0.667 V | 1.01 | 496,614 | 450 um | 858, 833 |
| bypass, cma, seed 1 | 944 | 24.49% | | | | | | |
| bypass, cma, seed 2 | 969 | 24.60% | -3.93 dBm | 0.612 V | 1.18 | 596,841 | 290 um | 989, 966 |
| bypass, cma, seed 3 | 992 | 25.78% | -3.81 dBm | 0.643 V | 1.15 | 596,135 | 250 um | 988, 988 |

- In every search the best point meets Pout, the peak, the area and the gate's low level at `slow_hot` with no penalty, so its score is its PAE. The figure to beat for `classe_base` was 24.2% with the drawn drive at one point of our own bench, and seed 3 reaches 24.45%.
- The three seeds of the base network lie within 0.73 points of PAE. Those of the bypass network lie 1.29 points apart, so 1000 runs are too short for it.
- At seed 1 and 1000 runs our own strategy reached 24.12% against cma's 23.89%, 0.23 points better, inside the spread of cma's three seeds. One seed does not decide between them.
- Several best points sit on the area row (585,000 and 596,000 um2 against 600,000 um2) and two within 0.1 dB of the Pout row (-4.0 dBm), so the area bound binds.
- Bypass seed 1 gives only its PAE. Its archive and log were overwritten when `make sizing` started while that search was writing its last runs, so `make sizing` ran it again, and that second start was stopped after 222 runs. Its best was read from the first run's last log line.
- No corner check, fault run or report was made of P3 (see below for why).

### The gate's low level at every corner

Before the corner checks of P3 the bypass searches were resumed toward 2000 runs (run P3x) for a budget long enough. They were stopped at 765, 1386 and 1400 runs, at 24.11%, 25.12% and 25.84% PAE, when one check showed that the search held the gate's low level at the wrong place. Base seed 3's best point (run 998) puts the gate's low level 122 mV over the switch's threshold at `fast_hot_high` (0.608 V against 0.486 V, with 31.9% PAE there; run P4-pilot). The search had held the level at `slow_hot` alone, and the bias cell's output sits further over the threshold at the hot fast crossings: 0.934 V against 0.630 V at `slow_hot`, 0.980 V against 0.486 V at `fast_hot_high`.

The search now holds the level at the three corners and the five crossings of the plan (run P4):

- An operating point finds the bias cell's output at each of the eight.
- At the search corner the level is the bench's. Elsewhere it is first estimated as the bias cell's output there less the bench's swing under the bias, scaled with `vlo`. For run 998 that estimate came 37 mV under a full bench at `fast_hot_high` (0.571 V against 0.608 V), because the coupling MIM's share of the swing falls there. So at the two corners where the estimate is worst the level is simulated, in a short run of 20 periods from the preset, moved by what the gate's mean still lacks of the bias cell's output. On three points of P3 at `slow_hot` that short run came within 2.3 mV of the full bench (0.5985 against 0.5995 V, 0.5561 against 0.5566 V, 0.6043 against 0.6066 V; run P4-pilot).
- The score charges 100 points for each volt by which each corner's level is over its threshold less 22 mV, summed over the corners.
- The spirals' resistance is now computed at the crossings as well, from each crossing's temperature and the Q of the corner whose supply it shares.

Run P4 is the six searches that the Makefile names (three seeds of each network with cma, 1000 runs each, two processes each), with `make -j6` on 8 cores from 05:05 to 06:34 UTC. Our own strategy was not run again. The bench of a run took 5.1 to 5.6 s on average by search, and a whole run about 7 s of one core (6000 runs in 89 minutes on 8 cores). The best of each search, at `slow_hot`:

| Search | Best run | PAE | Pout | Peak | Turn-on (vdd) | Area (um2) | Switch | Simulated, settled | Gate's level under its threshold less 22 mV at `fast_hot_high` (search) |
|---|---|---|---|---|---|---|---|---|---|
| base, seed 1 | 980 | 23.09% | -1.85 dBm | 0.649 V | 1.02 | 514,507 | 440 um | 933, 925 | 0.0 mV |
| base, seed 2 | 986 | 24.02% | -3.90 dBm | 0.646 V | 1.12 | 447,066 | 270 um | 919, 912 | 2.8 mV |
| base, seed 3 | 909 | 23.99% | -3.79 dBm | 0.657 V | 1.11 | 466,123 | 300 um | 931, 892 | 1.4 mV |
| bypass, seed 1 | 943 | 23.85% | -3.91 dBm | 0.616 V | 1.13 | 586,766 | 260 um | 998, 990 | 9.1 mV |
| bypass, seed 2 | 990 | 24.48% | -3.51 dBm | 0.654 V | 1.11 | 596,094 | 280 um | 981, 967 | 13.1 mV |
| bypass, seed 3 | 1000 | 24.14% | -3.98 dBm | 0.641 V | 1.17 | 593,431 | 290 um | 996, 994 | 5.2 mV |

- The three seeds lie within 0.93 points of PAE in the base network and 0.63 points in the bypass network, inside the 1 point that shows a budget long enough.
- Holding the level at every corner costs about half a point against P3 (24.45% for base seed 3 there). In every best point the binding corner is `fast_hot_high`, and several sit on their margin there.
- Run P8 compared our own strategy with the score of P4 at the same count: two seeds of the base network, 1000 runs each (`make compare`), reached 21.61% (seed 1) and 22.56% (seed 2) against cma's 23.09%, 24.02% and 23.99%. At P3's score our own strategy's one seed had reached 24.12% against cma's 23.72 to 24.45%. Ours is not better at either score, so the Makefile keeps cma, and the report takes no point of P8.

### Corner checks and the chosen points

The corner checks (`python -m welgen.sizing.report check`) take the best distinct points of each search to the three corners and the five crossings. At each, the sizing bench gives the figures, the harmonics and the gate's low level against the switch's threshold, and an enable run gives t90 from `en` at half `vlo` to the first reach of 90% of the settled output peak, the greatest drain voltage and the gate's time constant. The enable run starts with the coupling MIM uncharged, the LO running from t = 0 and `en` rising after 10 ns, and it runs 800 ns.

Run P5 checked the best four points of each search of P4 (8 workers, 13 minutes). None held at every check. The misses were the gate's low level at `fast_hot_high` (the full bench read 1 to 4.9 mV over the search's short run, and the points sat on their margin), Pout at the crossing `slow_bcs` (0.17 to 0.33 dB under `slow_hot`, which the search does not run) and t90 at `slow_hot` (203.6 to 206.2 ns in bypass seed 2).

Run P6 checked the best six points of each search among those with 0.35 dB of Pout over the row at `slow_hot` and 6 mV more than the search's margin on the gate's level at every corner (17 minutes). Those margins come from the misses of P5, and the checks judge every row at its own limit.

| Network | Candidates that hold every check | Best that holds | Chosen | Least PAE | Least Pout | Largest peak | Largest t90 | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| `classe_base` | 14 of 18 | 23.84% (seed 3, run 853) | 23.04% (seed 1, run 904) | 22.89% (`slow_bcs`) | -1.78 dBm | 1.038 V | 169.0 ns | 505,674 |
| `classe_bypass` | 12 of 18 | 23.88% (seed 3, run 861) | 23.71% (seed 1, run 966) | 23.46% (`slow_bcs`) | -3.85 dBm | 1.018 V | 161.2 ns | 593,056 |

- The points that miss are all of seed 2, whose bias cells have a replica of 2 fingers and the longest feeds (20 um segments in the base network, 7 segments of 16.3 um in the bypass network), so the largest output resistance. Their t90 at `slow_hot` is 201.3 to 216.2 ns, and their fitted time constants (92 to 97 ns) pass the search's estimate of 86.8 ns. The estimate counts the cell's output resistance from an operating point, and it is short for those cells.
- The report prefers, within 1 point of PAE of the best point that holds, the one of lowest turn-on voltage. It chose the seed 1 point in both networks. In `classe_base` that costs 0.80 points at `slow_hot` and gains 2.0 dB of Pout margin (least -1.78 dBm against -3.76 dBm). Every point turns on above `vdd` (1.02 to 1.28 `vdd`), so none is near zero-voltage switching.
- The figure to beat for `classe_base` was 24.2% at `slow_hot` with the drawn drive, and P3's best reached 24.45% with the gate's level held at `slow_hot` alone. The chosen point has 23.04%. Holding the level at every corner cost 0.43 points (P4's best, 24.02%), the margins of P6 0.18 points (the best that holds, 23.84%), and the lower turn-on 0.80 points. At `slow_hot` its switch takes 35.7% of Pdc, L0 23.4% (16.35 ohm in series), and the LO path, the gate drive cells and the rest 17.1%. The bias resistor sits on its time cap in every candidate, and the area row does not bind the chosen point.
- The chosen point of `classe_base` holds the gate's low level 32 mV (`fast_hot_high`) to 199 mV (`slow_cold`) under the threshold, and that of `classe_bypass` 28 mV to 195 mV, so both keep the 22 mV margin at every check.
- The switch at half width is caught by `pout` and `pae` at `slow_hot` and `slow_bcs` in `classe_base`, and by `pout` at `slow_hot`, `fast_hot_low` and `slow_bcs` in `classe_bypass`. C0 missing is caught by no row at any corner in either network. In `classe_base` it moves PAE by 1.92 points at most (`fast_cold`) and Pout by 0.15 dB (`slow_bcs`, 2.07 dB of margin left); in `classe_bypass` PAE by 0.32 points and Pout by 0.03 dB. Both stay listed misses, with the figures of every corner in the report.

The report is `doc/study/sizing.md` and the chosen points `welgen/blocks/sizing.py`, both generated by run P6. Every cell of both designs is drawn from them.

## Runs

Each run was made from the project's root on 2026-12-24 with `$PYTHON_EXE` (/opt/eda/bin/python3) and ngspice-45.

| Run | Command | Output |
|---|---|---|
| S1 | `PYTHONPATH=. $PYTHON_EXE -m welgen.classe.study` (or `make study`) | `doc/study/solver.md`, generated |
| S2 | `PYTHONPATH=. $PYTHON_EXE -m welgen.classe.fit` (or `make study`) | `doc/study/peak_fit.md` and `peak_fit.svg`, generated |
| S3 | `PYTHONPATH=. $PYTHON_EXE -m welgen.classe.printed` | `doc/study/printed.md`, its printout |
| S4 | `PYTHONPATH=. $PYTHON_EXE -m welgen.classe.spice` | `doc/study/spice.md`, its printout |
| S5 | the ten searches of `make -j10 sizing` at commit d28f743, each `python -m welgen.classe.search NETWORK DRIVE --seed N --runs N [--turn-on 0.1]` as the Makefile lists them, 15:40 to 17:32 UTC on 8 cores | `build/search/*/archive.jsonl`, not committed |
| S6 | `python -m welgen.classe.sizing check` over the ten archives, 8 workers (`make sizing`), 17:32 to 17:34 UTC | `build/search/checks.json`, not committed |
| S7 | `python -m welgen.classe.sizing report` over the same archives and checks, run again at 17:45 UTC after the report's labels were changed | `doc/study/sizing.md` and `welgen/blocks/sizing.py`, generated |
| S8 | `make enable` (`python -m welgen.classe.sizing enable --workers 3 --output doc/study/enable.md`) on the points of S7, 17:39 UTC, 32 s | `doc/study/enable.md`, generated |
| P1 | `build/venv/bin/python -P -m welgen.sizing.search base ac --seed 1 --runs 100 --strategy cma --workers 2 --folder /tmp/pilot/P1` at commit 6bafb28 on 2026-12-25, 02:42 UTC, on 2 cores | archive, not committed |
| P2 | the same with `--strategy own --folder /tmp/pilot/P2`, at the same time on 2 other cores | archive, not committed |
| P3 | `make -j7` of the seven `build/search/*/done` targets of the Makefile (`python -m welgen.sizing.search NETWORK ac --strategy cma|own --seed N --runs 1000`) at commit b208a21 on 2026-12-25, 03:00 to 04:12 UTC, on 7 cores | `build/search/*/archive.jsonl`, not committed |
| P3x | the three bypass searches of P3 resumed, `python -m welgen.sizing.search bypass ac --strategy cma --seed N --runs 2000 --resume --workers 2` (3 for seed 1) at commit 4554071 on 2026-12-25, from 04:52 UTC until they were stopped at about 05:04 UTC | archives, not committed |
| P4-pilot | the best point of base seed 3 of P3 (run 998) at the eight conditions with `welgen.sizing.report` and `welgen.sizing.bench.gate_low`, and three points of that archive at `slow_hot` with short runs of 20 and 30 periods, on 2026-12-25 at about 04:58 UTC, with the working tree before commit 2bc6e0d | printout, not committed |
| P4 | `make -j6` of the six `build/search/*/done` targets of the Makefile at the working tree committed as 2bc6e0d (tests changed after), 2026-12-25, 05:05 to 06:34 UTC, on 8 cores | `build/search/*/archive.jsonl`, not committed |
| P5 | `python -m welgen.sizing.report check` over the six archives of P4, 8 workers, with four points of each search and no margins (`make sizing`), 06:36 to 06:49 UTC | `build/search/checks.json`, kept as `checks-p4-first.json`, not committed |
| P6 | `make sizing` again after the margins and six points of each search were added, 06:59 to 07:16 UTC | `build/search/checks.json`, not committed; `doc/study/sizing.md` and `welgen/blocks/sizing.py`, generated |
| P7 | `make enable` on the points of P6, 3 workers, 31 s | `doc/study/enable.md`, generated |
| P8 | the two searches of `make compare` (`python -m welgen.sizing.search base ac --strategy own --seed N --runs 1000 --workers 3 --folder build/compare/base-ac-own-seedN`, seeds 1 and 2) at the code of commit 2bc6e0d for the search, 2026-12-25, 07:35 to 08:17 UTC, on 6 cores shared with other runs | `build/compare/*/archive.jsonl`, not committed |

These runs were made while the study, the sizing search and its bench were one package, `welgen.classe`. The same commands are now `welgen.study.study`, `welgen.study.fit`, `welgen.study.printed`, `welgen.study.spice`, `welgen.sizing.search` and `welgen.sizing.report`. S1, S2 and S8 were run again under the new names, and only the module names in their outputs changed.

The tests (`make test`) repeat the comparisons of S1 to S4, and they simulate each chosen point of S7 at `slow_hot` again and hold it to the reported PAE, Pout and peak. S5 and S6 took 114 minutes on 8 cores and are not run in CI, nor is S8. A test repeats the enable run of each chosen point at `slow_hot` and holds the estimate between the fitted time constant and 1.15 times it. S1 and S2 are compared byte for byte with their committed files, so a stale table fails CI. S3 and S4 are checked by their tests against tolerances, not against the printouts.

## Limits of the study

- The solver takes one switch and linear elements. The kit's switch is not in it, so Ron is a fixed resistance, and the sizing must count the drain capacitance of the switch in C0.
- The output current of the design equations is assumed sinusoidal. The solver does not assume it, and it shows the error at each designed point.
- The bypass network of section 4 is sized in ngspice only. The solver takes such a network, but it was not compared with it.
- The sizing benches have ideal bias elements, no bias cell, no wiring and no spiral capacitance. Extraction will lower the figures.
- The switch of each point was simulated as fingers of 10 um. The array needs an even finger count, so `classe_switch` draws a width with an odd count of 10 um fingers as an even count of other fingers. The chosen 520 um of the base point is drawn as simulated, 52 fingers of 10 um.
- The peak-fit check takes about 35 s of the test time on one core.
