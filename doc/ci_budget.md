# CI budget

We set the CI budget from one timed RF transient of the switch cell `classe_switch` (600 um of `sg13_hv_nmos`, L = 0.45 um, 60 fingers of 10 um, in a substrate ring). The same testbench is run on the extracted netlist with wiring R and C (`parasitics = "rc"`) and on the schematic netlist, which is one instance with ng = 60. The plan's budget (Architecture, section CI time) and finding L5 of the Design review of the architecture are then corrected from the measured time.

## Testbench

The deck is `benches/timing/switch_rf.sp`, and `benches/timing/run.sh NETLIST [NAME]` runs it. The runner makes its own folder under `build/timing/`, copies the deck and the netlist (as `switch.spice`) into it, copies the kit's `.spiceinit` with `set num_threads=1` appended, exports `PDK=ihp-sg13g2` and `OMP_NUM_THREADS=1`, and runs `ngspice -b`. It prints the wall and CPU time from `/usr/bin/time` and the measurements.

The load is a plain class-E network of ideal elements. It only exercises the switch. It is never part of a signed-off block, and `signoff` does not run it.

| Element | Value | Note |
|---|---|---|
| `Vdd` | 0.5 V | |
| `RL0`, `L0` | 5.86 ohm, 14 nH | feed from `vdd` to the drain, Q = 6 at 400 MHz |
| `Cshunt` | 5 pF | drain to ground |
| `L1`, `C1` | 60 nH, 2.64 pF | series resonator, 400 MHz |
| `Rload` | 50 ohm | output `out` |
| `Vdrive`, `Rgate` | 0 to 1.2 V, 2 ohm | 2.5 ns period, 50 ps edges, 0.95 ns top, so the switch is on for 0.4 of a period at half swing |

The switch uses `.lib cornerMOShv.lib mos_tt`. The test network has no kit resistors or capacitors, so no RES or CAP corner is loaded.

The analysis is `.tran 5p 175n 0 5p` (70 periods, maximum step 5 ps) with `.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 klu`. Pout is the mean of v(out)²/50 over the last 10 periods (150 ns to 175 ns), so it includes the harmonics. The supply current and the peak drain voltage are taken over the same window, and Pout over periods 40 to 50 is kept as a settling check.

## Runs

Each figure below names one of these runs. All were made from the project's root on 2026-12-24 (UTC, machine clock) with ngspice-45 (KLU), on an 8-core AMD EPYC (`nproc` = 8) with 23 GB of memory. The 1-minute load average was 0.7 to 1.1 whenever it was read before a run. The runs were made one after another, never two at once.

The netlists were made with `/tmp/v/bin/python -m welgen.build classe_switch build/classe_switch` and `signoff run signoff/classe_base.toml --only pex` (signoff 1.6c). They are byte-identical at commits 4220ec6 and f05af85. The extracted cell holds 60 transistors of one finger each, 415 resistors and 9 capacitors.

| Run | Time (UTC) | Command or change |
|---|---|---|
| R1 | 03:03 to 03:05 | `benches/timing/run.sh build/signoff/classe_base/netlists/classe_switch.spice extracted`, three times, alternating with R2 |
| R2 | 03:04 to 03:05 | `benches/timing/run.sh build/classe_switch/classe_switch.spice schematic`, three times |
| R3 | 03:01 to 03:02 | deck of R1 and R2 with `acct` added to `.options`, `ngspice -b` once on each netlist |
| R4 | 03:02 to 03:03 | deck with `.tran T 175n 0 T` for T = 2.5, 5, 10 and 20 ps on the schematic, and T = 10 ps on the extracted netlist |
| R5 | 03:02 to 03:03 | deck with Pout also measured over periods 10 to 20 and 20 to 30, extracted netlist |
| R6 | 03:05 to 03:06 | extracted netlist at `mos_ss`, 85 C, 0.45 V, gate 1.08 V and at `mos_ff`, -40 C, 0.55 V, gate 1.32 V |

R3 to R6 ran `ngspice -b` in a folder set up the same way as by `run.sh` (the same `.spiceinit`, `PDK` and `OMP_NUM_THREADS`).

## Results

| Netlist | Wall time (s) | CPU time (s) | Pout (mW) | Pdc (mW) | Peak drain (V) | Run |
|---|---|---|---|---|---|---|
| extracted | 31.9, 29.5, 34.9 | 31.9, 29.5, 34.9 | 1.228 | 3.33 | 1.13 | R1 |
| schematic | 0.7, 1.1, 0.9 | 0.7, 1.1, 0.9 | 1.217 | 3.30 | 1.14 | R2 |

