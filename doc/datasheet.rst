OLIRO two-range clock VCO
=========================

OLIRO is a ring VCO for the system PLL of a SKY130 microcontroller. It runs
from the shared 1.8 V rail VDDA, regulates its own 1.3 V ring rail VRING, and
covers 20 MHz to 250 MHz in two ranges without trim. RANGE selects the range
and VTUNE tunes within it, and the frequency rises with VTUNE in both ranges,
so the PLL sees one gain sign. CLK_OUT is a CMOS clock on VDDA.

The core is a four-stage differential ring built on the dual-delay-loop
technique: each cell has an NMOS primary pair driven by the previous cell, a
PMOS secondary pair driven by the cell two stages back, and a cross-coupled
PMOS latch. A series low-threshold pull-down in every cell tunes the low
range, and the secondary path's bias tunes the high range. An LDO, a range
selector, an enable-and-kick circuit and a differential-to-CMOS converter
complete the macro.

::

   VDDA ──┬──────────────┬─────────────────────────┬─────────────┐
          │              │                         │             │
   VREF ──┼─► oliro_ldo ─┴─► VRING 1.3 V ─┬────────┼──────┐      │
   IBIAS ─┴─► oliro_bias ─► NBIAS ──┬─────┼────────┼──┐   │      │
   EN ─────► oliro_kick ─► HOLD ────┼─────┼──┐     │  │   │      │
   RANGE ──► oliro_tune ─► PD, SB ──┘     │  │     │  │   │      │
   VTUNE ──┘                              ▼  ▼     │  │   ▼      ▼
                                      oliro_ring ──┴──┴─► oliro_d2s ─► CLK_OUT
                                      4 cells, 8 phases  P4, N4        50 fF

OLIRO has no synthesized logic: its enable and kick sequencing is transistor
level in oliro_kick and is judged by the whole-circuit benches, so no
OpenROAD flow, Icarus reset test or logic fault applies.

Ports
-----

The top level is ``.subckt oliro VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT``
in spice/oliro.spice. xschem/oliro.sym places the macro in a schematic, with
its pins in the same order; its netlist includes spice/oliro.spice and the
leaf netlists that ``make netlists`` writes.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 1.62 V to 1.98 V
     - shared rail
   * - VSS
     - ground
     - 0 V
     -
   * - EN
     - input
     - CMOS on VDDA
     - high enables the macro, low powers it down
   * - RANGE
     - input
     - CMOS on VDDA
     - 0 selects the low range, 1 the high range
   * - VTUNE
     - input
     - 0.4 V to 1.3 V
     - tuning voltage, gate load only
   * - VREF
     - input
     - 1.2 V
     - reference from a bandgap, gate load only
   * - IBIAS
     - input
     - 10 uA into the pin
     - bias current, sunk by an NMOS diode through a switch driven by EN;
       at ss, -40 C and VDDA 1.62 V the pin rises above VDDA to take
       10 uA, so the source must drive it above VDDA there
   * - CLK_OUT
     - output
     - CMOS on VDDA
     - clock, rated for 50 fF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDDA
     - 1.62 V to 1.98 V, with 30 mVpp of ripple (judged at 1 MHz on the
       transistors, and from 10 kHz to 10 MHz on the model)
   * - Junction temperature
     - -40 C to 105 C
   * - Process
     - tt, ss and ff, with the kit's high resistance and capacitance at ss
       and low at ff
   * - VREF, IBIAS
     - 1.2 V and 10 uA, each through 1 kohm or its own compliance. At ss,
       -40 C and VDDA 1.62 V the pin rises above VDDA to take 10 uA (2.30 V
       from an ideal 10 uA source, in an .op of oliro_bias alone from its
       schematic at that corner, run once outside the check), so the source
       must drive it
       above VDDA there. From a source on VDDA the bias falls short at that
       corner, and push at the low range's bottom fails: with IBIAS from a
       pfet_01v8 mirror on VDDA (W 4 um, L 2 um, 10 uA reference) in place
       of the fixture's source, push in the low range at VTUNE 0.4 V is
       21.8 % at ss_cold and 0.43 % to 0.88 % at the other four corners
       (signoff sim of the push bench on the extracted ring core with the
       other leaves from their schematics, one run a corner, outside the
       check, on the circuit of commit c333108).
   * - VTUNE
     - 0.4 V to 1.3 V through 1 kohm
   * - CLK_OUT load
     - 50 fF

The five sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C),
ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 105 C).

Results
-------

