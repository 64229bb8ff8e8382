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

All figures below come from the schematic: the transistor-level circuit with
junction areas and estimated wire loads, simulated by ngspice through
`signoff sim signoff/oliro.toml BENCH --corner CORNER --samples 0`, one bench
at one corner, on the tree of this commit. No layout exists yet, so no figure
is from an extracted layout, and the Verilog-A model is not built.

| Row | Limit | tt | Worst corner seen | Bench |
|---|---|---|---|---|
| function_tt, function | 6 rises | 6 | 6 (ss_cold, ff_hot) | func |
| high_top | 250 MHz min | 487 MHz | 391 MHz (ss_hot) | osc, range 1, VTUNE 1.3 V |
| low_bottom | 20 MHz max | 0.82 MHz | 5.8 MHz (ff_hot) | osc, range 0, VTUNE 0.4 V |
| low_bottom_swing | 90 % min | 101 % | 100 % (ss_cold) | osc, range 0, VTUNE 0.4 V |
| overlap | 1.1 min | 15.9 | 1.58 (ff_hot) | overlap |
| push | 1 % max | 0.61 % | 0.35 % (ss_cold, range 1, 1.3 V) | push |
| ripple | 1 % max | 0.44 % | 0.23 % (ss_cold, range 1, 1.3 V) | ripple |
| ldo_pm | 50 deg min | 115 deg | 125 deg (ss_cold) | ldo |
| startup | 500 ns max | 72 ns | 102 ns (ss_cold) | startup |
| power | 1.5 mW max | 0.37 mW | typical corner only | power |
| phase_noise (stretch) | -100 dBc/Hz max | -116 dBc/Hz, an estimate | typical corner only | pnoise |
| duty (stretch) | 47 % to 53 % | 50.6 % to 54.0 % | 64 % (ss_cold, range 1, 0.4 V) | osc |
| range_switch | 5 of 5 | 5 | | switch |
| tune_settle | 200 ns max | 80 ns | 143 ns (ss_cold, range 0) | settle |

The worst-corner column holds only the corners that were run one at a time
while the design was brought up; `make check` runs every row at every corner
and mismatch sample, and signoff/pending lists each row that is not met there,
with its figure.

At the typical corner the ring oscillates at full swing in both ranges and its
frequency rises with VTUNE in both (func at tt: 0.90, 18.9, 42.8 and 56.2 MHz
in the low range, 3.5, 192, 400 and 489 MHz in the high range). Every row of
the table above is met at tt. The model row is not built, and the stretch row
duty is missed at tt in the high range at VTUNE 0.4 V (54.0 %).

CPU time of one run at tt, from the runs above: osc 23 s to 50 s, overlap
130 s, push 12 s to 210 s, ripple 4 s to 240 s, ldo about 10 min, power 3 min,
startup 60 s, func 4 min, pnoise 3 min, switch 4 min, settle 2 min.

## Use

Two commands cover normal use. The first runs the whole transistor-level
circuit at one point, and the second runs the tests and the whole sign-off:

```
make ring RANGE=1 VTUNE=0.85 CORNER=tt
make check
```

`make tune` sweeps VTUNE over one range, and `make push` and `make ripple` run
those benches at one point, all with the same three settings. `make test` runs
only the extractor and schematic tests (`tclsh tests/run.tcl`, which ends with
a line `N passed, N failed`).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and mismatch sample and holds each figure to the limits in signoff/oliro.limits.toml. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending. |
| ngspice | every simulation, through signoff |
| xschem | netlists of the leaf schematics |
| tclsh, tcllib | the extractor, the bench scripts, the schematic generator and the tests |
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
| tools | extract.tcl (period, phase and deviation extractor), schgen.tcl |
| signoff | oliro.toml, the locked oliro.limits.toml, pending |
| tests | extractor and schematic tests; cases holds inputs written here, faults the planted faults |
| doc | datasheet.rst, design_review.rst, failures.rst |
