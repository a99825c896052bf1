=============
Design review
=============

The first block of welgen is a fully integrated class-E power amplifier for
duty-cycled sensor-node transmitters. It runs at 400 MHz from a 0.5 V supply,
the switch conducts for 0.4 of each period, and it is built in two output
networks (``classe_base`` and ``classe_bypass``) that share one specification.
The design review of the architecture looked for failures in normal operation,
in limits and mode changes, and in the budgets, before any design work began.
We keep its findings here with the fix that the plan now carries and the test
or run that covers each.
The numbers in the failing cases are those of the design review and of its
short ngspice search, not of runs made in this project.

The first landing contains the package ``welgen`` with ``tech.py``,
``cell.py`` and the primitives ``GuardRing``, ``CmimArray`` and ``MosArray``.
The cells of ``classe_base`` are built from them at the point that the sizing
search chose: the switch ``classe_switch`` (520 um of ``sg13_hv_nmos``) and
the MIM arrays ``classe_c0`` to ``classe_c3`` and ``classe_cc``. That point
misses the ``pae`` row at the slow corner, so the cells stay provisional. ``signoff run``
takes the cells of both designs through DRC, LVS, extraction with wiring
resistance and capacitance (``parasitics = "rc"``) and LEF. The own guard ring
check ``welgen.checks.guard_ring`` and its planted fault ``guard_ring_cut`` are
in place, and one RF transient on the extracted switch is timed in the CI
budget note. Each cell records its ports as data when it is drawn, and a
second primitive of the same name with other fields is refused. The rules
in ``tech.py`` are held against the technology file of the kit's PCell
library, and the planted fault ``rule_m1e_wrong`` shows that a wrong rule
fails that test. The design study (``welgen.study``, reported in
``doc/study/classe.md``) holds the design equations, the loss budget, the
periodic steady-state solver with its ngspice comparison and the peak-voltage
fit, and the slow-corner sizing search of both networks with the kit's switch
(``doc/study/sizing.md``). The primitive ``SpiralInductor`` draws the spirals
``classe_l0`` and ``classe_l1`` at the same point, with the model
``models/inductor2.lib`` and an own extraction (``welgen.extract``), and the
own checks of LU.b and of the wide-line spacing run on every cell
(``doc/cells/spirals.md``). The bias cell, the benches and the blocks do not
exist yet. Most covers below are therefore later work, and each such row is
open and listed in ``signoff/pending``.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Cover and state
   * - O1
     - At Q = 6, an L0 of 10.5 nH looks like 158 ohm in parallel with a drain
       load of 426 ohm (base, Table 2) or 564 ohm (bypass reading). Even an
       ideal switch then limits drain efficiency to 27% and 22%. Simulation
       gave 14.5% and 21%, and in the bypass reading L0 alone dissipated
       1.54 mW, more than the whole Pdc budget.
     - high
     - The solver models L0 with its loss from the start. The power budget
       asks for a larger L0 and a lower drain load (higher Pout), and every
       sizing step is run at the slow corner first.
     - The solver of the design study carries the loss of L0 from the start
       (``welgen.study.waveform``, ``doc/study/classe.md``). At q = 1.3,
       2 mW, spiral Q = 6 and Ron = 2 ohm, L0 took 37% to 48% of Pdc in
       that note's run S1. The slow-corner sizing search gives the loss of
       each element (runs S5 to S7 of that note). L0 takes 28% of Pdc in
       ``classe_base`` and 23% in ``classe_bypass`` at ``slow_hot``. The
       base network misses 20% PAE there (15.34%, 15.30% with ``classe_l1``
       redrawn in row T8), and the bypass network
       meets it at every check by 0.01 points at least (20.01% at slow MOS
       with bcs MIMs), before mismatch, the bias cell and extraction. The
       ``pae`` row stays open, on signoff/pending.
   * - O2
     - With 1.2 V on the gate, Ron x W is 4.7 kOhm um and the drive costs
       0.75 to 0.88 uW per um. A Pin line of 0.15 mW allows about 200 um,
       that is at least 24 ohm for 10 to 30 mA rms. With the networks of the
       paper, PAE was negative for every width from 150 to 2000 um.
     - high
     - There is no separate Pin line. The width minimises
       Pin + Isw_rms^2 Ron at the slow corner. Because a bias from ``vdd``
       leaves the gate high level at 0.84 V there, the bias cell is supplied
       by ``en`` at ``vlo``, or the gate is driven DC through a pass device.
     - The sizing search (run S5 to S7 of the study note, issue 14) chose
       520 um (base) and 330 um (bypass) at the slow corner with the gate
       AC coupled and biased at 0.838 and 0.850 ``vlo``. At ``slow_hot``
       the base switch costs 0.38 mW of Pin and 1.02 mW of its own loss
       (``doc/study/sizing.md``). DC drive reached only -10% and -4% PAE.
       ``classe_switch`` is drawn at 520 um and stays provisional, on
       signoff/pending, because the base point misses ``pae``.
   * - O3
     - The base network of Table 2 switches at zero voltage only with the
       switch on for about 60% of the period. At 40% on it peaks at 7.5 V with
       an ideal switch. The appendices integrate the off interval over
       (1 - D)T in one place and over DT in another, and the bypass reading
       gives q = 1.26 instead of 1.65.
     - high
     - D is the on-fraction and is fixed at 0.4. No value of Table 2 is used
       as a design value, and every element is derived again from our own
       equations and solver.
     - Closed. ``test_duty_is_the_on_fraction`` pins the convention, the
       solver agrees with ngspice within 2e-4 at one ``classe_base`` point at
       D = 0.4, and no value of Table 2 is used (``doc/study/classe.md``). The
       printed equation 20 and Appendix B of the paper fail against our own
       solution, which that note lists.
   * - O4
     - A 10.5 nH spiral of 5 turns of 10 um has 4.8 ohm of DC resistance, so
       its DC-only Q is 5.5 against the stated 6.0, and the planned primitive
       would refuse it. The area estimate also left out the 5 um space that
       TopMetal2 wider than 5 um needs.
     - medium
     - The series resistance is the larger of the stated-Q value and the
       drawn DC resistance, so a thin spiral is accepted and charged its loss.
       The area budget uses 5 um spacing.
     - Closed. ``test_thin_spiral_is_charged_its_dc_resistance`` runs the
       model of ``models/inductor2.lib`` in ngspice for a spiral of 2 um
       whose DC resistance is over the Q figure and holds it within 3% of
       the drawn squares, and ``test_model_q_is_the_stated_q`` holds a wide
       spiral at its stated Q within 1% at each corner.
   * - O5
     - Neither the spiral model nor the own extraction holds the 0.3 to
       0.4 pF from a 10 um L0 to the substrate. About half of it loads the
       drain, 9 to 12% of C0, and an own netlist without it can fall below
       half of the capacitance that Magic extracts.
     - medium
     - The own extraction adds the capacitance of each spiral from the
       Magic coefficients of the kit, split between its terminals.
     - Closed. ``classe_l0`` and ``classe_l1`` sign off on the own
       extraction of ``welgen.extract``, which holds 375 fF and 29 fF
       (run X2, after rows T1 to T3) against the 243 fF and 9 fF that Magic
       finds (``doc/cells/spirals.md``).
       A hand calculation of one spiral's capacitance is within 10% of the
       script.
   * - L1
     - A network tuned at typical to a 1.48 V peak (2.97 x vdd) reached
       2.15 V at the fast corner with bcs capacitors and an ideal switch, and
       1.98 to 2.03 V with a real switch, against the 2.0 V row.
     - high
     - The peak is budgeted from the solver at the passive extremes, with a
       target of 1.8 V at the fast corner with bcs capacitors, and the tuning
       is centred between them. A crossing with fast MOS, bcs capacitors,
       0.55 V and 85 C is added.
     - The sizing search checks its points at both MIM extremes at each MOS
       corner. The largest steady-state peak of the chosen points is 1.29 V
       (base) and 0.96 V (bypass), both with fast MOS, because the points
       switch hard. The crossings of all three benches outside CI are open,
       on signoff/pending.
   * - L2
     - On the clean base design the rows meant to catch the half-width switch
       and the missing C0 failed or passed by a hair. Half the width also
       lowers the peak (1.30 to 1.19 V), and at the optimum width it costs
       only about 5 points of PAE.
     - high
     - Each circuit fault is a ``[[fault]]`` in each design that names its
       row, corner and clean margin, and its catch is confirmed on the
       schematic first. A fault with no passing row to fail stays listed as a
       miss with these numbers, and no design is weakened to catch it.
     - ``faults`` step of each ``signoff run``, once the ``classe_base``
       benches and the two circuit faults exist. The sizing study ran both
       faults on the schematic of each chosen point (run S6 of the study
       note, issue 14). The half-width switch fails ``pout`` and ``pae`` at
       ``slow_hot`` in the bypass network. In the base network it leaves
       ``pout`` 0.38 dB over its row and lowers only ``pae``, which the clean
       base already misses, so it is a miss there. The missing C0 fails no
       row that passes clean in either network, so it is a miss in both. Only the layout faults
       ``guard_ring_cut`` and ``rule_m1e_wrong`` are planted so far. Open, on
       signoff/pending.
   * - L3
     - With no current in L0 at start-up, the first periods overshoot the
       steady peak by 13 to 32% (1.68 V against 1.48 V at typical, 2.20 V at
       the fast corner).
     - medium
     - The binding row ``vswitch_peak_transient`` limits the largest drain
       voltage of the enable bench to 2.0 V. That bench raises ``en``,
       restarts the LO with ``en`` high and lowers ``en``.
     - The new row at every corner, with the ``classe_base`` benches. Open,
       on signoff/pending.
   * - L4
     - The Q corners were taken at 27 C only. With 3.5e-3 per K for the
       aluminium top metal, Q at the slow corner falls from 4.5 to about 3.8
       at 85 C, which moved Pout from -3.82 to -4.68 dBm with an ideal switch.
       At -40 C the fast corner rises to about 11.5, which raises the peak.
     - medium
     - The spiral model applies a first-order temperature coefficient to its
       series resistance, and ``inductor_q`` stays a 27 C value.
     - Closed. ``test_resistance_rises_with_temperature`` runs the model at
       27 C and 85 C in ngspice and holds the ratio to 1 + 3.5e-3 x 58.
   * - L5
     - A 70-period RF transient of the switch as 80 finger instances took
       81 s on one core, and a 1 us enable bench about 9 minutes. Two designs
       then need at least 88 core-minutes before DRC, LVS, extraction and
       the fault copies, against 60 minutes on two cores.
     - medium
     - The enable bench stops 300 ns after its last event and must show that
       it has settled. Mismatch uses 5 samples, circuit faults are caught on
       rows without samples, the two designs run in parallel, and the budget
       is corrected from a measured transient.
     - Partly covered. The RF transient on the extracted switch is timed in
       the CI budget note, and ``.ci/run`` prints the time of each step. The
       full budget with benches, samples and faults waits for the
       ``classe_base`` benches. Open, on signoff/pending.
   * - B4
     - An L0 whose DC resistance alone allows the stated Q needs about 400
       squares of TopMetal2, that is 8 turns of about 20 um at about 500 um
       outer size. Two such spirals with the capacitors and 40 um gaps come
       to about 655,000 um2, over the 600,000 um2 limit.
     - high
     - The designs trade spiral loss against area. The study gives PAE at the
       slow corner against total area before any layout. If no design meets
       both rows, the study says so with numbers and the row is carried with
       three recorded attempts.
     - The area table of the sizing search (``doc/study/sizing.md``) shows no
       gain above 600,000 um2 for the base network and 0.06 points for the
       bypass network. The chosen points come to 488,212 um2 (base) and
       599,490 um2 (bypass) by the study's estimate. The ``area`` row of
       each block is open until the blocks are laid out, on signoff/pending.