Every figure below comes from one whole run of ``make check`` on a clean
clone, named in each caption. Each sign-off row is simulated in ngspice at
the five corners, on the ring core as drawn and extracted (capacitance only)
with the other leaves from their schematics, unless the Netlist column says
otherwise. Rows marked mismatch take eight fixed-seed samples at tt. Least
and Greatest span every corner and point of a row, Typical is the worst
value at tt, and Worst is the value that the row is judged on. Only SIGNOFF
PASS is signed off, and rows on the pending list (signoff/pending) are
printed with their best figure.

.. include:: tables/results.rst

The stretch rows duty and phase_noise gate nothing and are reported as
measured. duty is met at the five sign-off corners, with 47.0 % at ss_hot
at the high range's bottom, where the drawn core's phase bus sets the
ring's own crossings off 50 %, and missed at five of the 48 points of the
crossings (46.5 % to 53.9 %, page Crossings). phase_noise is missed (-98.8 dBc/Hz against -100
dBc/Hz), after one attempt on the SB mirror's ratio (design failures,
section SB mirror ratio). The phase noise is an estimate from .noise (ngspice has no
periodic noise analysis), made of the cell's own noise, the LDO's output
noise and the SB path's noise at 1 MHz from 250 MHz.

Operation
---------

The ring has four differential delay cells. Cell k takes its primary inputs
from cell k-1 and its secondary inputs from cell k-2, and the three pairs that
wrap from cells 3 and 4 back to cells 1 and 2 are crossed. Each cell has an
NMOS primary pair, PMOS secondary inputs in series with control PMOS devices
biased by SB, a cross-coupled PMOS latch and a series nfet_01v8_lvt pull-down
whose gate is PD. The eight outputs P1, P2, P3, P4, N1, N2, N3, N4 are
45 degrees apart.

In the high range the range selector parks PD at VRING, so every pull-down is
fully on, and an NMOS-to-PMOS mirror turns VTUNE into SB. A higher VTUNE lowers
SB, strengthens the secondary path and raises the frequency. A floor current
from NBIAS flows beside the mirror, so the bottom of the high range runs on a
real secondary current rather than on leakage.

In the low range a V-to-I converter turns VTUNE into a current I_T. A
degenerated nfet_01v8_lvt (85 kohm of res_high_po) draws I_T through a
cascode on VRING from a cascoded pfet_01v8_lvt mirror on VDDA. The mirror's
cascode gates hang a fixed drop below VDDA on a long diode, so neither the
converter's drain nor the mirror's output follows VDDA. The mirror feeds I_T
into a diode-connected 1/16 replica of the pull-down, whose gate voltage is
PD, so every pull-down carries 16 times I_T, and a device four times the
replica's width on the same gate draws the weak SB bias. The tail and the
secondary path of each cell therefore grow together, and the frequency
follows I_T. A floor of about 0.3 uA from NBIAS beside the converter holds
the bottom near 10 MHz at every corner. The converter turns on between about
0.45 V and 0.55 V and reaches 6 uA to 8 uA at 1.3 V. The low range's top and
the high range's bottom come from different currents, the converter's
resistor and threshold against an NBIAS floor, so their ratio (overlap)
spreads with the corner and is held by its row at the corners and
crossings: 1.31 at ff_cold in the results table, and 1.16 at the crossing
ff_cold_highrc (doc/crossings.rst), where the resistor is high, against the
architecture's target of 1.25. At ff_cold the low range alone reaches
250 MHz. The
switches above the high range's currents take their gates from the ring
rail, so the mirror drains do not follow VDDA.

At the bottom of the low range a control PMOS of the cell, with its gate at
SB and SB close to VRING, can leak more than the starved pull-down sinks
where the low-threshold PMOS is the fast device (process fs at 105 C), and
the ring then swings only part of the rail. The range selector therefore
compares an off low-threshold PMOS on the ring rail (MLR), which leaks as a
control PMOS does, with a replica of the pull-down (MLK, gate on PD), and
mirrors only the excess leak, one to four because the SB diode is as wide as
four control PMOS devices, from VDDA into SB through a cascode
with its gate and well on VRING (MCAS). A clamp (MC) holds the lift to about
90 mV above VRING, and a switch turns the group off in the high range. At the
five sign-off corners the replica outweighs the leak and nothing reaches SB.

