# Switch cell classe_switch

`classe_switch` is the switch of `classe_base`. It is one `sg13_hv_nmos` of 450 um, drawn as 48 fingers of 9.375 um with L = 0.45 um by `MosArray`, and closed in a p+ substrate ring 0.8 um wide, 1 um from the device. The width is that of the chosen point of the sizing search (run P6 of `doc/study/classe.md`), in the even count of fingers nearest 10 um; the sizing bench simulated it as 45 fingers of 10 um. The cell is 44.34 by 35.035 um. Its schematic is the single instance `XM1 d g vss vss sg13_hv_nmos w=450u l=0.45u ng=48`, so the bulk is tied to the source and the ring.

## Ports

| Port | Metal | Shape |
|---|---|---|
| `d` | Metal2 | drain bus on top, 40.09 by 10 um, with Metal3 over it |
| `g` | Metal1 | gate bus between the fingers and the drain bus, 1 um wide |
| `vss` | Metal1 | lower side of the ring, which the source bus joins |

## Wiring

The drain path carried 17 to 25 mA rms at the earlier point of the sizing search, so we sized the straps and buses against the on-resistance of the switch:

- Sources and drains alternate on a finger pitch of 0.83 um, and both ends are sources.
- Every source is a Metal1 strap of 0.25 um down to a source bus 10 um high on Metal1, as wide as the drain bus. The bus runs on to the lower side of the ring across its full width.
- Every drain is a Metal1 strap of 0.25 um with Metal2 and Metal3 straps of 0.6 um over it, joined by a stacked Via1 and Via2 column along the whole finger. They rise past the gate bus to the drain bus of 40.09 by 10 um on Metal2 and Metal3.
- The Via2 array of the drain bus is spaced 0.3 um, because Via2 arrays larger than 3 x 3 need 0.29 um (Vn.b1).
- Sources stay on Metal1 alone, and Metal4 and above are left free for routing over the cell.

The chosen point's switch carries 6.54 mA rms at `slow_hot` in the sizing bench (run P6), about 0.27 mA rms in each of its 24 drain straps; the earlier point's 25 mA rms gave about 0.96 mA rms in each of 26. We did not check this against the kit's current-density limits.

## Shortfall at the corners

The requirement is that with the gate at `vlo` and 10 mV from drain to source, the extracted switch conducts at most 5% less DC current than its schematic. `make wiring` rebuilds the cell, extracts it with `signoff extract signoff/classe_base.toml classe_switch` (`parasitics = "rc"`) and runs `python -m welgen.benches.wiring`, which simulates both netlists at every corner of the specification and writes the table below. It takes a few seconds. The table is run W2, `make wiring` on the 450 um switch on 2026-12-25 at about 07:32 UTC (working tree committed as 3087a40); the 520 um switch of the earlier point gave 4.02% at `fast_cold`.

| Corner | Process, temperature, vlo | Schematic (mA) | Extracted (mA) | Shortfall (%) |
|---|---|---|---|---|
| typical | tt, 27 C, 1.2 V | 0.9805 | 0.9607 | 2.03 |
| slow_hot | ss, 85 C, 1.08 V | 0.5177 | 0.5121 | 1.08 |
| fast_cold | ff, -40 C, 1.32 V | 1.7956 | 1.7300 | 3.65 |

Each corner loads `cornerMOShv.lib` at `mos_tt`, `mos_ss` or `mos_ff`, with the RES and CAP corner libraries of the specification. The drain current is read in a 0 V source in series with `vss`, and it must agree with the current of the drain supply to 1 ppm. The shared runner `welgen.benches.ngspice.run_deck` reads a waveform, so the operating point is taken as the first sample of a 2 ns transient.

Note that Magic's resistance extraction uses one sheet table, the typical one of the kit's Magic technology (style `ngspice`: Metal1 110 mohm/sq, Metal2 to Metal5 88 mohm/sq, 17 ohm a contact, 9 ohm a via), at every corner. The RES corner moves only the kit's resistor models, and the cell holds none, so every row carries typical wiring:

- At `fast_cold` the kit's low-resistance table is lower throughout, so the figure there is pessimistic.
- At `slow_hot` on the 520 um switch we scaled every extracted wire resistor by 2.22, the largest ratio of the kit's high-resistance table to the typical one (Via1, 20 ohm against 9 ohm). The shortfall rose from 1.19% to 2.61%.

## Drawings tried

We ran the same command on throwaway builds of the 520 um cell. The drain-to-`vss` capacitance is the sum of the extracted wiring capacitors between `d` and `vss`. It adds to C0, whose value in the sizing point does not yet include it.

| Buses | Drain metals | Source metals | Shortfall at `fast_cold` (%) | Drain to `vss` wiring (fF) |
|---|---|---|---|---|
| 2 um | Metal1, Metal2 | Metal1 | 7.58 | 42.8 |
| 6 um | Metal1, Metal2 | Metal1 | 5.07 | 46.4 |
| 6 um | Metal1 to Metal3 | Metal1 | 4.54 | 51.9 |
| 10 um (drawn) | Metal1 to Metal3 | Metal1 | 4.02 | 55.7 |
| 20 um | Metal1 to Metal3 | Metal1 | 3.57 | 65.1 |
| 6 um | Metal1 to Metal3 | Metal1 to Metal3 | 3.82 | 249.2 |

The first row is the drawing before this change. Source straps on Metal2 and Metal3 run beside the drain straps at 0.24 um over every finger, which is why the last row costs about 200 fF for a fifth of a point. Wider buses gain little past 10 um, because the straps and the contacts of the PCell then carry most of the remaining resistance.