B1 is merged into O2, B2 into O1, B3 into O3 and L1, and B5 into L5.

Cases of issue 6
================

Issue 6 (Cases from a second review of the plan) brings five more cases. All
five hold as reasoning on the plan. None was simulated, because no bench or
block exists yet. Each rule below is written into the description of the part
it concerns, and each case stays a row of ``signoff/pending`` until that part
is built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - Case
     - In brief
     - Holds for the plan
     - Rule adopted
     - Lands in
   * - 1
     - With ``en`` low and the LO running, the bias resistor only holds the
       mean of the AC-coupled gate at 0 V. A 1.2 V drive at duty 0.4 then
       swings the gate from -0.48 V to +0.72 V, above the 0.6 V threshold, so
       a switch several hundred um wide draws hundreds of uA against the
       100 nA row. The coupling capacitor (14 pF, about 28 ohm at 400 MHz)
       overrides any kilohm pull-down. The power-down bench holds ``rfin``
       low and misses it.
     - Holds as reasoning on the plan, not simulated.
     - With ``en`` low the LO is blocked ahead of the gate (a series switch
       with a gate pull-down, or equivalent). The power-down current is
       measured with ``rfin`` running as well as held low.
     - Description of the gate drive and enable of ``classe_base`` and of
       the power-down bench. Pending row.
   * - 2
     - Pout as the mean of v(rfout)^2 / 50 counts every harmonic. The bypass
       reading passes the higher harmonics to the load. For a rectangular
       wave of duty 0.4 the fundamental is 76% of the AC power, so -4.0 dBm
       read this way is -5.2 dBm at 400 MHz, and PAE is overstated at least
       as much. The sizing search would favour such designs.
     - Holds as reasoning on the plan, not simulated.
     - Pout, PAE and drain efficiency use the 400 MHz Fourier component of
       v(rfout) over whole periods. Harmonics are reported separately.
     - Description of the RF bench and its post script, and of the figure
       that the sizing search maximises. Pending row.
   * - 3
     - Enable bench with a 150 ns envelope and the LO stopped 250 ns after
       ``en``. The envelope is at 81%, neighbouring periods differ by 0.4%,
       and the enable time reads 196 ns against a true 345 ns. RF bench at
       the slow corner, AC coupled. Presetting with ``rfin`` low leaves the
       coupling capacitor 0.43 V off, and with an 80 ns time constant the
       gate is still 0.12 V high after 40 periods while drifting only 4 mV a
       period.
     - Holds as reasoning on the plan, not simulated.
     - Both the RF and the enable bench compare output power and mean gate
       voltage at least one bias time constant apart, within 1%. The preset
       of the coupling capacitor is corrected, or the run lengthened, until
       this holds.
     - Descriptions of the RF and enable benches. Pending row.
   * - 4
     - L0 ripple of 17 to 25 mA rms also flows in the drain, ``vdd``,
       ``vss`` and capacitor wiring. At the slow-corner target (-2 dBm,
       22% PAE, Pdc at most 2.87 mW), 0.5 ohm of wiring (35 squares of
       TopMetal2 at 14.5 mOhm/sq, such as 700 um by 20 um) loses 0.31 mW at
       25 mA and takes PAE to about 19.8%. A netlist without wiring
       resistance would still show 22%.
     - Holds as reasoning on the plan, not simulated.
     - Sign-off netlists carry wiring and via resistance.
     - In place for every cell, whose sign-off extraction uses
       ``parasitics = "rc"``. The own extraction of ``classe_l0`` and
       ``classe_l1`` adds the resistance of each spiral's leads (0.122 ohm
       and 0.039 ohm each) to Magic's netlist of the rest of the cell, and
       the spiral model holds the turns and the underpass.
   * - 5
     - The crossings run only the shortest bench, which is power-down. Pout,
       PAE, both switch peaks and the enable time are then never simulated at
       fast MOS, 85 C, 0.55 V and bcs capacitors, or at fast MOS with wcs
       passives, although detuning already reached 2.15 V. Running the RF
       bench instead misses leakage at fast and hot, which no locked corner
       covers.
     - Holds as reasoning on the plan, not simulated.
     - All three benches run at every listed crossing outside CI, and every
       binding row holds there.
     - Description of the crossings outside CI (order of work, step 7).
       Pending row.