The LDO makes VRING from VDDA with a five-transistor error amplifier
(nfet_01v8 pair, pfet_01v8_lvt mirror), a pfet_01v8_lvt pass device and Miller
compensation with a nulling resistor. A second capacitor, equal to the Miller
capacitor, loads the amplifier's mirror node, so that the mirror supplies the
ripple current that the Miller capacitor needs while the pass gate follows
VDDA and the rail does not have to err for it. Its feedback divider (res_high_po) sets
1.3 V from VREF and has a second tap, VGOOD, that crosses VREF at 95 % of
1.3 V. The converter takes P4 and N4 into a pair of cross-coupled NAND gates
on VRING, whose input devices match the dummy inverters on the other six
outputs, then a self-biased complementary amplifier and an output inverter on
VDDA drive CLK_OUT. The NAND pair holds its state while P4 and N4 are both
high, so CLK_OUT does not widen by that overlap at the slow low-range bottom.

Enable and start-up
-------------------

With EN low the pass gate is pulled to VDDA, VRING is discharged, the bias and
the converter are off, and HOLD pins P1 low. When EN rises, the bias and the
LDO start and HOLD switches a 60 uA tail boost into the error amplifier. The
rail stays clamped to VSS until a small copy of the pass device sees it
conduct, because the Miller capacitor would otherwise carry the pass gate's
fall onto the floating rail. While HOLD is asserted the amplifier also draws
30 uA from its mirror node and the same from the pass gate, which keeps the
mirror's capacitor near its working level while the input pair is steered
to one side, so the rail turns around as soon as it reaches 1.3 V. A comparator releases HOLD and the boost
together when VGOOD passes VREF, and a latch keeps them released until EN
falls, with the comparator switched off. Because cell 1 was held against the
ring, the release starts a wave around the loop, and the even-stage ring
cannot stay latched. In the low range the converter's current arrives only
once VRING and NBIAS are up, so PD is lifted to VRING while HOLD is asserted,
and when HOLD falls the replica diode pulls it to its level within a few
nanoseconds. The ring therefore starts at once in both ranges, and VTUNE
stays a gate load. The table gives the peak of VRING after HOLD falls over
the settled rail, which the design holds to 5 % or less. It reaches 5.2 % in
the low range at ff_cold, where the lifted PD lets the ring draw more than
its settled current for the first nanoseconds, and lies between 0.6 % and
4.5 % elsewhere.

.. include:: tables/startup.rst

.. figure:: startup.png

   EN, VRING, the ring outputs P1 and N1 and CLK_OUT after EN at tt, high
   range, VTUNE 0.85 V (startup bench, the whole run of the results table).

With EN low the macro draws leakage only. The IBIAS diode returns through a
switch driven by EN, so the bias pin carries only the leakage of that switch,
and the pin's voltage is then set by the current source's own compliance (the
fixture clamps it one diode above VDDA). Most of the leakage at ff_hot is that
of the 200 um pass device, whose gate is pulled to VDDA while VRING is held at
ground.

