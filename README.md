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
range a V-to-I converter turns VTUNE into a current that sets PD through a
replica of the pull-down and, scaled, the weak SB bias, so the frequency
follows a current that rises linearly with VTUNE. The datasheet gives
the ports, the operation and the figures, and doc/layout.rst the drawn ring
core.

## Results

The datasheet (doc/datasheet.rst) is the IP's reference manual. Its results
table gives every row with its limit, least, typical and greatest figure
over the corners, the case that sets it and the netlist that made it, all
from one whole run of `.ci/run` (`make check`) on a clean clone of commit
9f6aa14 on 2026-12-26. Every row simulates the ring core as drawn and
extracted (layout/ring_core.tcl, capacitance only) with the other leaves
from their schematics, in ngspice at the five corners of the limits file
and, where a row asks for it, eight fixed-seed mismatch samples at tt. The
row model compares the Verilog-A model (model/oliro.va) with the same
transistors. The run ended in SIGNOFF OPEN for signoff/oliro.toml, where only
the row model fails, and in SIGNOFF PASS for signoff/oliro_core.toml. Only
SIGNOFF PASS is signed off.

| Row | Limit | Worst figure in that run | Status |
|---|---|---|---|
| function_tt, function | 6 rises | 6 at every corner | met |
| high_top, high_top_core | 250 MHz min | 266 MHz (ss_hot) | met |
| low_bottom, low_bottom_swing | 20 MHz max, 90 % min | 4.93 MHz, 99.5 % (ff_hot) | met |
| overlap | 1.1 min | 1.17 (ss_cold) | met |
| push | 1 % max | 0.391 % (ss_hot, high range, 1.3 V) | met |
| ripple | 1 % max | 0.163 % (ss_cold, low range, 0.4 V) | met |
| ldo_pm | 50 deg min | 72.7 deg (tt) | met |
| startup | 500 ns max | 69.0 ns (ss_cold, low range) | met |
| power | 1.5 mW max | 0.522 mW (tt) | met |
| model | 3 % max | 5.14 % (ss_cold, low range, 0.44 V) | missed, pending after three recorded attempts |
| duty (stretch) | 47 % to 53 % | 58.4 % (ff_hot, low range, 0.4 V) | missed, gates nothing |
| phase_noise (stretch) | -100 dBc/Hz max | -95.2 dBc/Hz (tt), an estimate from .noise | missed, gates nothing |

The mismatch rows and the project's own rows (range_switch, tune_settle,
clk_clean_start, rail_floor, ldo_gm, ldo_method, ldo_sweep_pm, ldo_sweep_gm
and model_top) are met, with their figures in the datasheet. The model
misses 3 % only at the cold corners (4.09 % at ff_cold, 1.33 % to 1.51 % at
the other three), where the low range bends within 20 mV near 0.66 V, which
eight fit points cannot follow (see the design failures). Both planted
circuit faults are caught: the secondary wrap-around pairs left uncrossed
turn function_tt from met to failed, and the SB diode drawn four times too
wide drops the model's high-range top to 218 MHz, failing model_top. The
planted layout fault (one secondary pair drawn uncrossed) turns lvs of
oliro_core from pass to fail. signoff/pending lists every item still open. `make crossings`, run once outside the check on the
circuit of that commit, found every block working at the twelve crossings
of the specification's ranges (doc/crossings.rst), with the stretch row duty
missed there as at ff_hot.