Second review of issues 3, 4 and 8
==================================

Issue 14 (Repairs from the second review) reports faults found by reading
the code of issues 3, 4 and 8 and by runs of the two chosen sizing points.
Each is mended in the product, and each has the test or run named here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Row
     - Fault
     - Mend
     - Test or run
   * - R1
     - The kit's PCell loader writes each preprocessed module to a fixed
       name in the temporary directory and deletes it, so processes that
       load the kit at once delete each other's files. Eight processes
       started together failed 4, 1 and 1 times in three tries on the code
       before the mend (``FileNotFoundError`` on ``bondpad_code_pre.py`` and
       ``via_stack_code_pre.py``).
     - ``welgen.tech.pcell_library`` loads the kit with a temporary
       directory of its own, made for the load and removed after it.
     - ``tests/test_tech_loader.py`` starts eight processes that load the
       kit at the same moment and needs all eight to succeed. It passed
       three times in a row after the mend.
   * - R2
     - The bias time constant was R times the coupling MIM alone. An enable
       run of the bypass point settled the gate's mean with 115.3 ns at
       ``slow_hot`` against the 86.7 ns assumed, so the bench's settling
       windows were closer than one time constant and the study note's
       claim that the bias settles within the enable time was wrong.
     - The time constant counts the switch's gate at 2.38 fF/um (the switch
       on at the fast corner, which loads the gate most) and the coupling
       MIM at its largest corner (the kit's ``cap_wcs``, 1.1 times typical,
       which ``slow_hot`` takes). With the gate alone and the MIM typical,
       the base point's estimate (57.9 ns) was still 1% short of its enable
       run at ``slow_hot`` (58.5 ns). The bench's windows and the search's
       cap on the bias resistor use the mended estimate, and the search was
       run again with it.
     - ``test_gate_capacitance_per_um`` repeats the ngspice AC run at the
       three corners and ``test_largest_mim_corner_is_the_kits`` the MIM
       corners. ``bench.enable_time_constant`` fits the gate's mean of an
       enable run, with tests of the fit, and a test holds the estimate of
       each chosen point between its enable run at ``slow_hot`` and 1.15
       times it. ``python -m welgen.classe.sizing enable --workers 2`` (now ``welgen.sizing.report enable``) at
       commit f30b57d on 2026-12-24, over the points that issue 4 chose,
       fitted 54.2, 58.5 and 50.4 ns (base) and 108.4, 115.3 and 103.5 ns
       (bypass) at ``typical``, ``slow_hot`` and ``fast_cold``; run S8 of
       the study note repeats it on the points chosen again.
   * - R3
     - The fault table of the sizing report listed rows that the clean
       design already fails as catches (``pae`` for ``c0_missing`` in
       ``classe_base`` at ``slow_hot``).
     - The table lists only rows that pass clean and fail with the fault,
       with both margins of every row, and a void run catches nothing.
     - Tests of ``report.fault_rows`` in ``tests/test_sizing_report.py``.
   * - R4
     - The comment on ``MIM_MIN`` called 80 fF the kit's 7 um square, but
       the kit's least ``cap_cmim`` (1.14 um) is about 2 fF.
     - The comment says that 80 fF is our own floor and why.
     - None needed, a comment.
   * - R5
     - The loss table of the base network listed a C4 that the network does
       not have.
     - The bench charges losses only to the MIMs that a point holds.
     - ``test_figures_of_a_sine`` and the regenerated sizing report.
   * - R6
     - Pin is the generator's power and includes the loss in its own 50 ohm,
       which papers that use the power into ``rfin`` leave out.
     - Pin is unchanged. The bench also measures the power into ``rfin``,
       and the sizing report prints it and the PAE it gives beside Pin.
     - The ngspice test of the bench holds Pin less the power into ``rfin``
       against the generator current squared times 50 ohm.
   * - R7
     - Two reasons of expected failures in ``tests/test_study_printed.py``
       named the wrong quantity (A1's error given as kappa's, and A2's
       relative error given as an angle).
     - Both reasons are corrected.
     - Tests that compute the figures each reason quotes.
   * - R8
     - The study note did not list that equation 18 as printed needs
       t - t1, nor that equation 70 (E8) has sin(phi) for sin(2 phi) and
       lacks the kappa^2 w0^2 V_DD^2 factor, that equation 33 holds only at
       beta = 0 and that equation 36 leaves out the -(1 - alpha) Ia cos
       term. The code's docstrings blamed the text conversion where the
       note called the same forms findings about the paper.
     - The note lists all four with the other findings, and the docstrings
       and the note say the same thing.
     - Strict expected failures and passing tests in
       ``tests/test_study_printed.py``, including a comparison of
       equations 33 and 36 with the solver, and run S3 of the study note.

