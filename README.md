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
9a69c12 on 2026-12-26. Every row simulates the ring core as drawn and
extracted (layout/ring_core.tcl, capacitance only) with the other leaves
from their schematics, in ngspice at the five corners of the limits file
and, where a row asks for it, eight fixed-seed mismatch samples at tt. The
rows model, model_top, kvco_low and kvco_high come from the model bench,
which compares the Verilog-A model (model/oliro.va) with the same
transistors. The run ended in SIGNOFF PASS for signoff/oliro.toml and for
signoff/oliro_core.toml. Only SIGNOFF PASS is signed off.

| Row | Limit | Worst figure in that run | Status |
|---|---|---|---|
| function_tt, function | 6 rises | 6 at every corner | met |
| high_top, high_top_core | 250 MHz min | 268 MHz (ss_hot) | met |
| low_bottom, low_bottom_swing | 20 MHz max, 90 % min | 14.2 MHz (ff_hot), 100 % | met |
| overlap | 1.1 min | 1.31 (ff_cold) | met |
| push | 1 % max | 0.473 % (ff_cold, low range, 0.4 V); 0.381 % at reltol 1e-5 (signoff sim, outside the check) | met |
| ripple | 1 % max | 0.438 % (ss_cold, low range, 0.4 V); 0.619 % at reltol 1e-5 (signoff sim, outside the check) | met |
| ldo_pm | 50 deg min | 75.6 deg (ff_cold) | met |
| startup | 500 ns max | 76.3 ns (ss_cold, low range) | met |
| power | 1.5 mW max | 0.565 mW (tt) | met |
| model | 3 % max | 2.20 % (ss_hot, low range, 0.725 V) | met |
| kvco_low, kvco_high (project rows) | 3 max | 2.62 (ff_hot), 1.68 (ss_hot) | met |
| duty (stretch) | 47 % to 53 % | 47.0 % (ss_hot, high range, 0.4 V) | met at the five corners, missed at 5 of the 48 points of the crossings; gates nothing |
| phase_noise (stretch) | -100 dBc/Hz max | -98.8 dBc/Hz (tt), an estimate from .noise | missed, gates nothing |

The low range takes its current from a V-to-I converter, so its VCO gain
stays within a factor of 2.62 of its mean gain (199 MHz/V to 289 MHz/V over
the corners) between adjacent points of the model bench's staircase. The
mismatch rows and the project's other rows (range_switch, tune_settle,
clk_clean_start, rail_floor, ldo_gm, ldo_method, ldo_sweep_pm, ldo_sweep_gm
and model_top) are met, with their figures in the datasheet. Both planted
circuit faults are caught: the secondary wrap-around pairs left uncrossed
turn function_tt from met to failed, and the SB diode drawn four times too
wide drops the model's high-range top below 250 MHz, failing model_top. The
planted layout fault (one secondary pair drawn uncrossed) turns lvs of
oliro_core from pass to fail. signoff/pending lists every item still open:
the stretch rows phase_noise and duty (at the crossings), the model's
ripple answer, which misses the
converter's path at the low-range bottom, the quad redraw of the ring core
and the layouts of the other leaves. `make
crossings`, run once outside the check on the circuit of commit 4551ad1,
found every block working at the twelve crossings of the specification's
ranges (doc/crossings.rst). The overlap there is 1.16 at ff_cold_highrc,
where the converter's resistor is high, against 1.1 and the architecture's
target of 1.25, and the stretch row duty is missed at five of its 48 points
(46.5 % to 53.9 %).

The ripple and push figures at the low-range bottom depend on ngspice's
tolerance: at reltol 1e-5 the worst points read 0.619 % and 0.381 %
(datasheet, section Supply sensitivity).

That whole run took 27.8 minutes on 8 cores and 185.6 CPU minutes (user
184.4, system 1.2, as /usr/bin/time reports them for `.ci/run`, which adds
only the package step to `make check`); it ran without ../shared beside
the clone, so its lock check had nothing to compare. The last whole run,
on a clean clone of commit 15b1559 with ../shared beside it (the same
circuit, benches and tests, with the locked limits of the drawn LDO and
range selector copied), ended in SIGNOFF PASS for both configurations
with the lock check passed and the same results table, in 31.0 minutes
and 204.2 CPU minutes (user 203.0, system 1.2). That is over the
architecture's budget of 190 CPU minutes and 30 minutes, and the check is
not yet cut back inside it. The same check took 165.6 CPU minutes on
commit 4551ad1 earlier on 2026-12-26. The longest ripple point (ff_cold,
high range, 1.3 V) took 203 s on c333108 and 199 s on 9a69c12, run side
by side outside the check, against 166 s in the run on c333108 that the
architecture times, so the rise points to the machine's speed on that day
rather than to the netlist. Run length was cut once, without dropping a
row, corner or sample, when the converter's faster low range took the check to 192.2
CPU minutes: osc, ripple and func apply their point 100 ns after the
start, settle and switch open their windows 0.4 us after a step, and the
model's staircase counts five cycles a window after 0.12 us of settling
(see the design failures, section Run time of the whole check). Push steps
VDDA once within one run, ripple fits two ripple periods and two ring
cycles, the ldo bench runs at the two range ends without searches, and
startup alone runs at ngspice's default tolerance.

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
| patch | plants the netlist test's case in a copy of the top level |
| make | the targets above |

The SKY130 kit is read from $PDK_ROOT (sky130A). `.ci/run` installs make,
Tcl and patch (which the netlist test uses to plant its case) from Debian's
packages and expects the EDA tools and the kit on the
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
| tests | extractor, fit, model, symbol and netlist tests (the netlist test reads oliro down to its leaves for ideal elements and holds the ldo bench's loop-opened copy to it); cases holds inputs written here and the netlist test's planted case, faults the planted faults of the sign-off |
| doc | datasheet.rst (with tables/, written by tools/datasheet.tcl), design_review.rst, failures.rst, layout.rst, crossings.rst and ripple_sweep.rst (each written by its script), and the plots |