.. list-table:: Current with EN low at the VDDA of each corner, RANGE high, VTUNE 1.3 V (signoff sim of the disabled bench, one run a corner, which make check does not run, made before the LDO's second capacitor and the low-range SB lift were added)
   :header-rows: 1

   * - Corner
     - From VDDA
     - Into IBIAS
   * - tt
     - 11.4 nA
     - 0.047 nA
   * - ss_hot
     - 146 nA
     - 0.17 nA
   * - ss_cold
     - 0.063 nA
     - 0.0023 nA
   * - ff_cold
     - 0.81 nA
     - 0.059 nA
   * - ff_hot
     - 6.1 uA
     - 10.5 nA

Tuning
------

.. figure:: tuning.png

   Frequency against VTUNE at the five corners (left) and the VCO gain
   (right), from the model bench of the whole run: dots are the transistor
   staircase at the eight fit points and seven midpoints of each range, lines
   are the fitted model with VTUNE ramped through the range. Dashed lines are
   the low range. The dotted lines mark 20 MHz and 250 MHz.

In the low range the frequency stays near its floor up to about 0.45 V,
rises with the converter's current above and flattens a little at the top,
where the ring's frequency per unit current falls. Between adjacent points of
the model bench's staircase the VCO gain stays within a factor of 3 of the
range's mean gain, (f(1.3 V) - f(0.4 V)) / 0.9 V, and so does the smallest
step that reaches into the span that the range alone serves (rows kvco_low
and kvco_high, in the model table under Verilog-A model). Over the corners
the mean gain is 199 MHz/V to 289 MHz/V in the low range and 143 MHz/V to
280 MHz/V in the high range, and kvco_low is 1.72 to 2.62 and kvco_high
1.53 to 1.68 (whole run of the results table). The largest low-range step
lies where the converter has turned on, and at ff_hot the smallest step
reaching 20 MHz lies where the bottom leaves its floor, which sets
kvco_low's 2.62 there. The high range rises smoothly from the floor at 0.4 V
to its top (high_top). At ff_cold the low range alone reaches 250 MHz, so
the high range serves no span of its own there and kvco_high is its largest
step alone.

Verilog-A model
---------------

model/oliro.va is a behavioural model of the whole macro for PLL
simulations and for records too long for transistors. It has the ports of
``oliro`` and uses no events, so OpenVAF compiles it and ngspice loads it
with ``pre_osdi``. The phase, in cycles, is integrated on an internal node,

.. math::

   \frac{d\varphi}{dt} = f_{table}(V_{TUNE})
   \left(1 + k_r(V_{TUNE}) \, \Delta V_{RING}\right)

and CLK_OUT is VDDA times (1 + tanh(6 sin 2 pi phi))/2, held low while EN is
low, when the phase relaxes to zero within a few nanoseconds. RANGE selects
one of two tables of eight VTUNE points holding ln f, interpolated by a
monotone piecewise cubic (pchip) and held flat outside the table. k_r is the
fractional frequency change per volt of VRING at the two ends of each range,
linear in VTUNE between them. Delta VRING is the deviation of VDDA from the
corner's supply passed through a biquad built from two internal nodes,

.. math::

   \frac{\Delta V_{RING}}{\Delta V_{DDA}} =
   \frac{a_0 + a_1 s + a_2 s^2}{1 + b_1 s + b_2 s^2}

fitted to the LDO's .ac rejection at the same corner.

Every parameter comes from the model bench (``make model`` at one corner, and
the row model in ``make check`` at all five). At its corner the bench
simulates the whole transistor-level circuit, with the extracted ring core,
in one VTUNE staircase a range at the eight fit points and the seven
midpoints between them. It steps VREF by 10 mV at each end of each range for
k_r, sweeps a copy of the LDO with its bias and a resistive copy of the
ring's median load in .ac from 10 kHz to 10 MHz, and fits the biquad (a
first-order fit, since the second order came out unstable at every corner).
It then writes the model card oliro_fit.mod in its run folder, compiles the
model, runs it at the fourteen midpoints and reports the worst error as
err_pct. The high-range points are evenly spaced. The low-range points are
0.400, 0.475, 0.575, 0.625, 0.675, 0.775, 0.875 and 1.300 V, close together
where the bottom leaves its floor and the converter turns on, and placed
once for the five corners on transistor scans of the low range in 0.025 V
steps (doc/failures.rst). The same staircases give the VCO gain rows
kvco_low and kvco_high.

.. include:: tables/model.rst

The planted fault sb_diode_wide draws the SB diode in oliro_tune four times
too wide, so every cell's secondary path gets a quarter of its current. The
model bench refits from the faulty circuit, and the model's high-range top
falls below 250 MHz, which fails the project row model_top.

Supply sensitivity
------------------

