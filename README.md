# OLIRO

OLIRO is a two-range clock VCO for the system PLL of a SKY130 microcontroller.
It covers 20 MHz to 250 MHz untrimmed while it shares a noisy 1.8 V rail
(VDDA, 1.62 V to 1.98 V) with the CPU core. RANGE selects the low or the high
half of the span, and VTUNE (0.4 V to 1.3 V) tunes within it, with frequency
rising with VTUNE in both ranges. The core is a four-stage differential ring
built on the dual-delay-loop technique, supplied at 1.3 V by its own LDO.

```
            VDDA ───────────────┬──────────────────────────┬──────────────┐
                                │                          │              │
 VREF ──► oliro_ldo ──► VRING (1.3 V) ──┬─────────────┐    │              │
 IBIAS ─► oliro_bias ─► NBIAS ──┘       │             │    │              │
 EN ───► oliro_kick ─► HOLD ──────────┐ │             │    │              │
 RANGE ─► oliro_tune ─► PD, SB ───────┤ │             │    │              │
 VTUNE ─┘                             ▼ ▼             │    │              │
                                 oliro_ring (4 cells) ├─► P4/N4 ─► oliro_d2s ─► CLK_OUT (50 fF)
                                 8 phases P1..N4      │
```

Each delay cell has an NMOS primary pair driven by the previous stage, PMOS
secondary inputs driven from two stages back through control PMOS devices
biased by SB, a cross-coupled PMOS latch and a series nfet_01v8_lvt pull-down
(gate PD). In the high range PD sits at VRING and VTUNE sets SB through an
NMOS-to-PMOS mirror. In the low range PD follows VTUNE and starves every cell,
while SB holds a weak bias. The datasheet gives the
ports, the operation and the figures.

## Results

Every figure below comes from the schematic: the transistor-level circuit
with junction areas and estimated wire loads, simulated by ngspice in one
whole run of `make check` (`signoff run signoff/oliro.toml`) on a clean clone,
at the five corners of the limits file and, where a row asks for it, eight
fixed-seed mismatch samples at tt. The table predates the drawn ring core.
Every row now simulates the extracted ring with the other leaves as
schematics, and doc/layout.rst gives the high-range top on the extracted core
(324.1 MHz at tt, 261.5 MHz at ss_hot). The Verilog-A model is not built.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt, function | 6 rises | 6 | 6 at every corner | met |
| high_top | 250 MHz min | 487 MHz | 390 MHz (ss_hot) | met |
| high_top_mm | 250 MHz min | | 467 MHz (tt, sample 1) | met |
| low_bottom | 20 MHz max | 0.82 MHz | 5.7 MHz (ff_hot) | met |
| low_bottom_swing | 90 % min | 101 % | 100 % (ss_cold) | met |
| low_bottom_mm, low_bottom_swing_mm | 20 MHz max, 90 % min | | 1.44 MHz, 101 % (tt) | met |
| overlap | 1.1 min | 15.8 | 1.59 (ff_hot) | met |
| overlap_mm | 1.1 min | | 13.3 (tt, sample 1) | met |
| push | 1 % max | 0.61 % | 12.9 % (ss_hot, high range, 0.4 V) | not met, pending |
| ripple | 1 % max | 0.42 % | 1.08 % (ss_cold, low range, 0.4 V) | not met, pending |
| ldo_pm | 50 deg min | 115 deg | 105 deg (ff_hot) | met |
| startup | 500 ns max | 72 ns | 106 ns (ss_cold, low range) | met |
| power | 1.5 mW max | 0.38 mW | typical corner only | met |
| model | 3 % max | | | not built, pending |
| duty (stretch) | 47 % to 53 % | 50.6 % to 54.0 % | 56.9 % (ff_hot, low range, 0.4 V) | missed, gates nothing |
| phase_noise (stretch) | -100 dBc/Hz max | -115.9 dBc/Hz, an estimate from .noise | typical corner only | met |
| range_switch (project) | 5 of 5 | 5 | 5 at every corner | met |
| tune_settle (project) | 200 ns max | 80 ns | 144 ns (ss_cold, low range) | met |
| ldo_method (project) | 5 deg max | 0.06 deg | typical corner only | met |