Findings of the spiral work (issue 9)
=====================================

Drawing ``classe_l0`` and ``classe_l1`` and taking them through sign-off
found the points below. Each is mended or listed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Row
     - Finding
     - Mend
     - Test or run
   * - P1
     - The kit's ``inductor2`` PCell covers the whole IND octagon with one
       GatPoly:nofill shape, and the kit's deck refuses one over 400 um
       across (GFil.i). ``classe_l0`` is 513 um across.
     - ``SpiralInductor`` copies the PCell's cell for such a spiral and cuts
       its GatPoly:nofill into pieces with 1 um gaps, which hold no filler.
     - ``test_large_nofill_is_cut_under_gfil_i``, and the DRC of
       ``classe_l0`` in ``signoff run``.
   * - P2
     - The kit's deck compares all four of ``w``, ``s``, ``d`` and ``nr_r``.
       A schematic off in any one, or without ``nr_r``, failed LVS in a
       probe. The substrate terminal needs a labelled tie in the top cell.
     - The netlist states all four from the primitive's fields, and each
       spiral cell holds a substrate tie labelled ``vss``.
     - ``test_netlist_states_the_extracted_parameters`` and LVS of both
       cells in ``signoff run``.
   * - P3
     - Magic finds 243 fF for ``classe_l0``, almost all of it area
       capacitance. The fringe of the turns' outline adds about half as much
       again by the kit's own coefficients.
     - The own extraction counts the fringe on the outline of the band of
       turns, so it holds 375 fF with the rest of the cell (run X2).
     - ``test_spiral_capacitance_against_hand_calculation`` and the ``pex``
       check of ``signoff run``.
   * - P4
     - The partial-inductance sum of the one-turn ``classe_l1`` is 16.5%
       under the Wheeler value, outside the 10% that the plan asks for.
       ``classe_l0`` is 6.9% under.
     - Wheeler, not the partial sum, is off for one turn (row T7 of the
       third review), and the model takes the circular ring for it.
     - ``tests/test_study_partial.py``, row ``welgen:cell:spiral_check`` of
       ``signoff/pending``.
   * - P5
     - The sizing search counted the leads inside the spiral's DC
       resistance, while sign-off puts them in the extraction on top of the
       model's resistance. At typical ``classe_l0`` is charged 4.366 ohm
       plus 0.244 ohm of leads against 4.398 ohm in the search.
     - None yet. The next sizing run takes the spirals from the primitive.
     - Figures in ``doc/cells/spirals.md``.
   * - P6
     - With 2 um buses the extracted switch conducted 7.58% less than its
       schematic at ``fast_cold`` (gate at ``vlo``, 10 mV across).
     - Drains are strapped on Metal1 to Metal3 with 10 um buses, which
       gives 2.24%, 1.19% and 4.02% at the three corners.
     - ``make wiring`` and ``tests/test_benches_wiring.py``
       (``doc/cells/classe_switch.md``).
   * - P7
     - The own LU.b and wide-line spacing checks had no planted fault on a
       built cell.
     - ``ring_clearance_wide`` moves the switch's ring 4.5 um out, which
       leaves N+ 20.5 um from a tie, and ``ring_clearance_narrow`` moves it
       to 0.2 um, which leaves 0.495 um beside the source bus under M1.f.
     - Both are faults of ``signoff run`` with ``make check``, and
       ``tests/test_rule_checks.py`` holds drawn cases at each limit.

Gate drive (issue 15)
=====================