The push and ripple rows in the results table give the transistors' answer to
a VDDA step from 1.62 V to 1.98 V and to 30 mVpp at 1 MHz on VDDA through
1 ohm, at both ends of each range. Before the converter nearly all of the
ripple reached the ring through VRING: with VRING held by an ideal source the
deviation at ss_cold, low range, VTUNE 0.4 V fell from 1.26 % to 0.010 % (a
diagnostic copy of the ripple bench before the LDO's second capacitor,
outside the check), and the capacitor on the LDO's mirror node brought that
point to 0.16 %. With the converter the low-range bottom takes its current
from a mirror on VDDA that carries only the floor there, so VDDA ripple
reaches the ring through the mirror's gate. Narrow cascodes keep that gate on
VDDA at 1 MHz, which brought ss_cold there from 3.20 % to about 0.6 %
(design failures, section Supply ripple through the converter's mirror).

The figures at the low-range bottom depend on ngspice's tolerance. At the
reltol of 1e-4 that the check uses, ripple at ss_cold, low range, VTUNE
0.4 V reads 0.438 % in the whole run of the results table and 0.600 % on
the top-level netlist of commit c333108, which differs only by a
zero-volt source in series with the divider's top, and push at ff_cold at
the same point reads 0.473 % and 0.522 %. At reltol 1e-5 both netlists
read 0.619 % and 0.381 % (signoff sim of each bench on the extracted ring
core at that point with the tolerance changed, one run each, outside the
check), so the ripple row
reads about 0.62 % at that point and push about 0.38 %. The other points
were not run at reltol 1e-5.

.. figure:: ripple_sweep.png

   Peak frequency deviation of the model against ripple frequency, 30 mVpp on
   VDDA at every corner and both ends of each range, with the ripple bench's
   transistor figure at 1 MHz (make ripple-sweep; its figures are on the page
   Ripple sweep, doc/ripple_sweep.rst).

The model's ripple response is the LDO's fitted rejection times the pushing
coefficient, so it rises with ripple frequency up to the LDO's loop bandwidth.
The fit itself holds: it lies within 0.04 dB of the LDO copy's .ac response at
every corner. Against the ripple bench at 1 MHz the model differs by more than
a fifth at 16 of the 20 points (make ripple-sweep on commit 4551ad1). At the
low-range bottom the model reads 1/81 to 1/30 of the transistors (0.0012 %
to 0.020 % against 0.095 % to 0.60 %). There the converter's mirror, which
hangs from VDDA, carries only the floor current, and VDDA ripple reaches the
ring's current through it directly, while the model carries only the rail's
path, set by a slow 10 mV VREF step. At the other points that differ the
transistor figures are 0.037 % or less, paths outside the rail count, and the
model reads 0.17 to 1.21 times the transistors. The model's ripple figures
are therefore an estimate of the rail's share only, and the ripple bench's
transistor figures stand for the ripple row.

Ring supply regulator
---------------------

The regulator is a five-transistor error amplifier on a 40 uA tail, a 200 um
pfet_01v8_lvt pass device and a 1.8 pF Miller capacitor with a 1.9 kohm
nulling resistor, and a second 1.8 pF capacitor on the amplifier's mirror
node. A 40 uA sink mirrored from NBIAS is its minimum load, because at the
low-range bottom the ring draws almost nothing. With the 15 uA divider that
makes 95 uA of quiescent current by design, inside the 100 uA of the
architecture's block budget. After EN rises,
the rail stays clamped to VSS until the pass device conducts, so that the
pass gate's fall does not pull it below ground through the Miller capacitor.

The loop gain is measured in transient with the ring running (ldo bench),
on the bench's copy of the top level, which holds the same leaves as oliro
with the divider's top on a net of its own; in oliro the divider's top is
VRING.
Twenty-eight tones from 1 MHz to 738 MHz (2 mV up to 44 MHz and 8 mV from
53 MHz, where the rail's answer is small) are injected in series between
VRING and the top of the feedback divider, at the two range ends (low range
at VTUNE 0.4 V, high range at 1.3 V), which bracket the ring's current. A
tone is used only where the ring's own lines 1 MHz to either side stay below
a tenth of its level. At the low-range bottom the ring runs near 10 MHz, and
its lines, modulated by the low tones, mask 2 mV tones above about 50 MHz at
the cold corners. The phase margin is the smallest at any unity crossing,
and the gain margin is read where the phase passes -180 degrees, or at the
top clear tone, which must lie 10 dB or more below unity, where it does
not.

.. include:: tables/ldo.rst

.. figure:: loop_gain.png

   Loop gain and phase at tt at both range ends (ldo bench, the whole run
   of the results table), from the tones that stand clear of the ring's own
   lines. The dotted lines mark 0 dB and -180 degrees.

The ldo_check bench repeats the measurement on the LDO alone with a 2 pF
and resistive load. Its .ac sweep over loads from 1 uA to 600 uA gives the
smallest margins below, and its transient tones are compared with .ac at
60 uA and 540 uA (row ldo_method).

.. include:: tables/ldo_sweep.rst

Delay cell and ring core
------------------------

.. figure:: oliro_cell.png

   The delay cell oliro_cell as drawn in xschem (xschem/oliro_cell.sch,
   exported by tools/plot_schematic.tcl). M1 and M2 are the primary pair,
   M3 and M4 the secondary inputs under the control devices M7 and M8, M5
   and M6 the latch and M9 the pull-down.

Every leaf is drawn the same way in xschem/, and its netlist is written by
``make netlists``. The ring core oliro_ring is drawn in Magic by
layout/ring_core.tcl, passes DRC and LVS in the configuration
signoff/oliro_core.toml, and is simulated from its extraction in every row;
its floorplan is described on the page Ring core layout (doc/layout.rst).

.. figure:: ring_core.png

   The ring core as drawn (tools/plot_layout.py).

The eight phases should lie 45 degrees apart. At the high-range top the
wiring of the drawn core sets their error, so the phase error is stated
there, on the extracted core. Elsewhere in the range the error is the
circuit's own, because the secondary path and the starved pull-down shift
the crossings differently as the cell's current changes with the same
wiring. The table gives the high range's bottom beside the top for that
reason.

.. include:: tables/phase.rst