CPU time equals wall time, so each run used one core. The repeats gave the same Pout to seven digits. The extracted switch takes 32 s on average, about 35 times the schematic.

The two Pout figures are 0.9% apart (R1, R2), which is close enough for a timing bench. The drain efficiency is only 37% because the network is not sized for this switch into an untransformed 50 ohm load, and it is not a design figure.

The time goes into the transistor models, not into the wiring network. In R3 both netlists took 35846 time points with none rejected, so the step is held at the 5 ps maximum. The extracted run needed 79316 iterations against 74975, and 22.1 s of its 29.2 s analysis time was the matrix load of the 60 PSP instances, while the matrix solve took 1.1 s. The schematic spent 0.72 s of 1.05 s in the load.

Further observations:

- The run time scales with the number of steps. A 10 ps maximum step took 19.4 s on the extracted netlist and moved Pout by +0.46% (R4). On the schematic, Pout for 2.5, 5, 10 and 20 ps was 1.2163, 1.2169, 1.2175 and 1.2228 mW (R4).
- This network settles within 10 periods. Pout over periods 10 to 20, 20 to 30, 40 to 50 and 60 to 70 agreed to 0.001% (R5, R1).
- The corners cost about the same. The slow corner took 32.0 s (Pout 0.399 mW) and the fast corner 27.8 s (Pout 2.40 mW) (R6).

The architecture (section CI time) quotes 81 s for the switch as 80 finger instances and 5 s for one instance. Its step settings are not recorded, so those figures are not directly comparable with R1 and R2.

## Budget for two designs

We budget one RF run of the extracted switch at 35 s (the slowest run of R1). The plan's RF bench settles for 40 periods and measures 10, which is 50 periods or 25 s at the same step. Of the three faults of each design, `guard_ring_cut` is caught by the own layout check without simulation, and we assume that the two circuit faults (`switch_half_width`, `c0_missing`) each run the RF bench at the three corners. We also assume that the enable bench ends 300 ns after a last event at 50 ns (350 ns, or 140 periods), and that the power-down bench is no longer than one 70-period RF run.

| Bench | Runs per design | Time per run (s) | Core-minutes per design |
|---|---|---|---|
| RF, 50 periods | 14 (3 corners, 5 samples, 6 fault runs) | 25 | 5.8 |
| Enable, 350 ns | 3 | 70 | 3.5 |
| Power-down | 3 | 35 | 1.8 |
| Total | 20 | | 11.1 |

With a 70-period RF bench the RF line is 8.2 core-minutes and the total 13.4. These are estimates from R1, for the switch alone.

Two designs fit in 60 minutes on two cores at this rate. The sign-off step has 40 minutes with the two designs in parallel, one core each, so each design has 40 core-minutes. The simulations take 11 of them, or 22 core-minutes for both designs, where finding L5 counted at least 88. If DRC, LVS and extraction take 5 minutes per design (for the two cells they took under 20 s in run CI-1, below), the simulations can grow 3.1 times (2.6 times with 70-period RF benches) before the step overruns.

This holds only while the block's benches behave like this one. The full block adds the bias cell, the spirals and the extracted capacitor arrays, and a network whose step size collapses can cost far more (the plan records 1 s to over 4 minutes for one 160 ns transient). A CI machine may also be slower per core than this one. Each bench therefore sets its `minutes` from its own measured run, and the table below is checked against the budget.

## If the budget does not close

These changes are ordered by what they cost in accuracy:

- Shorter settling. This network was settled after 10 periods (R5). The block's own settling must be measured because its bias network is slower, but 20 periods in place of 50 would cut the RF line to 40%.
- A 10 ps maximum step, which cuts the run time to about 60% for a 0.46% change in Pout (R4).
- Circuit faults at the typical corner only, which takes the RF bench from 14 to 10 runs per design.
- Fewer transistor instances. Because the device models dominate (R3), merging the fingers pays off and thinning the RC network does not. One ng = 60 instance ran in about 1 s with Pout 0.9% below the extracted cell (R1, R2). A reduced switch model with the extracted wiring R and C lumped at its ports has not been run.

## Block benches

The rf, enable and powerdown benches of both blocks run in sign-off on the schematic (`doc/cells/blocks.md`), with the switch as one instance of 48 (base) or 30 (bypass) fingers. Run T1 timed one run of each bench at `slow_hot` with `taskset -c 7 signoff sim signoff/DESIGN.toml BENCH --corner slow_hot --samples 0` on the idle 8-core machine on 2026-12-25 at 09:28 UTC, which includes signoff's own work and the post script.