The gate drive of ``classe_base`` is built from ``RppdResistor``, ``MosArray``
and ``CmimArray``: the bias cell ``classe_bias``, the bias resistor
``classe_rb`` and the clamp ``classe_clamp``, with a second control input
``pd``. Its testbench ``welgen.classe.drive`` (now ``welgen.benches.drive``) ran at the three corners and the
five crossings (run D1 of ``doc/cells/gate_drive.md``). The review cases of
the gate drive and what the work found are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Row
     - Finding
     - Mend
     - Test or run
   * - G1
     - A clamp driven from ``vdd`` is too weak and rectifies the LO (326 uA
       at ``slow_hot`` in the review), and one whose gate follows the LO
       leaks 1.8 to 19 uA.
     - The 60 um ``sg13_lv_nmos`` clamp is driven by ``pd`` at ``vlo``, the
       complement of ``en`` from the 1.2 V domain. The power-down current
       is 10.9 to 46.8 nA over the eight conditions.
     - ``make drive`` (run D1), ``test_powerdown_with_lo_running``.
   * - G2
     - A signed sum of pin currents hides leakage, because the rectified LO
       pushes current out through ``en``.
     - ``welgen.measure.gate.powerdown_current`` sums magnitudes.
     - ``test_pin_currents_add_as_magnitudes`` (+140 nA and -54 nA give
       194 nA).
   * - GD1
     - The mean of the sampled pin current read up to 150 nA for a pin with
       no DC path, against mA at the LO edges, and it changed with the
       solver's tolerance.
     - Each pin current is read from a charge counter that ngspice
       integrates, at ``reltol=1e-5``.
     - ``test_powerdown_counters_match_the_operating_point`` (an operating
       point of the same circuit), and the ``rfin`` floor of 0.39 nA at
       most in run D1.
   * - GD2
     - With ``en`` low the gate's rectified current left through the feed
       and ``en`` (178 nA at ``slow_hot`` in an exploratory run).
     - A keeper driven by ``pd`` holds the bias node at ``vss``, so the
       current returns inside the block (up to 31 nA out of ``en`` remain).
     - Run D1.
   * - GD3
     - The ideal bias of the sizing point, 0.838 ``vlo``, is 1.106 V at
       ``fast_cold`` and leaves the gate's low level over the threshold.
     - The replica gives 0.89 V there, which gains 7.3 points of PAE at
       ``fast_cold`` and costs 0.56 points at ``slow_hot`` against the
       ideal bias with the straight LO.
     - Cost table of run D1, ``test_drawn_drive_costs_under_a_point_at_slow_hot``.
   * - GD4
     - At ``fast_hot_high`` the gate's low level is 15 mV over the
       threshold.
     - None yet. The next sizing run sets the feed and replica.
     - Row ``welgen:case:gate_low_fast_hot_high`` of ``signoff/pending``.
   * - GD5
     - The bias cell's output resistance adds to the bias resistor, so the
       gate's time constant at ``slow_hot`` is 1.24 times the estimate
       that the sizing bench sets its windows from. Bias settling takes
       225 ns there.
     - The sizing bench takes the longer time constant with the drawn
       cells (``GateCells.time_constant``). The enable row is judged by the
       block's enable bench.
     - ``test_sizing_deck_straight_and_drawn``, row
       ``welgen:case:bias_settling``.
   * - GD6
     - The kit's model cards give ``sg13_hv_nmos`` a drain-bulk limit of
       1.6 V, under the 2.0 V of the switch peak rows, and ``sg13_lv_nmos``
       1.6 V from drain to source and gate. The clamp's drain reaches
       1.53 V.
     - The clamp is held to the 1.6 V of its model card. The switch's
       limit is read, not resolved.
     - Run D1, row ``welgen:case:switch_drain_bulk_soa``.
   * - GD7
     - ``MosArray`` leaves the gates of fingers under 0.3 um apart from its
       poly bar, and the drain strap of a finger under about 0.36 um is
       under M1.d (found while drawing ``CurrentMirror``).
     - None. No cell draws such fingers.
     - Strict expected failures in ``tests/test_primitives.py``, row
       ``welgen:cell:mos_array_narrow``.

Gate drive change (issue 21)
============================