At the typical corner the ring oscillates at full swing in both ranges, with
one CLK_OUT pulse per ring cycle, and its frequency rises with VTUNE in both
(func at tt: 0.82, 19.0, 43.8 and 57.7 MHz in the low range, 3.5, 193, 399
and 487 MHz in the high range, at VTUNE 0.4, 0.7, 1.0 and 1.3 V). Every row
is met at tt except the model row, which is not built, and the stretch row
duty, missed at 54.0 % in the high range at VTUNE 0.4 V. Across the corners,
push misses in the high range at VTUNE 0.4 V (ss_hot and ff_cold) and ripple
in the low range at 0.4 V (ss_cold); both stand in signoff/pending with the
attempts made, and the planted fault (secondary wrap-around pairs left
uncrossed) turns function_tt from met to failed.

CPU time of one run at tt, from the same run (each run's ngspice time, on
one core): osc 7 s to 47 s, overlap 181 s, push 29 s to 223 s, ripple 4 s to
388 s, ldo 435 s, power 124 s, startup 46 s to 58 s, func 252 s, pnoise 79 s,
switch 358 s, settle 159 s to 242 s, ldo_check 17 s. All runs together took
286 CPU minutes, against a budget of 162. The whole `.ci/run` took 46 and
42 minutes in two runs on 8 cores (the spec check 35 to 38.5 minutes of it,
the planted fault 7 to 8 minutes), against the 30 minutes that CI aims at,
and the second ended in SIGNOFF OPEN with only the pending rows open.

## Use

Two commands cover normal use. The first runs the whole transistor-level
circuit at one point, and the second runs the tests and the whole sign-off:

```
make ring RANGE=1 VTUNE=0.85 CORNER=tt
make check
```

`make layout` draws the ring core, checks DRC and LVS, extracts it and runs
`make ring` at VTUNE 1.3 V on the extracted core. `make tune` sweeps VTUNE over one range, and `make push` and `make ripple` run
those benches at one point, all with the same three settings. `make test` runs
only the extractor and schematic tests (`tclsh tests/run.tcl`, which ends with
a line `N passed, N failed`).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and mismatch sample and holds each figure to the limits in signoff/oliro.limits.toml. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending. |
| ngspice | every simulation, through signoff |
| xschem | netlists of the leaf schematics |
| magic | the ring core layout (layout/ring_core.tcl), and through signoff its DRC and extraction |
| netgen, KLayout | LVS and the kit's DRC deck, through signoff; KLayout's Python module also draws doc/ring_core.png (tools/plot_layout.py) |
| tclsh (tcltest) | the extractor, the bench scripts, the schematic generator and the tests |
| gnuplot | the tuning plot of the datasheet (tools/plot_tuning.tcl), not needed by the tests |
| make | the targets above |

The SKY130 kit is read from $PDK_ROOT (sky130A). `.ci/run` installs make and
Tcl from Debian's packages and expects the EDA tools and the kit on the
machine.

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols, written by tools/schgen.tcl from the cell descriptions in xschem/src, and xschemrc |
| spice | oliro.spice, the hand-written top level |
| benches | the ngspice decks and their Tcl scripts |
| layout | ring_core.tcl, the Magic script of the ring core |
| tools | extract.tcl (period, phase and deviation extractor), schgen.tcl (schematics from the cell descriptions), plot_tuning.tcl, plot_layout.py |
| signoff | oliro.toml, oliro_core.toml (the extracted ring core), the locked limits files, pending |
| tests | extractor and schematic tests; cases holds inputs written here, faults the planted faults |
| doc | datasheet.rst, design_review.rst, failures.rst, layout.rst |