That whole run took 27.7 minutes on 8 cores and 161.2 CPU minutes (user
160.7, system 0.5, as bash's `time` reports them for `.ci/run`, which adds
only the package step to `make check`). The last whole run, on a clean clone
of commit 145be5f, which differs from 9f6aa14 only in documents and in two
helper procedures of the fits, gave the same value for every row and took 26.6 minutes
and 154.1 CPU minutes (user 153.6, system 0.5), inside the budget of 180 CPU
minutes and 30 minutes. By the wall time of their one-core runs summed, the costliest
benches were ripple (26.8 minutes over 20 runs), ldo (18.4 over 5), the
model bench (18.1 over 5 corners, each running its two staircases at once),
push (14.8 over 20), settle and osc (13.2 each), switch (12.2) and func
(12.0), and the two planted circuit faults took 8.3 minutes (func at tt) and
2.7 minutes (the model bench at tt). Run length was cut without dropping a
row, corner or sample: push steps VDDA once within one run, ripple fits two
ripple periods and two ring cycles, the ldo bench runs at the two range ends
without searches, every window opens 0.3 us after EN or a step (0.12 us in
the model's staircase), because the ring, PD and SB settle within 0.15 us,
and startup alone runs at ngspice's default tolerance (see the design
failures, section Loose tolerance on the frequency benches).

## Use

Two commands cover normal use. The first runs the whole transistor-level
circuit at one point, and the second runs the tests and the whole sign-off:

```
make ring RANGE=1 VTUNE=0.85 CORNER=tt
make check
```

`make tune` sweeps VTUNE over one range, and `make push` and `make ripple`
run those benches at one point, all with the same three settings. `make
model CORNER=tt` runs the model bench at one corner and leaves the fitted
model card, oliro_fit.mod, and the compiled model in build/model/CORNER.
`make ripple-sweep` fits the model at every corner and runs it under 30 mVpp
of VDDA ripple from 10 kHz to 10 MHz beside the ripple bench, and writes
doc/ripple_sweep.rst and its plot. `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges and writes
doc/crossings.rst. `make layout` draws the ring core, checks DRC and LVS,
extracts it and runs `make ring` at VTUNE 1.3 V on the extracted core. `make
test` runs only the tests (`tclsh tests/run.tcl`, which ends with a line `N
passed, N failed`). After a whole run, `tclsh tools/datasheet.tcl build
"LABEL"` writes the datasheet's tables (doc/tables) and plots from that
run's build folder.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and mismatch sample and holds each figure to the limits in signoff/oliro.limits.toml. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending. |
| ngspice | every simulation, through signoff |
| OpenVAF | compiles model/oliro.va for ngspice (model bench, its test, the ripple sweep) |
| xschem | netlists of the leaf schematics, and the delay cell's picture (tools/plot_schematic.tcl, with rsvg-convert from librsvg2-bin, outside the check) |
| magic | the ring core layout (layout/ring_core.tcl), and through signoff its DRC and extraction |
| netgen, KLayout | LVS and the kit's DRC deck, through signoff; KLayout's Python module also draws doc/ring_core.png (tools/plot_layout.py) |
| tclsh (tcltest) | the extractor, the bench scripts, the fits, the datasheet generator and the tests |
| gnuplot | the plots of the datasheet and of the ripple sweep, outside the check |
| make | the targets above |

The SKY130 kit is read from $PDK_ROOT (sky130A). `.ci/run` installs make and
Tcl from Debian's packages and expects the EDA tools and the kit on the
machine.

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics (drawn, the source of every leaf netlist) and symbols, the top-level symbol oliro.sym, and xschemrc |
| spice | oliro.spice, the hand-written top level |
| model | oliro.va, the Verilog-A model |
| benches | the ngspice decks and their Tcl scripts, the model bench (model.tcl with stair.sp and reject.sp) among them |
| layout | ring_core.tcl, the Magic script of the ring core |
| tools | extract.tcl (period, phase and deviation extractor), fit.tcl (the model's fits), crossings.tcl, ripple_sweep.tcl, datasheet.tcl, plot_schematic.tcl, plot_layout.py |
| signoff | oliro.toml, oliro_core.toml (the extracted ring core), the locked limits files, pending |
| tests | extractor, fit, model and symbol tests; cases holds inputs written here, faults the planted faults |
| doc | datasheet.rst (with tables/, written by tools/datasheet.tcl), design_review.rst, failures.rst, layout.rst, crossings.rst and ripple_sweep.rst (each written by its script), and the plots |