A review of the gate drive as built found four faults (K1 to K4), and the
cascoded clamp that was first proposed for K1 failed its own review (C1 and
C2). The block now makes the complement of ``en`` itself, with the enable
inverter ``classe_inv`` on a new always-on supply pin ``vlo``, keeps the
single 60 um thin-oxide clamp, and states the LO's interface: duty 0.38 to
0.42, running whenever ``en`` is high. The gate drive testbench runs every
state of that interface and the LO stops outside it, and prints every MOS
device's worst voltages against the limits of its model card (runs D3 and D4
of ``doc/cells/gate_drive.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Row
     - Finding
     - Mend
     - Test or run
   * - K1
     - After the LO stops with ``en`` high and restarts, the gate (the
       clamp's drain) peaks at 1.75 to 1.90 V, over the 1.6 V of the
       thin-oxide card.
     - The interface rules the state out: the LO runs whenever ``en`` is
       high. The testbench still runs a 400 ns stop, which gives 1.642 to
       1.900 V (1.833 V at ``typical``), for the datasheet.
     - Run D3, outside-interface table and the margin table's outside
       columns.
   * - K2
     - A shorter LO high time raises the gate's peak (1.590 V at duty 0.35
       and 1.636 V at 0.30 at ``fast_hot_high``).
     - The LO's duty at ``rfin`` is stated as 0.38 to 0.42. At duty 0.38
       the clamp's drain reaches 1.546 V at ``fast_hot_high``, 54 mV under
       its card.
     - Run D3, steady states at duty 0.38, 0.40 and 0.42, which fail the
       run when a device passes its card.
   * - K3
     - The LO held high for a few nanoseconds with ``en`` high drives the
       drain to 1.91 V at ``fast_cold``.
     - Ruled out by the interface as K1. The testbench holds the LO high
       for 1.25 to 7.5 ns and restarts it one whole low time later. The
       drain then reaches 1.959 V at ``fast_cold`` (hold 5 ns), and
       1.954 V with the review's 3.75 ns, where the review read 1.910 V
       with another restart. The switch's drain to bulk is then 0.36 V
       over the 1.6 V of its card.
     - Run D3, outside-interface table, row
       ``welgen:case:switch_drain_bulk_soa`` of ``signoff/pending``.
   * - K4
     - ``en`` and ``pd`` both low with the LO running draws 117 uA to
       2.9 mA from ``vdd``.
     - ``pd`` is no longer a port. ``classe_inv`` on ``vlo`` makes it from
       ``en``, and the power-down current counts ``vlo``. It is 9.5 to
       45.8 nA over the eight conditions with the LO running (run D3), and
       10.2 to 49.2 nA with the gate drive cells extracted (run D4).
     - Runs D3 and D4, ``test_powerdown_with_lo_running``,
       ``test_powerdown_counters_match_the_operating_point``.
   * - C1
     - No thin-oxide cascode clamp meets the power-down row at
       ``fast_hot_high`` (110.5 nA at best), because its gate leakage
       into ``vlo`` is four times the single clamp's.
     - The single 60 um clamp is kept, driven by the inverter. Its gate
       current is the largest part of the ``vlo`` current (24.4 nA of the
       45.8 nA at ``fast_hot_high``).
     - Run D3, power-down table.
   * - C2
     - The cascode costs 0.66 to 4.76 points of PAE at ``slow_hot`` against
       the single clamp's 19.16% at the stand-in point.
     - As C1. With the inverter the drawn drive gives 19.17% at ``slow_hot``
       against 19.72% with the ideal drive at the stand-in point.
     - Cost table of run D3,
       ``test_drawn_drive_costs_under_a_point_at_slow_hot``.
   * - ID1
     - With ``en`` low the LO couples through the clamp's drain capacitance
       into ``pd``, which the inverter's pmos holds only to 1.389 V at
       ``fast_hot_high``, 69 mV over ``vlo``. With ``en`` high ``pd`` dips
       to -0.22 V, so the inverter's VGD and VDS reach 1.539 V.
     - None needed. Both stay under the 1.6 V of the thin-oxide card, with
       the least margin 61 mV in run D3 and 49 mV (1.551 V) with the cells
       extracted in run D4.
     - Margin tables of runs D3 and D4.
   * - ID2
     - The bias now settles to 10% in up to 280 ns at ``slow_hot``, where
       run D1 read 225 ns. Run D1 started the LO 5 ns before ``en``, and the
       runs now start it 15 ns before, as the interface asks. The new
       figures are close to ln 10 times the fitted time constant (273 ns
       for 118.7 ns at ``slow_hot``, 216 ns for 93.8 ns at ``typical``), as
       a first-order settling gives. The cause of D1's shorter figures was
       not traced.
     - None yet. The enable row is judged on the output envelope by the
       block's enable bench.
     - Run D3, row ``welgen:case:bias_settling``.

Third review (issue 22)
=======================

A review of the spirals' own extraction, the gate measurements, the own LU.b
check and the spiral model, as they landed with the spirals and the gate
drive, found the faults below. Each is mended in the product, and each case
that showed it is kept as a test.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Row
     - Finding
     - Mend
     - Test or run
   * - T1
     - The capacitance across each spiral counted the overlaps where TopVia2
       joins TopMetal1 to TopMetal2 (each lead's landing on the inner turn
       and both ends of each underpass), which are one conductor. A spiral
       of w 10 um, s 5 um, d 180 um and 3 turns held 15.56 fF across where
       7.78 fF is right, and ``classe_l0`` 43.1 fF where 22.8 fF is right.
       The test's own calculation counted the same overlaps.
     - Every overlap that touches TopVia2 is left off the plates, and the
       substrate term keeps the whole overlap. The extraction fails unless
       TopVia2 touches exactly 2n overlaps of n turns (none for one turn).
       The test computes the plates from the drawn layout.
     - ``test_spiral_capacitance_against_hand_calculation``,
       ``test_capacitance_across_leaves_out_the_vias``,
       ``test_joints_other_than_the_drawing_fail``; run X1 of
       ``doc/cells/spirals.md`` (22.80 fF across ``classe_l0``).
   * - T2
     - The PCell's 2 um pin boxes lie under the top-level port boxes, which
       Magic's netlist of the rest already charges, so 0.91 fF of
       ``classe_l1`` and 1.66 fF of ``classe_l0`` were counted twice.
     - The rest's metal, and the spiral's edges on or inside it, are taken
       off the spiral's capacitance.
     - ``test_metal_of_the_rest_is_not_charged_twice``; run X1.
   * - T3
     - Closing the band over s/2 + 0.1 um merged the two TopMetal2 leads of
       a single turn, which dropped 62 um of lead edge (1.93 fF) of
       ``classe_l1``.
     - A single turn's TopMetal2 leads are added to the band after the
       closing.
     - ``test_single_turn_keeps_the_edges_of_both_leads``; run X1.
   * - T4
     - The ``powerdown`` command of ``welgen.measure.gate`` took the mean of
       the sampled pin currents, which the gate drive note rejects, and
       exited 0. The review read 79.44 nA where the counters give 30.84 nA.
       On the ``slow_hot`` waves of run D3 it read 31.45 nA against the
       counters' 22.04 nA, with ``rfin`` at -9.88 nA where its counter reads
       +0.05 nA.
     - The command reads each pin's charge counter over whole periods, as
       the testbench does, needs exactly ``vdd``, ``vlo``, ``rfin`` and
       ``en``, and refuses a current column. The sampled mean is removed.
     - ``test_powerdown_command_reads_the_counters``,
       ``test_powerdown_command_takes_the_larger_run``,
       ``test_powerdown_command_refuses_bad_input``.
   * - T5
     - Bias settling took the mean of the last 10 periods as the settled
       value with no drift check. A gate rising as 0.7 V (1 - exp(-t /
       100 ns)) over 120 periods read 188.975 ns against 230.3 ns, and the
       gate bias refuses the same wave (drift 10.4%).
     - Settling takes its settled value through the gate bias's two windows
       and its 1% drift rule, with the bias time constant, and refuses an
       unsettled gate.
     - ``test_slow_rise_that_has_not_settled_fails``,
       ``test_settling_takes_the_drift_rule_at_its_limit``,
       ``test_late_periods_out_of_the_band_fail_though_their_mean_holds``.
       Run D5 of ``doc/cells/gate_drive.md`` settles in every condition.
   * - T6
     - The own LU.b check failed five of twelve compared cases near 20 um
       that the kit's deck passed. The deck flags an N+ shape only when the
       whole shape stays clear of its grown ties, while the check judges
       every point. The deck's 40 octagon steps of 0.5 um reach 21.661 um
       from a 1 um tie's corner at 22.6 degrees and 20.025 um on the
       diagonal, and the check's comment had put the excess on the
       diagonals.
     - The check stays stricter, as the rule's text and the specification
       read. Its report and the README say so, and the comment gives the
       deck's reach as run LU-K2 measured it. The difference is listed as
       ``welgen:check:latchup_stricter``.
     - Six controls in ``tests/cases/latchup_controls.toml`` with our
       verdict and the deck's (run LU-K1), among them two at the distances
       of the kit's regression case; ``test_latchup_controls_kit_deck``
       runs the deck on them in ``make test``; ``test_kit_deck_growth_reach``.
   * - T7
     - Wheeler's expression is off for a single turn. It gives 0.1287 nH
       for ``classe_l1`` at d = 58.03 um, where the partial sum gives
       0.1074 nH and the circular ring 0.1099 nH.
     - A single turn takes Grover's circular ring, L = mu0 R (ln(8R/g) - 2)
       with R = (d + w)/2 and g = 0.2235 (w + t), in ``welgen.study.spiral``
       and ``models/inductor2.lib``. Two or more turns keep Wheeler.
       ``classe_l1`` is drawn for the point's 0.1287 nH with it, at
       d = 66.17 um, where the partial sum gives 0.1263 nH.
     - ``test_classe_base_within_ten_percent``,
       ``test_single_turn_within_ten_percent`` on three other single turns,
       ``test_model_inductance_follows_spiral_py``; row
       ``welgen:cell:spiral_check``.
   * - T8
     - The larger single turn has 10% more series resistance, and the base
       point of the sizing search now simulates at 15.297% PAE at
       ``slow_hot`` against its reported 15.337%. ``pytest.approx``'s
       default absolute tolerance of 1e-12 had let the old test of L1 pass
       within about 1%.
     - The sizing search of issue 23 (run P4) sizes with the changed model,
       and the chosen points simulate as reported. The spiral tests compare
       inductances with no absolute tolerance.
     - ``test_chosen_point_simulates_as_reported``, which was a strict
       expected failure for ``classe_base`` until run P6.