| Bench | Simulated | classe_base (s) | classe_bypass (s) | `minutes` |
|---|---|---|---|---|
| rf | 138 periods (345 ns) | 8.4 | 7.4 | 2 |
| enable | 424 periods (1.06 us) in `classe_base`, 425 in `classe_bypass` | 22.1 | 21.7 | 3 |
| powerdown | 60 periods | 11.0 | 5.6 | 2 |

Each design runs the rf bench 8 times (three corners and five samples), the enable and powerdown benches 3 times each, and each circuit fault rebuilds every cell with `make -B all` and runs the rf bench at the three corners. That is about 2.7 core-minutes of bench simulation per design before the faults (T1 times), against the 11 core-minutes that the budget above set for the switch alone. In run B1 (`signoff run` of both designs at once on 8 cores) the spec check took 51 s and the faults check 70 s of each design's 2 minutes.

The extracted block will run its switch finger by finger, which R1 puts at about 35 times the schematic's time. If a whole run slowed by that factor, the enable bench alone would take about 13 minutes, so the next issue must measure it again and choose between the extracted switch and a reduced one.

## CI step times

The times below are the step times that `.ci/run` printed at its end in run CI-1: commit bc8b55a on a clean clone, run on 2026-12-24 under `taskset -c 0,1` (two cores of the same machine) with an empty HOME. At this commit the sign-off step holds DRC, LVS, extraction and LEF of `classe_switch` and `classe_c0`, and the `guard_ring_cut` fault of each design. No bench runs yet.

| Step | Budget (min) | Measured (s) | Run |
|---|---|---|---|
| install | 5, with build and test | 5 | CI-1 |
| build | | 1 | CI-1 |
| test | | 2 | CI-1 |
| signoff (both designs in parallel) | 40 | 12 | CI-1 |
| total | 60, with 15 of margin | 20 | CI-1 |

In CI-1 the kit's DRC took 10 s, extraction 6 s and LVS 1 s for the two cells of `classe_base`. The 5 minutes per design assumed above for DRC, LVS and extraction is therefore generous for the cells, and it must be measured again once the blocks with their spirals are laid out.

Run CI-2 is the same job at commit df8d079, with the design study in the tests, under `taskset -c 0,1` with an empty HOME on 2026-12-24. Its step times were install 5 s, build 0 s, test 57 s, signoff 12 s and 74 s in all. The study's tests take most of the test step, and of that the byte-for-byte check of the peak-fit report is about 35 s.

Run CI-3 is the same job at commit df201f8, after welgen became a package that `make setup` installs with pip into `build/venv`, under `taskset -c 0,1` with an empty HOME on 2026-12-24. Its step times were install 7 s (the venv, setuptools and pytest from PyPI, and the package), build 1 s, test 61 s, signoff 19 s and 88 s in all. Each design now has two planted faults, `guard_ring_cut` and `rule_m1e_wrong`.

Run CI-4 is the same job at commit 6bfc9a0, with the sizing search's tests and six cells of `classe_base` (the switch and five MIM arrays), under `taskset -c 0,1` with an empty HOME on 2026-12-24. Its step times were install 8 s, build 3 s, test 74 s, signoff 20 s and 105 s in all. The tests now run ngspice on the kit's switch five times, two of them to hold the chosen points of the sizing search to their reported figures. The sizing search itself (runs S5 to S7 of the design study) took about 100 minutes on 8 cores then and is not part of CI.

Run CI-5 is the same job at commit a871869, after issue 14 (the kit loaded in a temporary directory of its own, the enable runs and the sizing search run again), on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-24 at 18:03 UTC. Its step times were install 8 s, build 3 s, test 121 s, signoff 33 s and 165 s in all. The test step now also starts eight processes that load the kit at once and runs the enable bench on both chosen points (about 25 s each on one core). The sizing search (runs S5 and S6 of the design study) took 114 minutes on 8 cores and is not part of CI.

