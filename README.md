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
NMOS-to-PMOS mirror, beside a floor current mirrored from NBIAS. In the low
range PD follows VTUNE and starves every cell, while SB holds a weak bias
from the same NBIAS mirror, in a 5:2 ratio to the floor. The datasheet gives
the ports, the operation and the figures, and doc/layout.rst the drawn ring
core.

## Results

The figures below come from one whole run of `.ci/run` (`make check`) on a
clean clone, on 2026-12-25. Every row simulates the ring core as drawn and
extracted (layout/ring_core.tcl, capacitance only) with the other leaves from
their schematics, in ngspice at the five corners of the limits file and, where
a row asks for it, eight fixed-seed mismatch samples at tt. The Verilog-A
model is not built. The run ended in SIGNOFF OPEN for signoff/oliro.toml, with
only the pending rows ripple and model failing, and in SIGNOFF PASS for
signoff/oliro_core.toml. Only SIGNOFF PASS is signed off.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt, function | 6 rises | 6 | 6 at every corner | met |
| high_top | 250 MHz min | 329 MHz | 266 MHz (ss_hot) | met |
| high_top_core (oliro_core) | 250 MHz min | 329 MHz | 266 MHz (ss_hot) | met |
| high_top_mm | 250 MHz min | | 317 MHz (tt, sample 4) | met |
| low_bottom | 20 MHz max | 0.63 MHz | 4.9 MHz (ff_hot) | met |
| low_bottom_swing | 90 % min | 100 % | 99.5 % (ff_hot) | met |
| low_bottom_mm, low_bottom_swing_mm | 20 MHz max, 90 % min | | 1.05 MHz, 100 % (tt, sample 6) | met |
| overlap | 1.1 min | 1.37 | 1.17 (ss_cold) | met |
| overlap_mm | 1.1 min | | 1.36 (tt, sample 3) | met |
| push | 1 % max | 0.33 % | 0.39 % (ff_cold, low range, 0.4 V) | met |
| ripple | 1 % max | 0.18 % | 1.26 % (ss_cold, low range, 0.4 V) | not met, pending |
| ldo_pm | 50 deg min | 91.3 deg | 90.6 deg (ff_hot) | met |
| startup | 500 ns max | 64.6 ns | 89 ns (ss_cold, high range) | met |
| power | 1.5 mW max | 0.52 mW | typical corner only | met |
| model | 3 % max | | | not built, pending |
| duty (stretch) | 47 % to 53 % | | 58.4 % (ff_hot, low range, 0.4 V), 4 of 20 points outside | missed, gates nothing, pending |
| phase_noise (stretch) | -100 dBc/Hz max | -95.1 dBc/Hz, an estimate from .noise | typical corner only | missed, gates nothing, pending |
| range_switch (project) | 5 of 5 | 5 | 5 at every corner | met |
| tune_settle (project) | 200 ns max | 33.3 ns | 44.7 ns (ss_hot, low range) | met |
| clk_clean_start (project) | no edge | 0 | 0 at every corner | met |
| rail_floor (project) | -0.1 V min | -0.042 V | -0.045 V (ss_cold, low range) | met |
| ldo_gm (project) | 10 dB min | 24.3 dB | 17.5 dB (ss_cold) | met |
| ldo_sweep_pm, ldo_sweep_gm (project) | 50 deg, 10 dB min | 74.0 deg, 17.3 dB | 70.1 deg (ff_hot), 13.4 dB (ss_cold) | met |
| ldo_method (project) | 5 deg max | 0.45 deg | typical corner only | met |

The drawn core runs about a third slower than the schematic did with its
wire-load estimates at the top of the high range (329 MHz against 487 MHz at
tt), so high_top keeps 6 % of margin at ss_hot. The ripple row misses only at
the slow low-range bottom at ss_cold, where the extracted ring is more
sensitive to its rail than the schematic was (0.61 % there on the schematic
ring). The planted fault (secondary wrap-around pairs left uncrossed in the
schematic and the drawn core) turns function_tt from met to failed, and the
planted layout fault (one secondary pair drawn uncrossed) turns lvs of
oliro_core from pass to fail. doc/crossings.rst holds the crossings run
outside the check (make crossings) with its two findings, which stand on the
pending list.

The last whole `.ci/run` on a clean clone took 22.8 minutes on 8 cores and
120.7 CPU minutes (user 120.3, system 0.35, as bash's `time` reports them for
`.ci/run`, which adds only the package step to `make check`), inside the
budget of 150 CPU minutes and 30 minutes. The run before it, with the same
benches and figures, took 23.0 minutes and 120.4 CPU minutes. The most
expensive benches in that run, by the wall time of their one-core runs summed,
were ripple (23.7 minutes over 20 runs), push (13.5 over 20), ldo (12.5 over
5), settle (11.7 over 10) and func (10.9 over 5), and the planted fault took
8.1 minutes (func at tt on the faulty ring). Run length was cut without
dropping a row, corner or sample: push steps VDDA once within one run, ripple
fits two ripple periods and two ring cycles, the ldo bench runs at the two
range ends without searches, settle and switch end 0.3 us after their steps,
every window starts from a rough tuning curve on the slow side, and the
windows open 0.3 us after EN (osc, push, ripple, and func 0.1 us after its
step) or 0.3 us after a step (settle, switch; overlap 0.25 us after its RANGE
step), because in the raw files of the last whole run before this cut, read at
the slow, fast and typical corners in both ranges, the per-cycle ring
frequency and PD and SB settle within 0.15 us of EN and of a step. Two whole
runs before the windows were cut took 148.6 and 151.7 CPU minutes. startup
alone runs at ngspice's default tolerance (see the design failures, section
Loose tolerance on the frequency benches).

## Use

Two commands cover normal use. The first runs the whole transistor-level
circuit at one point, and the second runs the tests and the whole sign-off:

```
make ring RANGE=1 VTUNE=0.85 CORNER=tt
make check
```

`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges outside the check and writes doc/crossings.rst.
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
| tclsh (tcltest) | the extractor, the bench scripts, the datasheet generator and the tests |
| gnuplot | the tuning plot of the datasheet (tools/plot_tuning.tcl), not needed by the tests |
| make | the targets above |

The SKY130 kit is read from $PDK_ROOT (sky130A). `.ci/run` installs make and
Tcl from Debian's packages and expects the EDA tools and the kit on the
machine.

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics (drawn, the source of every leaf netlist) and symbols, the top-level symbol oliro.sym, and xschemrc |
| spice | oliro.spice, the hand-written top level |
| benches | the ngspice decks and their Tcl scripts |
| layout | ring_core.tcl, the Magic script of the ring core |
| tools | extract.tcl (period, phase and deviation extractor), crossings.tcl (make crossings), plot_tuning.tcl, plot_layout.py |
| signoff | oliro.toml, oliro_core.toml (the extracted ring core), the locked limits files, pending |
| tests | extractor and schematic tests; cases holds inputs written here, faults the planted faults |
| doc | datasheet.rst, design_review.rst, failures.rst, layout.rst, crossings.rst (written by tools/crossings.tcl) |