Sizing again (issue 23)
=======================

The sizing search runs the drawn gate drive of each point with the LO
straight to the coupling MIM, searches the network's element values between
bounds from the circuit, takes its strategy from the ``cma`` package, and
holds the gate's low level under the switch's threshold at the three corners
and the five crossings. Its six searches (run P4 of ``doc/study/classe.md``)
and their corner checks (runs P5 and P6) gave the points that every cell of
both designs is now drawn from.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Row
     - Finding
     - Mend
     - Test or run
   * - Z1
     - The base network tied to the design equations could not leave the
       class-E family. With free element values and the drawn drive its
       three seeds reach 23.72 to 24.45% PAE at ``slow_hot``, against
       15.34% before.
     - The corner checks, faults and report were run on the searches of
       P4 (runs P5 and P6). The chosen points hold every check at 23.04%
       (base) and 23.71% (bypass) PAE at ``slow_hot``.
     - Runs P4 to P6, row ``classe_*:spec:pae``.
   * - Z2
     - The three seeds of the bypass network lie 1.29 points of PAE apart
       after 1000 runs each, more than the 1 point that shows a budget long
       enough.
     - Resuming P3's bypass searches toward 2000 runs (run P3x) was
       stopped for Z4. In run P4 the seeds lie within 0.63 points (bypass)
       and 0.93 points (base) after 1000 runs each.
     - Runs P3x and P4.
   * - Z3
     - Starting ``make sizing`` while a search of ``make -j7`` was writing
       its last runs made it start that search again, and the new start
       emptied the archive of bypass seed 1.
     - A search without ``--resume`` now refuses an archive that holds runs,
       so a second start fails and leaves the first one's archive whole.
     - ``test_second_start_does_not_empty_an_archive``; run P3 (bypass
       seed 1 gives only its best PAE, 24.49%).
   * - Z4
     - The search held the gate's low level at ``slow_hot`` alone. Base
       seed 3's best point of P3 put it 122 mV over the switch's threshold at
       ``fast_hot_high`` (0.608 V against 0.486 V), because the bias cell's
       output rises further over the threshold at the hot fast crossings.
     - The search finds the bias cell's output at all eight conditions,
       estimates the level from it, simulates a short run at the two worst,
       and charges each condition's level over its threshold less 22 mV.
     - ``test_gate_penalty_sums_every_corner_past_the_margin``,
       ``test_gate_deck_cuts_the_run_to_its_periods``; runs P4-pilot and P4.
   * - Z5
     - The corner checks ran three corners and four MIM crossings of our own,
       not the plan's five crossings, had no enable run for a point with a
       drawn bias cell, and printed no harmonics in dBc, t90 or transient
       peak. The spirals' resistance was known only at the three corners.
     - The checks run the three corners and the five crossings of
       ``welgen.benches.drive`` with an enable run each (t90 from ``en`` at
       half ``vlo``, the run's greatest drain, the gate's time constant),
       print H2 and H3 in dBc and the power into ``rfin``, judge
       ``enable_time`` and ``vswitch_peak_transient``, and run both faults at
       every one. The enable deck takes the drawn cells.
     - ``test_envelope_time_of_an_rc_envelope`` (hand calculation),
       ``test_harmonics_of_a_square_wave``,
       ``test_output_power_of_a_rectangular_wave``,
       ``test_enable_figures_of_known_envelopes``,
       ``test_every_check_corner_has_a_deck``,
       ``test_bias_time_bounds_an_enable_run`` (no longer an expected
       failure); run P6.
   * - Z6
     - No point of P4's best four per search held every check (run P5): the
       full bench read the gate's level up to 4.9 mV over the search's short
       run, Pout at ``slow_bcs`` was 0.17 to 0.33 dB under ``slow_hot``, and
       the bias time estimate was short of the fitted time constant for bias
       cells of high output resistance (t90 up to 206.2 ns).
     - The report takes its candidates with 0.35 dB of Pout and 6 mV of gate
       level to spare at the search corner, six per search. Run P6 found 14
       of 18 (base) and 12 of 18 (bypass) that hold; those that miss are all
       of seed 2, on ``enable_time``. The short estimate stays listed
       (``welgen:study:sizing_bias_time``).
     - ``test_drawable_keeps_its_pout_margin``,
       ``test_drawable_holds_the_gate_at_every_corner_in_both_orders``,
       ``test_drawable_refuses_a_bias_cell_without_gate_levels``; runs P5
       and P6.
   * - Z7
     - The first report of the checks wrote ``np.float64(...)`` into the
       generated ``welgen/blocks/sizing.py``, which would not import.
     - The checks' figures are plain floats.
     - ``test_plain_figures_are_python_floats``.
   * - Z8
     - Every candidate turns on above ``vdd`` (1.02 to 1.28 ``vdd``), so the
       report's preference for the lower turn-on within 1 point of PAE
       picks a point that is no nearer zero-voltage switching, at a cost of
       0.80 points in ``classe_base`` (with 2.0 dB more Pout margin).
     - None. The rule is kept as written; the cost is in the study note.
     - Run P6, section Corner checks and the chosen points of
       ``doc/study/classe.md``.
   * - Z9
     - The comparison of the strategies rested on one seed of ours, run with
       the score of P3.
     - Run P8 ran two seeds of ours with the score of P4 at 1000 runs:
       21.61% and 22.56% against cma's 23.09% to 24.02%. Cma stays, and
       ``make compare`` repeats the comparison in folders that the report
       does not read.
     - Run P8.
   * - Z10
     - A reading of the change before the stop found that the enable run's
       figures took a missing wave for a ``KeyError``, that the short gate
       run's correction and the choice of the two worst corners had no test
       of their own, that the envelope's least period count had no case at
       its limit, and that the enable and gate decks each edited the sizing
       deck with a loop of their own.
     - A missing wave is a ``BenchError``; the correction is
       ``bench.settled_low``; both decks use ``bench.edited``. The decks
       that the searches of P4 ran are unchanged.
     - ``test_enable_figures_refuse_a_missing_wave``,
       ``test_settled_low_moves_with_the_mean`` (hand calculation),
       ``test_settled_low_refuses_a_garbled_wave``,
       ``test_gate_levels_run_the_two_worst_estimates`` (both orders),
       ``test_envelope_time_period_count_at_its_limit``,
       ``test_edited_deck_needs_every_key``.