Run CI-6 is the same job at commit 1a8b0f2, after issue 9 (the spirals `classe_l0` and `classe_l1` with their own extraction, the switch's wiring, the own LU.b and spacing checks and two more planted faults), on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-24 at 20:54 UTC. Its step times were install 10 s, build 8 s, test 127 s, signoff 69 s and 214 s in all. The build step now draws the spirals and runs `signoff extract` on the rest of each spiral cell. The sign-off step grew because each of the four planted faults of each design rebuilds every cell with `make -B all`, own extraction included, and the kit's DRC of `classe_l0` (513 by 520 um) is the largest of the cells.

Run CI-7 is the same job at commit 4821716, after issue 15 (the gate drive cells `classe_bias`, `classe_rb` and `classe_clamp`, the primitives `RppdResistor` and `CurrentMirror`, and the gate drive testbench), on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-24 at 22:42 UTC. Its step times were install 10 s, build 11 s, test 157 s, signoff 82 s and 260 s in all. The test step now runs the gate drive's power-down circuit twice with an operating point, and the sizing bench with the ideal and the drawn drive at `slow_hot` (17 s together for tests/test_gate_drive.py, now tests/test_benches_drive.py, on this machine, measured after CI-7). The gate drive testbench itself (`make drive`, 2 minutes 25 s on 6 workers) is not part of CI.

Run CI-8 is the same job at commit b259b98, after issue 21 (the enable inverter `classe_inv` on `vlo` and the gate drive testbench of the LO's interface), on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-25 at 00:40 UTC. Its step times were install 10 s, build 10 s, test 133 s, signoff 97 s and 250 s in all. The sign-off step now also runs DRC, LVS, extraction and LEF of `classe_inv`. The gate drive testbench (`make drive`, 4 minutes 21 s on 6 workers, and `make drive-extracted`, 12 minutes 58 s) is not part of CI.

Run CI-9 is the same job at commit 5211c1b, after issue 22 (the third review's repairs: the spirals' own extraction, the power-down command and bias settling, the LU.b controls against the kit's deck and the single-turn spiral), on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-25 at 01:56 UTC. Its step times were install 10 s, build 13 s, test 144 s, signoff 98 s and 265 s in all. The test step now runs the kit's DRC deck on the six LU.b controls (about 3 s).

Run CI-10 is the same job at commit 97ac423, after the package move (`welgen.study`, `welgen.sizing`, `welgen.benches`), on a clean clone under `taskset -c 4,5` with an empty HOME on 2026-12-25 at 02:51 UTC. Its step times were install 10 s, build 8 s, test 144 s, signoff 80 s and 242 s in all. Run CI-11 is the same job at commit 15abb7a, with the 13 cells of `classe_bypass` in its sign-off and the search with the drawn gate drive, under `taskset -c 0,1` on 2026-12-25 at 04:28 UTC. Its step times were install 7 s, build 18 s, test 126 s, signoff 89 s and 240 s in all. The sizing search (run P3, 72 minutes on 7 cores) is not part of CI.

Run CI-12 is the same job at commit 4554071, with the sizing search's refusal to empty an archive, on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-25. Its step times were install 7 s, build 16 s, test 160 s, signoff 136 s and 319 s in all.

Run CI-13 is the same job at commit 3087a40, after the sizing again of issue 23 (every cell of both designs drawn at the points of run P6), on a clean clone under `taskset -c 6,7` with an empty HOME on 2026-12-25 from 08:04 UTC, while two sizing searches of our own strategy ran on the other six cores. Its step times were install 11 s, build 18 s, test 142 s, signoff 104 s and 276 s in all. The sizing searches (run P4, 89 minutes on 8 cores), their corner checks (run P6, 17 minutes), `make drive` (4 minutes 38 s) and `make drive-extracted` (17 minutes 58 s) are not part of CI.

Run CI-14 is the same job at commit a3f161e, with both blocks' rf, enable and powerdown benches on the schematic in sign-off (three corners, five samples of the pae row and both circuit faults), on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-25, started at 09:36 UTC. Its step times were install 6 s, build 17 s, test 160 s, signoff 387 s and 570 s in all. In each design's sign-off the spec check took 184 s (`classe_base`) and 166 s (`classe_bypass`), and the faults check 204 s and 213 s, with the two designs sharing the two cores.

Run CI-15 is the same job at commit 209c4b4, with our own row `rf_window_gap` added, on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-25, started at 09:49 UTC. Its step times were install 8 s, build 19 s, test 164 s, signoff 368 s and 559 s in all.

Run CI-16 is the same job at commit b2b25c3, after the closing review's tests of the post script, on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-25, started at 10:12 UTC. Its step times were install 9 s, build 20 s, test 145 s, signoff 372 s and 546 s in all.

Run CI-18 is the same job at commit 56c4687, the first version of the commit that brought the 40 um bypass clamp (amended after a review), on a clean clone under `taskset -c 0,1` with an empty HOME on 2026-12-25, started at 20:41 UTC on the 8-core machine that started this session, while other runs of ours used the other six cores. Its step times were install 18 s, build 38 s, test 493 s, signoff 965 s and 1514 s in all, against 567 s at a7ea02a in the previous session. The job is the same but for two test cases, so the machine is slower. The rf bench of `classe_base` at `slow_hot` took 16.4 s on a core of its own (8.4 s in run T1), and `make test` took 478 s with no other run on the machine. At this speed the job uses 25 of its 60 minutes with both blocks on the schematic.