Blocks on the schematic (issue 24)
==================================

Both blocks are written as netlists from their cells, and the rf, enable and
powerdown benches run in ``signoff run`` on the schematic at the three
corners, with the pae row over 5 mismatch samples and both circuit faults as
``[[fault]]`` patches. The runs are named in ``doc/cells/blocks.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Row
     - Finding
     - Mend
     - Test or run
   * - S1
     - The clamp rule rounded the 24.8 um that the 1.81 pF coupling MIM of
       ``classe_bypass`` asks to 20 um, and its block drew 597 nA with en
       low and the LO running at ``slow_hot`` (gate up to 0.54 V).
     - The rule rounds up to the next even finger count. The base clamp
       stays 40 um and the bypass clamp was 30 um (row S7): 34.8 nA at
       ``slow_hot`` and 85.9 nA at ``fast_hot_low``. The bypass point of
       run P6 gives 23.60% at ``slow_hot`` on the sizing bench with it,
       against the reported 23.71%.
     - Run B0, B1, B2; ``test_clamp_scales_with_the_coupling_mim`` (cases
       just under and over a pair), strict xfail of
       ``test_chosen_point_simulates_as_reported[classe_bypass]``.
   * - S2
     - The locked pae row carries ``samples = 5``, and signoff judges such a
       row over the samples at the typical corner alone, so PAE at
       ``slow_hot`` gated nothing.
     - Each design has our own row ``pae_corners`` with the same limit at
       the three corners. The locked row is unchanged.
     - Run B1.
   * - S3
     - The rf deck's first gap between its windows was 1.25 times an
       estimate of the bias time constant that leaves out the bias cell's
       output resistance: 85 ns against 82.6 ns fitted on the bypass enable
       run at ``slow_hot`` (B1).
     - The margin is 1.6, so the gap is 44 periods (110 ns).
     - Run B1; ``test_rf_windows_are_a_time_constant_apart``.
   * - S4
     - From the operating point the gate's mean still moved 0.63% over one
       gap after 30 periods, inside the settling rule but close to it.
     - The rf bench waits out one more gap before its first window.
     - Runs B0 and B1 (drifts in ``doc/cells/blocks.md``).
   * - S5
     - An operating point of the powerdown deck with its charge counters in
       place has a singular matrix at each counter node.
     - The rfin-low figure is the transient's own operating point, read
       from the wave's first sample.
     - ``test_powerdown_refuses_a_run_that_misses_its_operating_point``;
       run B1 against run D8 (10.42 and 10.49 nA at typical).
   * - S6
     - In ``classe_base`` the half switch leaves Pout at -3.93 dBm at
       ``slow_hot``, 0.07 dB over the pout row, so that row misses it.
     - The fault names ``pae_corners``, which it takes to 19.82%. The
       bypass fault names pout (-5.81 dBm). ``c0_missing`` is caught by no
       row and is listed in ``signoff/pending`` with its figures.
     - Runs B1 and F1.
   * - S7
     - At ff, 85 C with wcs passives ``classe_bypass`` drew 127 nA in
       power-down. Its 30 um clamp let the gate reach 0.35 V.
     - Every clamp is at least 40 um, and the block draws 38.4 nA.
     - Runs B4 to B6; ``test_clamp_keeps_its_least_width``.
   * - S8
     - ``classe_bypass`` gave -4.03 dBm at ``slow_bcs`` at LO duty 0.38
       (-4.14 dBm with its cells extracted).
     - The switch has four fingers more (340 um): -3.78 dBm, and -3.90 dBm
       extracted.
     - Runs B12, B13, B15 to B17; ``make crossings``.
