Design failures
===============

Each entry gives the failure as it was seen, its cause and the fix.

Converter duty cycle at ss_cold
-------------------------------

The first converter ran at 43.8 % duty at 300 MHz in ss_cold. Its bias node
sits near 1.24 V in the opposite half cycle, which starves a 2 um PMOS tail,
so the amplifier output rose 140 ps slower than it fell. The PMOS tail was
widened to 8 um and the driver PMOS from 3 um to 4 um, which gives 48.9 %.

Integer division in crossing interpolation
------------------------------------------

The extractor interpolated crossings with integer arithmetic when the
samples happened to be integers. The test rises-and-falls caught it. The
crossings, interpolation and duty integral now force double arithmetic.

Error text of an empty window
-----------------------------

The message for an empty window printed part of the extractor's own source,
because nested quotes broke it. The text is now built before the error is
raised, and the test matches the exact message.

Ripple fit under frequency drift
--------------------------------

With a 1 % chirp over 1000 cycles, numbering edges from the first edge by
the mean period slipped by five cycles and spoiled the fit. Cycles are now
counted edge to edge.

Net names that differ only in case
----------------------------------

The first delay cell named its internal secondary nodes secn and secp, which
SPICE reads as the ports SECN and SECP. The control PMOS then tied the
outputs of other cells to VRING and the ring sat at a 1.19 V common mode.
The internal nodes were renamed stackn and stackp.

Common-mode lock of the ring
----------------------------

With a weak latch (lvt, 1 um) and the secondary path off, the ring settled
with cells 1 and 3 both low and cells 2 and 4 both high. HOLD cannot break
that state, because P1 low fits it. The latch was made stronger than the
primary pair with M9, so the secondary path does the flipping.

Leakage at ff_hot in the low range
----------------------------------

At VTUNE 0.4 V and ff_hot the off lvt devices at L 0.35 um leaked more than
the starved M9 carried, and the ring stuck at a 1.28 V common mode. The latch
went to standard-threshold devices, the secondary inputs to L 0.5 um and M9
to W 8 um, L 1 um. The long M9 also narrows the spread of the low-range
bottom over the corners.

Partial swing in the low range
------------------------------

A fixed weak SB bias of 1.5 uA per secondary branch outran the starved M9 at
tt, so the secondary path fired early and cut each fall short (51 % swing at
11.8 MHz). A replica of M9 (1/16, gate on VTUNE) was put in series with the
NBIAS mirror, so each secondary branch carries about a quarter of its cell's
pull-down current, and the mirror still limits it from about 0.5 V upward.
This replaces the fixed weak bias of the first plan.

Supply pushing at the low-range bottom
--------------------------------------

At ss_cold, low range and VTUNE 0.4 V the frequency moved 2.18 % between VDDA
1.62 V and 1.98 V (push bench), although VRING moved by 0.1 mV. The switch
above the weak-bias replica had its gate on the VDDA-level RANGE inverter, so
at 1.62 V it limited the replica's drain as a source follower. The drain
moved by 90 mV with VDDA, and drain-induced barrier lowering changed the
subthreshold weak bias, and so SB, by about 1 mV. The switch now takes its
gate from a second RANGE inverter on VRING and works as a cascode whose
level does not follow VDDA. The same run then gives 0.72 %.

Mirror load of the error amplifier
----------------------------------

With a 4 um by 1 um lvt mirror the load was in strong inversion (0.35 V of
saturation voltage at ff_hot), so its output device went into triode when
the pass gate had to rise near VDDA. Loop gain collapsed and VRING rose to
1.37 V at light load. The mirror was widened to 24 um by 1 um.

Pass device leakage at ff_hot
-----------------------------

At a source-gate voltage of 0.09 V the 200 um lvt pass device leaks more than
a 10 uA divider draws, so the loop lost regulation with no load. The divider
was raised to 15 uA and the mirror widened. VRING still sits at 1.321 V with
no external load at ff_hot, and 5.6 uA flows through the rail clamp while
disabled.

Nulling resistor
----------------

A 6.2 kohm nulling resistor moved the zero so low that the heavy-load loop
gain lay flat near 0 dB up to 150 MHz (gain margin 8 dB at ss_cold), and
2.9 kohm left 35 degrees at the lightest load. 4.8 kohm was chosen.

Series-source loop break at high frequency
------------------------------------------

The FBIN gate capacitance loads the divider's FB node, about 6 kohm, so a
series-source break read the loop gain rising as j omega C Z above a few
hundred MHz. The LDO's own .ac runs use an inductor and capacitor break. The
whole-circuit ldo bench keeps its series injection, because its tones stay
below 50 MHz, where both methods agreed within 0.3 MHz and 0.1 degree.

EN below VDDA in a line-regulation run
--------------------------------------

With EN held at 1.62 V while VDDA swept to 1.98 V, the lvt pull-up on the
pass gate turned on at ff_hot and gave a false 35 mV of line regulation. Every
bench drives EN and RANGE from the supply that it applies.

Load step at HOLD release
-------------------------

For the pass current to rise from 15 uA to 540 uA its gate must fall about
0.2 V, and only the Miller capacitor acts quickly, so an instant full-load
step at release dips VRING by about 0.4 V, recovering in 32 ns to 46 ns. The
running ring's current builds up over several cycles, and the startup bench
shows full swing at 61 ns (tt) to 102 ns (ss_cold) after EN.

Supply pushing through the converter
------------------------------------

With the weak bias fixed, the push bench still gave 1.46 % in the low range at
VTUNE 1.3 V and 1.41 % in the high range at 0.4 V (tt). A run with the
converter's inputs moved off the ring gave 0.002 %, so the cause was the
converter itself: its input pair works between VDDA rails, and its gate
charge and Miller kickback into P4 and N4 change with VDDA. The converter
now takes P4 and N4 through a pair of inverters on VRING, of the same size as
the dummy loads, and the dummies on the other six outputs became the same
inverters. The push bench then gives 0.006 % and 0.61 % at tt, and 0.11 % at
ss_cold in the low range at 0.4 V.

Supply ripple at the range bottoms
----------------------------------

At ss_cold the ripple bench gives 1.08 % in the low range at VTUNE 0.4 V and
0.97 % in the high range at 0.4 V, against the specification's 1 %. VRING
carries 1.05 mV of the 15 mV at 1 MHz, so the ring's sensitivity to its rail
is about 13 at these points, where the latch with standard-threshold PMOS
devices has little overdrive at -40 C. Two attempts were run, both at
ss_cold. A 3.2 pF capacitor from VDDA to the pass gate, to make the gate
follow the ripple, gave 1.26 % and 2.31 % and cut the phase margin at 60 uA
to 79 degrees, so it was dropped. Doubling the error amplifier's tail to 40 uA
gave 0.61 % in the low range, but the loop gain, which lies near 0 dB from
25 MHz to 160 MHz at heavy load, then crossed at 224 MHz with 33 degrees of
phase margin, so it was dropped too. The third and fourth attempts lowered
the LDO's ripple at 1 MHz (sections Supply ripple, third attempt, and Supply
ripple, fourth attempt).

A cascode on VRING for the high-range switch (lvt, gate from an inverter on
VRING) was tried against the 0.61 % push in the high range at 0.4 V (tt). It
gave 1.75 % and 1.00 % of ripple at ss_cold, and was dropped.

Supply pushing at the high-range bottom
---------------------------------------

In the high range at VTUNE 0.4 V the mirror gives SB almost no current, so
the ring runs on its primary path against a strong latch, slowly (3.6 MHz at
tt, 6.0 MHz at ss_hot) and with its eight phases up to 20 degrees off. There
the push bench gives 12.9 % at ss_hot and 1.85 % at ff_cold. A run with the
converter's amplifier moved off its input buffers gave 1.4 % at ss_hot, so
most of the pushing still comes through the converter, and the rest through
SB, which moves by 0.8 mV because the high-range switch limits the mirror
device's drain as a source follower from VDDA. Three attempts were run and
none was kept:

- the high-range switch as an lvt cascode gated from VRING gave 1.75 % at tt
  and 1.00 % of ripple at ss_cold (the enable switch above it still limited
  its drain);
- the same cascode with the enable switch removed (EN low already takes
  VRING to 0 V) gave 9.85 % at ss_hot and 3.46 % at ff_cold;
- a second inverter stage in each converter input gave 0.61 % at ss_hot but
  1.65 % at ss_cold, and at ff_cold CLK_OUT gave 11 pulses in 10 ring cycles.

A floor under the high-range secondary current, sized together with the
overlap at ff_hot, where the ratio was only 1.59, fixed it (section Supply
pushing at the high-range bottom, fixed by a floor).

CLK_OUT pulse at enable
-----------------------

In osc at tt, high range and VTUNE 1.3 V, CLK_OUT rose 1 ns after EN and
stayed high for 32 ns before the ring ran, because the converter's amplifier
resolved the held ring's static outputs to a high level. A PLL divider would
count that pulse. The converter's output stage is now gated by the released
HOLD, so CLK_OUT stays low until the ring runs at full swing. The row
clk_clean_start counts CLK_OUT edges before the first full ring cycle.

Bias current with EN low
------------------------

The IBIAS diode sat across the pin outside the enable switch, so the whole
10 uA flowed at about 0.79 V with EN low. The diode now returns through an
nfet_01v8_lvt switch driven by EN, and the disabled bench prints the current
from VDDA and from IBIAS at every corner.

Sign of the phase-noise parts
-----------------------------

The first phase-noise sum squared df/dVRING and df/dSB as written in the
deck, which ngspice parses as the negative of the square when the gain is
negative, and the logarithm failed. The gains are now squared inside
parentheses, and each noise plot is destroyed once read so that a failed
.noise run leaves no old value behind.

Phase noise from the SB path, not fixed
---------------------------------------

With the rail and SB parts added, pnoise at tt on the first cut gave
-115.9 dBc/Hz from the cell's own noise, -122.8 dBc/Hz from the LDO's output
noise (43.7 nV/rtHz at 1 MHz through -23.5 MHz/V) and -87.8 dBc/Hz from the SB
node (50.7 nV/rtHz through -1133 MHz/V). A .noise breakdown of the SB node at
the same point gave about equal shares from the VTUNE mirror device MT
(33.6 nV/rtHz, 60 % of it drain thermal noise), the SB diode MD
(33.1 nV/rtHz) and the degeneration resistor RT (18.4 nV/rtHz). Flicker
noise is not the main part, so larger devices alone do not help. The
frequency follows the SB current, and the fractional thermal noise of a
16 uA reference is about 1e-7 per rtHz for each device, which alone gives
about -92 dBc/Hz.

With the floor, the reshaped LDO and the extracted ring core, pnoise at tt
(one signoff sim run at VTUNE 0.91 V, 249 MHz) gives -109.1 dBc/Hz from the
cell, -101.7 dBc/Hz from the rail (41.9 nV/rtHz through 277 MHz/V) and
-96.5 dBc/Hz from SB (40.7 nV/rtHz through -524 MHz/V), -95.1 dBc/Hz in
all, against the stretch goal of -100 dBc/Hz. The cell part takes one cell
from its schematic, without the wire load of the drawn core. Reaching the
goal needs several times the SB reference current with a matching change of
the mirror ratio into the cells, and a quieter rail, or a filter whose corner
lies below 1 MHz, which tune_settle (200 ns) does not allow. None is taken,
and the stretch row stands on the pending list with the estimate.

Loose tolerance on the frequency benches
----------------------------------------

To cut run time the frequency benches were tried at ngspice's default
reltol of 1e-3 instead of the project's 1e-4. In func at tt the low range at
VTUNE 0.7 V read 25.8 MHz instead of 19.0 MHz and the high range at 0.4 V lost
its clock, and in osc at ss_cold the low range at 1.3 V read 162 MHz instead
of 152 MHz. In settle at ss_cold, low range, SB no longer stayed within its
1 mV band at the end of the run. In a whole run on the extracted core, switch
at ss_cold dropped one CLK_OUT pulse at the low-range bottom (the same point
at 1e-4 runs clean), and power's own run at the VTUNE found by its search
read 247.7 MHz, outside its 0.5 % window. Only startup, whose figures moved
by less than 3 ns (70.3 ns against 72.6 ns at ss_cold in the low range),
runs at 1e-3.

Supply pushing at the high-range bottom, fixed by a floor
---------------------------------------------------------

In the high range an SB floor now flows beside the VTUNE mirror, so the
range bottom runs on a real secondary current instead of leakage. The floor
is two NBIAS units (nfet_01v8, W 0.5 um, L 8 um, about 0.31 uA each at 1/32
of the diode) behind its own switch, a cascode gated from an inverter on
VRING like the weak-bias switch. The weak bias of the low range went from one
unit to five of the same device, so the overlap follows the ratio of five
units to two, set by one mirror. This was the first floor sizing run
(attempt 1), and it was kept. The table gives the high range at VTUNE 0.4 V
from the push and overlap benches and both range ends from osc, each at its
corner.

+---------+-------------------+---------+-------------------+-------------------+
| Corner  | push, high range, | overlap | osc, low range,   | osc, high range,  |
|         | VTUNE 0.4 V       |         | VTUNE 0.4 V       | VTUNE 1.3 V       |
+=========+===================+=========+===================+===================+
| tt      | 0.02 %            | 1.98    | 0.92 MHz          | 493 MHz           |
+---------+-------------------+---------+-------------------+-------------------+
| ss_hot  | 0.05 %            | 2.33    | 1.67 MHz          | 395 MHz           |
+---------+-------------------+---------+-------------------+-------------------+
| ss_cold | 0.04 %            | 1.29    | 0.060 MHz         | 416 MHz           |
+---------+-------------------+---------+-------------------+-------------------+
| ff_cold | 0.18 %            | 1.33    | 0.39 MHz          | 608 MHz           |
+---------+-------------------+---------+-------------------+-------------------+
| ff_hot  | 0.50 %            | 1.73    | 6.70 MHz          | 497 MHz           |
+---------+-------------------+---------+-------------------+-------------------+

The high range at VTUNE 0.4 V now starts at 55 MHz (ss_hot) to 245 MHz
(ff_cold), against 3.6 MHz at tt before. The overlap is thinnest at the cold
corners, where the ring's frequency is steepest in SB current. Every push
point at every corner (both ranges, VTUNE 0.4 V and 1.3 V) is 0.59 % or less,
the worst being the high range at 0.4 V at ff_hot. Note that at this point
single ring cycles come out up to 0.5 % short at random, and the figure
moved from -0.59 % to +0.50 % when only the bench's time step changed, so
the margin there is smaller than the figure suggests. The floor also cured
the ripple at the same point, 0.09 % at ss_cold (ripple bench) against
0.97 % before. With eight mismatch samples at tt the overlap ranges from 1.67
(sample 6) to 2.38 (a standard deviation of about 12 %), so the 1.29 at
ss_cold would leave little margin if mismatch were ever run there.

Rail below ground at enable
---------------------------

When EN rose, M11 let go of VRING at once while the pass device was still
off. The error amplifier then pulled the pass gate down from VDDA, and the
Miller capacitor carried that fall onto the floating rail. The startup bench
at ss_cold (low range, VTUNE 0.85 V) took VRING to -0.36 V and the ring
outputs to -0.23 V, which forward-biases n-wells and drains at every enable.
M11 is now driven from a latch that releases the rail only once a 1/200
copy of the pass device (M14, gate on the pass gate) conducts, near 120 uA
of pass current. EN low resets the latch and HOLD low sets it, so an
operating point with HOLD low, as in the .ac runs of ldo_check, has a
single solution. Without the HOLD input the .op of ldo_check settled with
the latch at mid-level and M11 half on. The same startup run then gives
-0.031 V on VRING and -0.046 V on the ring outputs, the lowest at any
corner, and the row rail_floor holds both at -0.1 V or above. A copy of the
startup deck at VTUNE 0.4 V, run for 0.5 us from EN, gave -0.044 V or above
at ss_cold and ff_cold in both ranges.

LDO loop gain near unity above the crossing
-------------------------------------------

With a 4.8 kohm nulling resistor and a 20 uA tail the loop gain flattened
above the zero at about gm1 times R1, 0.6 dB to 2.6 dB below unity from
30 MHz to 180 MHz, and its phase reached -180 degrees near 300 MHz (.ac of
ldo_check at ss_cold and 540 uA, run in the design review). The ldo bench stopped at 47 MHz and took the first crossing,
so a second crossing with little margin would have passed. Its injection
point was also wrong for high frequencies, because the divider's FB node
(about 10 kohm) drives the feedback gate's capacitance there.

The bench now opens the loop between VRING and the top of the divider,
which is a port of oliro_ldo tied to VRING in oliro, so the rail's low
impedance drives the divider's high one. It injects 28 tones from 1 MHz to
738 MHz with scattered phases, because tones that start in phase add up to
a burst every microsecond that slews the amplifier. It takes the smallest
phase margin over every unity crossing and reads the gain margin where the
phase passes -180 degrees, and it fails when the gain has not fallen 10 dB
below unity by the top clear tone.

The amplifier's tail was doubled to 40 uA for loop gain at 1 MHz, and the
nulling resistor was cut to 1.9 kohm so that the plateau stays well below
unity. Once 1/gm of the pass device exceeds R1 the zero moves into the
right half plane, and the low range at VTUNE 0.4 V at the cold corners
draws almost nothing from the rail. With 1.1 kohm and no other load than
the divider, ldo_check at ss_cold gave 17 degrees and 3.3 dB at 1 uA of
load. A 40 uA sink mirrored from NBIAS (M21) now keeps the pass device's gm
up at every load.

On the new benches at ss_cold the first-cut values (20 uA tail, 4.8 kohm, no
minimum load) give 97 degrees and 17.4 dB with the ring as load (ldo bench),
because the ring draws less than 200 uA at the high-range top, but only
10.6 dB over the resistive sweep (ldo_check, at 540 uA). The new values give
104 degrees and 20.2 dB (ldo bench) and 86 degrees and 13.4 dB (ldo_check)
at the same corner.

Supply ripple, third attempt
----------------------------

The third attempt lowers the LDO's ripple at 1 MHz once its loop was
reshaped (see the two notes above). The 40 uA tail raises the loop gain at
1 MHz, and the smaller nulling resistor and the 40 uA minimum load keep the
margins. At ss_cold in the low range at VTUNE 0.4 V, VRING now carries
0.59 mV of the 15 mV at 1 MHz, against 1.05 mV before. The ripple bench
gives the figures below (one run per corner and point). The high range at
tt and ss_hot ran with the window lengthened as in the next note, the other
points with the 2.2 us span.

.. list-table:: Peak frequency deviation for 15 mV at 1 MHz on VDDA (ripple bench)
   :header-rows: 1

   * - Corner
     - Low range, 0.4 V
     - High range, 0.4 V
   * - tt
     - 0.16 %
     - 0.98 %
   * - ss_cold
     - 0.61 %
     - 0.26 %
   * - ss_hot
     - 0.10 %
     - 0.06 %
   * - ff_cold
     - 0.30 %
     - 0.39 %
   * - ff_hot
     - 0.03 %
     - 0.14 %

At VTUNE 1.3 V every corner gives 0.20 % or less in both ranges (ripple
bench, one run per corner and range, 2.7 us span). The failing point is
met, and the row leaves the pending list. The high range at VTUNE 0.4 V at
tt is left with little margin. There VRING carries 0.61 mV against 1.07 mV
with the first-cut LDO, yet the first-cut circuit gives 0.79 % on the same
bench and point, so most of that deviation comes from VDDA directly
through the converter and SB, as at the same point in the push bench, and
it follows the high-range floor current rather than the LDO.

Ripple window at the high-range bottom
--------------------------------------

With a 2.2 us span after 0.5 us of settling, the ripple bench gave no figure
in the high range at VTUNE 0.4 V at tt and ss_hot ("the window holds 1.98
ripple periods, 2 or more needed"). The fit counts from the first to the
last ring edge in the window and loses up to a ring period at each end,
which is 0.29 us at 3.5 MHz. The span is now 2.7 us.

Push window across the supply ramp
----------------------------------

With the floor in, the push bench first read 1.69 % at ff_cold and 1.50 % at
ss_cold in the high range at VTUNE 1.3 V, and 1.08 % at ff_cold without the
floor. The low-supply window ended where VDDA crossed 1.8 V, halfway up its
10 ns ramp, and the LDO's kick during the ramp lifts VRING by about 20 mV.
At 400 MHz to 600 MHz that reached three of the ten cycles, while the
frequency before the ramp was steady. The window now closes where VDDA
passes 1.64 V, and the same runs read 0.20 % (ff_cold) and 0.27 % (ss_cold).

Ring core wire load far above its estimate
------------------------------------------

The first drawing of the ring core ran at 161 MHz in the high range at
VTUNE 1.3 V (osc, tt, range=1, vtune=1.3), against 487 MHz on the schematic
with its 3 fF wire-load estimates. Its bus ran the whole 122 um row with the
tracks in P/N pairs at 0.5 um spacing, and every tap crossed the whole bus.
Each phase node carried about 38 fF, 25 fF of it to the complementary and
next tracks, where the opposite swing doubles its effect. Four changes brought
the row back:

- the tracks put in phase order, so neighbours are 45 degrees apart;
- the secondary branch moved into a second n-well tier, which cut the cell
  pitch from 21.6 um to 12 um;
- the hold device and its dummies moved into the cells, and the converter
  input copies stood upright at 1.6 um pitch, so the bus is 57 um long;
- tracks on metal 4, taps 0.14 um wide, and one spine for each output in
  place of separate drain taps.

Taps that end at their own track would save about 0.8 fF more on each phase,
but the connections would then differ in length with the track they use, so
every tap still crosses the whole bus. Each phase now carries 17 fF to 22 fF,
and high_top_core is 324.1 MHz at tt and 261.5 MHz at ss_hot (osc in the
whole oliro_core run, range=1, vtune=1.3). The
schematic estimate of 3 fF was low by a factor of five to seven.
The push bench ended its first window at the last ring edge before VDDA
crossed 1.8 V, halfway up the 10 ns ramp, where the rail kicks up. In the
high range at VTUNE 1.3 V at tt it read 0.51 % with the first-cut LDO and
1.03 % with the reshaped one (push bench, one run each), mostly from the
last cycles of that window. The window now ends where the ramp starts, and
the same two runs give 0.27 % and 0.26 %.

Ripple at the low-range bottom on the drawn core
------------------------------------------------

After the third ripple attempt the schematic ring with its 3 fF wire-load
estimates gave 0.61 % at ss_cold in the low range at VTUNE 0.4 V. With every
row on the extracted core, whose phase nodes carry 17 fF to 22 fF of wiring,
the same point gives 1.26 % in the whole run of make check, and 1.26 % in one
signoff sim run. The slow, starved ring at 40 kHz is more sensitive to its
rail with the heavier nodes. The fourth attempt (section Supply ripple,
fourth attempt) brought the point to 0.16 %.

Low-range bottom at the fs crossing
-----------------------------------

At the crossing fs, 105 C and VDDA 1.98 V (make crossings), the low range at
VTUNE 0.4 V ran at 14.3 MHz with its outputs between 0.91 V and 1.32 V (29 %
of VRING), and CLK_OUT stayed high. The weak-bias units were suspected, but
they are not the cause. In the kit's fs corner the threshold of
pfet_01v8_lvt moves 155 mV and its mobility 10 % toward fast, while
nfet_01v8_lvt moves 27 mV and 5 % toward slow (parameters_fet_fs.spice). At
fs the lvt PMOS is therefore the fast device, and at 105 C a control PMOS of
the cell (M7 or M8) with its gate at its source carries more than M9 at PD
0.4 V. The table compares the two devices alone (DC runs at VSD 0.3 V and
VDS 0.5 V).

.. list-table:: Zero-bias current of one M7 against one M9 at VTUNE 0.4 V
   :header-rows: 1

   * - Process, temperature
     - M7 (pfet_01v8_lvt, W 4 um, L 0.35 um), VSG 0 V
     - M9 (nfet_01v8_lvt, W 8 um, L 1 um), VGS 0.4 V
   * - fs, 105 C
     - 1.02 uA
     - 0.69 uA
   * - ff, 105 C
     - 0.49 uA
     - 1.94 uA
   * - ss, 105 C
     - 0.013 uA
     - 0.82 uA
   * - sf, 105 C
     - 0.005 uA
     - 2.28 uA
   * - tt, 27 C
     - 0.002 uA
     - 0.36 uA

The osc deck of the failing point, run again with the device currents saved,
shows the weak bias at 38 nA, set by the replica MR, and SB 9 mV below
VRING. M7 of cell 1 carries 0.33 uA on average and 0.87 uA at its peak, M9
0.70 uA, and the tail never falls below 0.47 V. At tt the same deck gives
23.5 nA, SB 160 mV below VRING, 0.04 uA and 0.17 uA in M7 and 0.37 uA in M9.
No weak bias can turn M7 further off than SB at VRING, and with SB forced to
VRING by an ideal source the ring still ran at 35 % swing. With SB forced
50 mV above VRING it ran at full swing near 2.3 MHz, and 100 mV above it
near 1.2 MHz. Without a change the same deck swings fully again from VTUNE
0.44 V (97.8 %), so the failing band is 0.40 V to about 0.43 V.

The fix lifts SB above VRING where the M7 leak outruns the starved pull-
down. Only VDDA lies above VRING, and at ff_hot the low-range bottom moves
by more than 1 % for each millivolt of SB near VRING, so the lift must stay
off there to keep push. Three attempts were run.

Attempt 1 fed SB from VDDA through an off pfet_01v8_lvt (W 1 um, L 0.35 um,
gate on VDDA) behind a switch that RANGE opens in the high range. The
crossing ran at 0.579 MHz with 100.1 % swing (osc, fs_hot_hv, range 0, VTUNE
0.4 V), but push read 49.3 % at ff_hot (1.81 MHz at 1.62 V and 0.92 MHz at
1.98 V, range 0, VTUNE 0.4 V). The lift acts at ff_hot as well, and its
drain-induced barrier lowering follows VDDA. It was dropped.

Attempt 2 took the leak from an off pfet_01v8_lvt on the ring rail (W 1 um,
L 0.35 um), mirrored it three times into SB through NMOS (W 1 um, L 8 um)
and PMOS (W 8 um and 24 um, L 8 um) mirrors, and held SB with a clamp
(pfet_01v8_lvt, W 0.5 um, L 0.35 um, gate on VRING, from SB to VSS). The
crossing ran at 1.90 MHz with 98.1 % swing, and push read 3.26 % at ff_hot
(same points). SB still rose about 30 mV over VRING at ff_hot. It was
dropped.

Attempt 3 is kept. The reference of attempt 2 feeds node leak, where a
replica sink MLK (nfet_01v8_lvt, W 3 um, L 1 um, gate on VTUNE, 3/8 of one
M9) takes the leak as long as the pull-down is strong against it. Only the
excess is mirrored up from VDDA, one to one through W 1 um, L 1 um devices,
and reaches SB through a cascode MCAS (pfet_01v8_lvt, W 1 um, L 0.35 um)
whose gate and well are on VRING. SB then rises until MD, conducting back to
VRING, and a clamp MC (pfet_01v8_lvt, W 0.42 um, L 1 um, gate on VRING) take
the lift. A switch on rangeb_ring opens the foot of the mirror and the clamp
in the high range. At the crossing the reference leaks 0.64 uA, the sink
takes 0.25 uA, and of the 0.41 uA that reaches SB, MD returns 0.31 uA and MC
0.06 uA, with SB 89 mV over VRING (the crossing's osc deck with the device
currents saved). The sink wins near VTUNE 0.44 V, where the unchanged
circuit swings fully again. At ff_hot the sink takes the whole leak of
0.47 uA, and 9 pA reaches the mirror. At the other corners the leak is far
smaller.

Three sizings of this attempt were dropped on the way. With the L 8 um
mirrors of attempt 2, whose gates hold about 2 pF, the lift took about
1.5 us to build up, and osc at the crossing still found the partial swing
0.3 us after EN, with CLK_OUT at half the ring rate. A mirror ratio of three
lifted SB by 250 mV and nearly stalled the ring (the crossing's osc deck
with the device currents saved), so the mirror is one to one. Without the
cascode the drain of the VDDA mirror sat on SB, and ripple at ss_cold read
1.68 % (ripple, range 0, VTUNE 0.4 V). With only that drain moved off SB it
read 1.26 %.

The crossing now runs at 1.38 MHz with 99.2 % swing (osc, fs_hot_hv, range
0, VTUNE 0.4 V). Its duty cycle of 58.1 % misses the stretch row duty, as
ff_hot does with 58.4 %. The table gives the rows after the change at the
five corners, one run per corner and point. MC and MCAS hang on SB in both
ranges, so push and ripple were run in the high range at VTUNE 0.4 V as
well. Function at tt gives 6 rises of 6 (func).

.. list-table:: Rows after the SB lift (osc, overlap, push, ripple)
   :header-rows: 1

   * - Corner
     - Low range at 0.4 V
     - Its swing
     - High range at 1.3 V
     - Overlap
     - Push, low and high range at 0.4 V
     - Ripple, low and high range at 0.4 V
   * - tt
     - 0.632 MHz
     - 100.3 %
     - 329.5 MHz
     - 1.374
     - 0.22 %, 0.06 %
     - 0.19 %, 0.01 %
   * - ss_hot
     - 1.157 MHz
     - 100.3 %
     - 265.8 MHz
     - 1.874
     - 0.15 %, 0.05 %
     - 0.14 %, 0.17 %
   * - ss_cold
     - 0.0402 MHz
     - 100.1 %
     - 274.7 MHz
     - 1.169
     - 0.03 %, 0.04 %
     - 1.30 %, 0.12 %
   * - ff_cold
     - 0.269 MHz
     - 100.1 %
     - 408.8 MHz
     - 1.196
     - 0.39 %, 0.13 %
     - 0.38 %, 0.05 %
   * - ff_hot
     - 4.930 MHz
     - 99.4 %
     - 345.9 MHz
     - 1.616
     - 0.22 %, 0.06 %
     - 0.06 %, 0.06 %

At each of the twelve crossings the low range at VTUNE 0.4 V now runs
between 0.0376 MHz (fs_cold_lv) and 4.94 MHz (ff_hot_hv) with 99.2 % swing
or more (osc, range 0, VTUNE 0.4 V, one run per crossing). At fs, 105 C and
1.98 V it rises with VTUNE, from 1.38 MHz at 0.40 V through 2.16 MHz,
5.03 MHz and 7.27 MHz at 0.42 V, 0.45 V and 0.50 V to 28.8 MHz at 0.70 V,
every point at 99.2 % swing or more (osc, fs_hot_hv, range 0). With eight
mismatch samples at tt the low range at 0.4 V runs at 0.404 MHz to 0.950 MHz
with at least 100.1 % swing (osc, samples 8), so low_bottom_mm and
low_bottom_swing_mm hold.

The start-up rows hold at the five corners (startup, both ranges). EN to
full swing takes 57.9 ns to 83.4 ns, no CLK_OUT edge comes early, and the
lowest rail or output is -50 mV. With EN low the macro draws the same
current as before (disabled), 11.4 nA at tt and 6.11 uA at ff_hot. SB
settles in 21 ns to 44 ns after VTUNE steps (settle, both ranges), and the
ring keeps running at all five points of the range switch (switch). At fs
and 105 C with VDDA at 1.62 V, which is no crossing of make crossings, the
low range at 0.4 V runs at 1.55 MHz with 98.9 % swing (osc, range 0, VTUNE
0.4 V), so the lift still has headroom at the lowest supply.

The same push and ripple runs on the unchanged circuit differ most in the
low range at 0.4 V, where ripple at ss_hot went from 0.05 % to 0.14 %, push
at ff_hot from 0.15 % to 0.22 %, and ripple at ss_cold from 1.26 % to
1.30 %. The other push and ripple points moved by 0.08 % or less, either
way. Ripple at ss_cold stays on the pending list. At that point the ring
runs at 40 kHz and samples the 1 MHz ripple 25 times a cycle, so the figure
moves with any small change of SB. An ideal 20 pA into or out of SB of the
unchanged circuit gives 1.34 % and 1.27 %, and the cascode alone, with its
source on VRING and no lift behind it, gives 1.28 %.

ldo_check at the fs cold crossing
---------------------------------

At the crossing fs, -40 C and VDDA 1.62 V, ldo_check gives no figure: its
transient stops 13 fs after the start with a time step too small at the
fixture's VDDA node. The .ac sweep of the same deck is therefore not judged
there either. The cause is not found yet, and the case stands on the pending
list.

Planted fault on the osc bench
------------------------------

To save the 6 CPU minutes that func takes at tt on the faulty ring, the
crossed-pair fault was aimed at high_top on the osc bench, where the faulty
ring runs near 1 MHz at tt instead of 329 MHz. In the whole run the faulty
ring dropped CLK_OUT pulses at ss_hot, so that corner gave no value rather
than a failed figure, and signoff did not count the row as turned from met
to failed. The fault is aimed at function_tt again.

Phase-noise bench without the cell subcircuit
---------------------------------------------

Once the ring was simulated from its layout, pnoise stopped with "unknown
subckt oliro_cell", because the extracted ring is flat and the bench's cell
copies named the cell's subcircuit. The bench now includes the cell's own
schematic netlist for those copies, so the cell part of the estimate comes
from the schematic cell without wire load.

Model error at the low range's knee
-----------------------------------

In the model bench at the five corners the model missed the transistors at the
low-range midpoint 0.69 V by +19.1 % at tt (48.7 MHz against 40.9 MHz),
-9.95 % at ss_cold (47.6 MHz against 52.9 MHz) and -5.7 % at ff_cold, and at
0.85 V by -4.6 % at ss_hot, where the row model allows 3 %. Only ff_hot met
the row (1.6 %), and every midpoint outside 0.63 V to 0.95 V of the low range
was within 1.7 % at every corner. The low range rises by a factor of 4 to 6
between the fit points 0.63 V and 0.75 V and bends over just above 0.75 V
(which part of the circuit sets the bend is not checked yet). It lies inside
that interval and moves with the corner: at tt ln f still steepens towards
0.75 V (22.1, 40.9 and 86.5 MHz at 0.63, 0.69 and 0.75 V), while at ss_cold it
already flattens (15.8, 52.9 and 95.0 MHz). A monotone cubic through 0.63 V
and 0.75 V takes a shallow knot slope at 0.75 V from the flat interval that
follows, and it cannot follow both shapes. No fix is taken yet. The eight
low-range fit points are part of the model's interface, so a point near 0.69
V, or a table that is not in ln f against VTUNE, is a change of that
interface.

Model fit points, second and third attempts
-------------------------------------------

To see the bend, the low range was scanned in 0.01 V steps from 0.40 V to
1.30 V at each of the five corners (the model bench's staircase with a dense
list of points, one signoff sim run a corner, outside the check). The bend is
continuous: a staircase run downwards at ff_cold gives the same frequencies
within 0.1 %. It is steep at the cold corners and at tt, where the VCO gain
peaks at 1410 MHz/V between 0.67 V and 0.68 V (ff_cold, 49.1 MHz to
63.2 MHz), 985 MHz/V between 0.71 V and 0.72 V (tt) and 774 MHz/V between
0.66 V and 0.67 V (ss_cold), against about 300 MHz/V near 0.79 V at the hot
corners. Below the bend the pull-down is starved and the frequency rises
exponentially, and above it the capped weak bias holds the secondary path
back. Which device sets the steepness is not checked.

The second attempt moved the low-range points. Every set of eight points with
0.40 V and 1.30 V at the ends and six points on a 0.02 V grid from 0.44 V to
1.00 V (and 1.1 V) was tried on the scans with the model's own monotone
cubic. No set met 3 % at all seven midpoints at all five corners. The best
for the midpoints alone, 3.9 % (0.40, 0.58, 0.64, 0.66, 0.68, 0.76, 0.84 and
1.30 V), leaves 0.18 V between its first two points, so the set with the
smallest worst error over the whole scan was taken instead: 0.40, 0.48,
0.58, 0.66, 0.68, 0.76, 0.86 and 1.30 V, 5.3 % over the scans. The model
bench with these points gives err_pct 1.83 % at tt, 5.22 % at ss_cold (at
0.44 V), 1.61 % at ss_hot, 4.37 % at ff_cold (at 0.62 V) and 1.34 % at
ff_hot (one signoff sim run of the bench at the five corners). Fritsch and
Carlson's first slopes instead of the harmonic mean met 3 % with no set
either.

The third attempt, run on the scans only and not in the bench, placed four
points per corner: the bench would scan 0.54 V to 0.90 V in 0.02 V steps,
add a point at 0.01 V where the slope of ln f jumps most, and take the four
points that fit the scan best between 0.40, 0.47, 0.54 and 1.30 V. It gave
3.7 % at ss_cold and 3.3 % at ff_cold at the midpoints, and even with every
0.01 V point of the scans to choose from the best four points gave 2.6 %
and 2.8 %, too close to the limit to hold from corner to corner. Eight
points cannot follow a bend of this width within 3 % at every corner, so the
row stays on the pending list with its best figure, 5.22 % at ss_cold. A
smoother bend needs a change in the range selector's low-range bias.

Model ripple at the range bottoms
---------------------------------

In make ripple-sweep the model's peak frequency deviation for 30 mVpp at
1 MHz on VDDA agreed with the ripple bench within a fifth at every point with
VTUNE at 1.3 V, but not at VTUNE 0.4 V. At the low-range bottom the model gave
1/70 to 1/4 of the transistors' figure (0.0195 % against 1.26 % at ss_cold,
0.0056 % against 0.18 % at tt), and at the high-range bottom about a fifth at
tt and ff_hot. The model's rail ripple is not the cause: VRING's 1 MHz
component in the ripple bench's raw files is within 1.5 times of the LDO
copy's fitted rejection at these points (2.2 times at ss_hot). The pushing
coefficient comes from a 10 mV VREF step, a slow change of the rail, and at
the slow range bottoms the ring answers fast supply ripple far more strongly
than that. The path is not found yet, and the model is not mended.

These figures come from the sweep before the LDO's second capacitor. In the
sweep after it (make ripple-sweep on commit 92c9ed5) every transistor figure
at 1 MHz is 0.163 % or less, the model and the transistors differ by more
than a fifth at 15 of the 20 points, and the fitted rejection lies within
0.04 dB of the LDO copy's .ac at every corner. The datasheet (section Supply
sensitivity) gives the ratios and their reading.

Supply ripple, fourth attempt
-----------------------------

Before the fourth attempt the ripple bench was split into its paths at
ss_cold in the low range at VTUNE 0.4 V, on the extracted core. Diagnostic
copies of the bench's deck fed each block's VDDA either from the rippled
supply or from a clean 1.62 V one, or held VRING with an ideal source. Each
line of the table is one run.

.. list-table:: Ripple paths at ss_cold, low range, VTUNE 0.4 V (copies of the ripple bench)
   :header-rows: 1

   * - Ripple on
     - VRING at 1 MHz
     - dev_pct
   * - every block (the bench itself)
     - 0.589 mV
     - 1.26 %
   * - the LDO alone
     - 0.589 mV
     - 1.14 %
   * - every block but the LDO
     - 0.0004 mV
     - 0.0007 %
   * - every block, VRING held at 1.303 V
     - none
     - 0.010 %

Nearly all of the deviation comes through the rail. The converter, the range
inverters, the kick and the bias together give less than 0.01 %. The starved
ring at 40 kHz has slow edges, so the rail ripple moves its crossings by
about 3 ns per mV. SB follows the rail through its diode (0.505 mV of the
0.589 mV). The rail ripple lies 88 degrees ahead of VDDA. The pass gate
follows VDDA (15.9 mV), so the Miller capacitor C1 between the gate and the
quiet rail carries a current of omega C1 times the gate ripple, and the
error amplifier gives that current only from an error at its input, that is
from ripple on the rail in quadrature with VDDA.

The fix is a second MIM capacitor, C2, from the mirror node of the error
amplifier to VSS. The mirror node then lags VDDA through the diode M3, and
M4 copies a current of omega C2 times the VDDA ripple into the gate. With C2
equal to C1 that current carries C1's ripple current, and the rail no longer
has to err to supply it. C1 and C2 are the same device at the same size, so
the balance does not depend on the corner. Two sizes were run at the failing
point (ripple bench copy with every block on the rippled supply):

- C2 of 24.5 um by 24.5 um (1.2 pF) gave 0.51 %, with 0.240 mV on VRING;
- C2 of 30 um by 30 um (1.8 pF, as C1) gave 0.16 %, with 0.074 mV on VRING.

The second was kept. The ripple bench then gives the figures below (one
signoff sim run over the five corners and four points).

.. list-table:: Peak frequency deviation for 15 mV at 1 MHz on VDDA, C2 in (ripple bench)
   :header-rows: 1

   * - Corner
     - Low range, 0.4 V
     - Low range, 1.3 V
     - High range, 0.4 V
     - High range, 1.3 V
   * - tt
     - 0.016 %
     - 0.004 %
     - 0.018 %
     - 0.010 %
   * - ss_hot
     - 0.017 %
     - 0.009 %
     - 0.037 %
     - 0.013 %
   * - ss_cold
     - 0.16 %
     - 0.013 %
     - 0.018 %
     - 0.017 %
   * - ff_cold
     - 0.043 %
     - 0.010 %
     - 0.002 %
     - 0.007 %
   * - ff_hot
     - 0.027 %
     - 0.015 %
     - 0.067 %
     - 0.022 %

The high range at VTUNE 0.4 V at tt, which had 0.98 % after the third
attempt, now gives 0.018 %, so its deviation also came through the rail.

C2 also lowers the mirror node's pole, above which the mirrored half of the
amplifier's current is lost. That costs phase margin and adds gain margin.
At ss_cold, ldo_check went from 86.3 degrees and 13.4 dB to 71.4 degrees
and 19.7 dB, and the ldo bench from 102.9 degrees and 17.5 dB to 84.3
degrees and 16.6 dB (copies of the run decks without C2 against the runs
with it). The table gives every corner (one signoff sim run of each bench
over the five corners).

.. list-table:: LDO loop with C2 in
   :header-rows: 1

   * - Corner
     - ldo_check, phase margin
     - ldo_check, gain margin
     - ldo_check, method difference
     - ldo, phase margin
     - ldo, gain margin
   * - tt
     - 61.8 deg
     - 22.9 dB
     - 0.52 deg
     - 72.6 deg
     - 21.3 dB
   * - ss_hot
     - 64.9 deg
     - 24.7 dB
     - 0.54 deg
     - 80.9 deg
     - 23.7 dB
   * - ss_cold
     - 71.4 deg
     - 19.7 dB
     - 0.34 deg
     - 84.3 deg
     - 16.6 dB
   * - ff_cold
     - 59.6 deg
     - 22.8 dB
     - 0.57 deg
     - 76.2 deg
     - 22.5 dB
   * - ff_hot
     - 60.7 deg
     - 28.6 dB
     - 0.64 deg
     - 77.1 deg
     - 26.8 dB

The other rows that the LDO bears on stay met at the five corners with C2
in (one signoff sim run of each bench): push at the four points gives
0.39 % or less (the worst at ff_cold in the low range at VTUNE 0.4 V),
startup 67.8 ns or less with rail_floor at -0.048 V or above and no early
CLK_OUT edge, power 0.52 mW at tt, and high_top 265.8 MHz or more (osc,
ss_hot). ldo_check at the twelve crossings of tools/crossings.tcl gives
56.9 degrees or more (ss_hot_lowrc) and 18.7 dB or more (ss_cold_hv), with
0.65 degrees or less between the methods (one run at each crossing, with
the bench fix of the note ldo_check at the fs cold crossing, fixed). The
ripple bench at the six cold crossings, low range at VTUNE 0.4 V, gives
0.18 % or less (fs_cold_lv, one run at each crossing). range_switch and
tune_settle stay met at the five corners (41.0 ns or less, ss_hot), function
at tt gives 6 rises, and the phase-noise estimate at tt stays at
-95.2 dBc/Hz with 42.0 nV/rtHz of rail noise (one signoff sim run each).

Supply ripple, fifth attempt, not kept
--------------------------------------

C2 costs 9 to 15 degrees of phase margin in ldo_check at the five corners.
A res_high_po in series with C2 lifts the mirror node's impedance back
towards 1/gm of M3 above the corner frequency of the resistor and C2, which
returns part of that phase. Three lengths were run on copies of the run
decks, the longest at two points only:

.. list-table:: C2 behind a series resistor (ripple at ss_cold, low range, VTUNE 0.4 V; ldo_check)
   :header-rows: 1

   * - Series resistor
     - ripple
     - ldo_check at ss_cold
     - ldo_check at ff_cold
     - ldo_check at ss_hot_lowrc
   * - none (kept)
     - 0.16 %
     - 71.4 deg, 19.7 dB
     - 59.6 deg, 22.8 dB
     - 56.9 deg, 27.9 dB
   * - W 0.69 um, L 7.44 um (about 4 kohm)
     - 0.20 %
     - 82.6 deg, 15.0 dB
     - 68.4 deg, 18.7 dB
     - 64.4 deg, 24.2 dB
   * - W 0.69 um, L 20.1 um (about 10 kohm)
     - 0.29 %
     - 86.0 deg, 14.1 dB
     - 71.9 deg, 18.0 dB
     - 68.4 deg, 23.4 dB
   * - W 0.69 um, L 41.3 um (about 20 kohm)
     - 0.44 %
     - not run
     - not run
     - 69.5 deg, 23.2 dB

The resistor trades gain margin and ripple for phase margin, and C2 alone
already meets every row at every corner with margin in phase and gain, so it
was not kept. It stays at hand should a later change need phase margin at
the crossings.

ldo_check at the fs cold crossing, fixed
----------------------------------------

The .ac copy of the regulator in ldo_check stayed in the transient with its
loop break of 1 kH and 1 F, although the transient reads only the two tone
copies. At a time step of femtoseconds those elements enter the matrix with
conductances of 1e14 S and more beside the circuit's microsiemens, and at
fs, -40 C and 1.62 V the first time points of that copy did not converge
(the trouble node was the copy's VDDA). A copy of the run deck without the
.ac copy ran its transient at the same crossing, so neither the LDO nor the
tone copies were the cause. With C2 in (fourth ripple attempt) the unchanged
bench happened to run there as well, which shows that the failure was
numerical.

The deck now sets the break to 1 nH and 1 fF after the .ac sweep and before
the transient, which leaves the .ac figures as they were. The LDO without
C2 then gives 77.5 degrees, 16.4 dB and 0.43 degrees between the methods at
that crossing (a copy of the run deck), and with C2 it gives 65.0 degrees,
22.0 dB and 0.45 degrees (ldo_check, signoff sim at fs_cold_lv with the
crossing added to a copy of the limits). The five corners give the figures
of the table LDO loop with C2 in.

VRING overshoot after HOLD release
----------------------------------

The startup bench showed VRING at 1.40 V to 1.41 V about 25 ns after HOLD
fell, 5.5 % to 8.4 % over the settled rail, so the first CLK_OUT cycles ran
fast. While the rail ramps, FB lies far below VREF, M1 carries no current
and C2 holds the mirror node at VDDA. Once FB passes VREF, M1 must pull C2
down by about 0.65 V at the tail current before M4 can raise the pass gate,
which takes about 30 ns at 40 uA, and the rail keeps rising meanwhile. The
boost is not the cause. On copies of the startup run deck at tt (low range),
the peak was 1.42 V with no boost, 1.40 V with the boost doubled and 1.44 V
with the boost left on after release.

A current drawn from the mirror node while HOLD is asserted keeps C2 near
its working level. On the same copies, drawn alone it shifts the amplifier's balance, so the
rail settles low while HOLD is asserted. 10 uA left the peak at 1.38 V and
20 uA gave 1.33 V, but at 40 uA the rail stopped below the rail-good level
and HOLD was never released, so 20 uA leaves little margin. Drawn only until
the rail clamp lets go, 40 uA gave 1.37 V, because the clamp lets go about
20 ns after EN and C2 has by then come down only to about 1.58 V. The kept circuit (M22 to M25) draws the
same current from the gate as from the mirror node while HOLD is asserted,
so the pair sees no offset and nothing flows once HOLD is low. At release the
mirror's copy decays with C2 while the gate's sink stops at once, which
kicks the pass gate up and dips the rail. Larger presets give a smaller peak
and a deeper dip. In the low range at ss_cold the rail dips to 1.27 V
without the preset, to 1.22 V at 30 uA and to 1.18 V at 40 uA, and the dip
couples P1 below ground as its hold device lets go, which sets rail_floor.
The preset is 30 uA, three NBIAS units on each side.

.. list-table:: Start-up before and after the mirror preset (startup bench, VTUNE 0.85 V, one signoff sim run of each at the five corners in both ranges)
   :header-rows: 1

   * - Corner, range
     - vring_peak_pct before
     - after
     - t_ns before
     - after
     - floor_v before
     - after
   * - tt, low
     - 8.2
     - 2.9
     - 60.8
     - 56.2
     - -0.042
     - -0.042
   * - tt, high
     - 8.0
     - 3.9
     - 59.9
     - 54.7
     - -0.028
     - -0.026
   * - ss_cold, low
     - 7.7
     - 0.8
     - 69.0
     - 65.7
     - -0.052
     - -0.081
   * - ss_cold, high
     - 7.5
     - 0.6
     - 65.1
     - 59.1
     - -0.029
     - -0.033
   * - ss_hot, low
     - 7.6
     - 2.2
     - 67.8
     - 61.8
     - -0.026
     - -0.025
   * - ss_hot, high
     - 7.5
     - 3.0
     - 64.7
     - 58.6
     - -0.023
     - -0.024
   * - ff_cold, low
     - 8.3
     - 2.7
     - 56.4
     - 52.1
     - -0.037
     - -0.039
   * - ff_cold, high
     - 8.4
     - 3.5
     - 56.4
     - 51.3
     - -0.026
     - -0.026
   * - ff_hot, low
     - 6.0
     - 2.2
     - 56.2
     - 52.9
     - -0.036
     - -0.043
   * - ff_hot, high
     - 5.5
     - 3.0
     - 54.3
     - 51.4
     - -0.022
     - -0.022

No CLK_OUT edge came early in either run. The preset also takes about 5 ns
off the start-up, because the rail turns around sooner. With 20 uA the peak
reached 6.4 % in the high range at ff_cold, and with 40 uA rail_floor read
-0.092 V in the low range at ss_cold, so 30 uA is the only one of the three
that keeps both. The cost is 29 mV of rail_floor's margin at that one point.
The LDO benches run with HOLD low, where the preset is off. The ldo bench
with the preset gives 72.4 and 84.6 degrees and 25.1 dB and 24.6 dB at tt,
84.2 and 91.0 degrees and 31.4 dB and 19.5 dB at ss_cold (low and high
range), and ldo_check at tt gives 61.8 degrees and 22.9 dB over the load
sweep and 0.52 degrees between the methods.

Low-range converter on the ring rail
------------------------------------

The first trial of the V-to-I converter hung its PMOS mirror from VRING. At
VTUNE 1.3 V, equal to VRING, the converter's NMOS stays saturated only while
the mirror diode's source-gate voltage is below the NMOS threshold, so the
low range flattened at the top (146.8 MHz at 1.15 V and 150.0 MHz at 1.3 V
at ss_cold, overlap 1.09). The mirror now hangs from VDDA through a cascode
whose gate is a long pfet_01v8_lvt diode from VDDA on an NBIAS unit, and a
cascode on VRING holds the converter's drain, so neither drain follows VDDA.
With it push in the low range gave 0.46 % and -0.39 % at ss_cold and
0.48 % and 0.08 % at ff_cold at VTUNE 0.4 V and 1.3 V, and 0.30 % at ff_hot
at 0.4 V (push, one signoff sim run each, converter resistor 65 kohm).

Model error at the converter's turn-on
--------------------------------------

With a 65 kohm converter resistor and a 0.2 uA floor the model bench gave
err_pct 5.27 % at ss_cold and 5.40 % at ss_hot with the low-range points
every 0.1 V from 0.4 V to 1.0 V (one signoff sim run at each corner). The
kvco rows held (1.80 and 2.20). A staircase in 0.025 V steps at the five
corners showed why. The converter's nfet_01v8_lvt (W 2 um, L 2 um) turns on
between 0.45 V and 0.6 V over a square-law stretch before the resistor
takes over, and below about 1.5 uA the ring's frequency per unit current
still rises (30 MHz/uA at 0.5 uA to 47 MHz/uA at 1.6 uA at ff_cold), so ln
f bends up and then down within 0.2 V. The best eight points on those scans
gave 2.74 %.

A DC sweep of the converter alone at each corner, mapped through each
corner's measured frequency against current, gave the model error of other
sizings in seconds. A wider converter device sharpened the turn-on but
raised the hot bottoms (30 MHz at ff_hot for W 20 um). A larger floor
softened the turn-on in ln f (2.06 % at twice the floor, bottom 15.9 MHz at
ff_hot, and 1.50 % at three times, bottom 19.4 MHz), and a larger resistor
kept the top of the low range out of the ring's saturation. The kept
sizing is 85 kohm (L 80 um) and a floor of 1.5 times (MFL W 0.63 um), with
the points 0.400, 0.475, 0.575, 0.625, 0.700, 0.775, 0.825 and 1.300 V
from an exhaustive search on the predicted curves. The model bench then gave
err_pct 2.09 % at tt, 1.93 % at ss_cold, 1.89 % at ss_hot, 2.16 % at
ff_cold and 2.11 % at ff_hot (one signoff sim run at each corner on commit
82dbe69).

SB mirror ratio, one attempt on the phase noise
-----------------------------------------------

The SB diode MD now is 4 um wide, as wide as one control device, so it feeds
the eight control devices at 1:8 instead of 1:32. The VTUNE mirror, its
switches, the high-range floor and the SB lift's mirror and cascode are four
times wider with it, so SB sits where it did. The phase-noise estimate at
tt went from -95.2 dBc/Hz to -98.8 dBc/Hz (pnoise, one signoff sim run at
VTUNE 0.858 V, 246 MHz): the SB part from -96.4 dBc/Hz to -102.1 dBc/Hz
(21.3 nV/rtHz through -522 MHz/V), the rail part -102.3 dBc/Hz and the
cell's own -109.4 dBc/Hz. The stretch goal of -100 dBc/Hz is still missed,
now by the rail and SB parts together. Halving both again needs four times
the SB current once more and a quieter LDO, which is not taken. The planted
fault sb_diode_wide moved to 16 um, four times the new width.

Slow start of the converter's cascode bias
------------------------------------------

In the low range at VTUNE 1.3 V and ss_hot, osc read 242 MHz where the model
bench's staircase read 190 MHz. A staircase started at 1.3 V showed the
cause: its first window, 0.30 us to 0.35 us after the start, ran at
241 MHz and every later window at 190.9 MHz. The cascode gates of the
converter's mirror (two pfet_01v8_lvt of W 32 um) were biased by one NBIAS
unit of about 0.3 uA through a switch that only closed in the low range
once VRING was up, so after enable they took about 1 us to come down from
VDDA, and osc measured the ring while the converter's current was still
settling. The bias now runs on eight NBIAS units with the diode eight times
wider, and it stays on in both ranges, so a range switch finds it settled.
osc then reads 190.6 MHz at ss_hot and 228.2 MHz at tt at 1.3 V (one
signoff sim run each).

Clock edges before the low range runs
-------------------------------------

make crossings on the converter found clk_clean_start missed at 9 of the 24
start-up points, every one in the low range: CLK_OUT rose when HOLD fell
and fell again some 50 ns later, before the first full-swing ring cycle,
and the start-up took 118 ns to 145 ns against 62 ns to 70 ns in the high
range. The startup runs at ss_cold and tt showed the same (t_ns 146.9 and
130.3, two CLK_OUT edges). The converter's current needs VRING, which gates
its switch and its NMOS cascode, and NBIAS, which biases the mirror's
cascode, so it arrived 50 ns to 100 ns after HOLD fell. Until then PD sat
at 0.29 V on the floor alone, the held ring stayed with P4 and N4 near
0.9 V, and the converter turned their small difference into a clock edge. A
precharge of PD from VTUNE would load the tuning input, which must stay a
gate load. An nfet_01v8 switch now lifts PD to the ring rail while HOLD is
asserted (in the high range PD is there anyway), and when HOLD falls the
replica diode pulls PD down to its level within a few nanoseconds. The
startup bench then gives t_ns 76.0 ns at ss_cold, 68.5 ns at tt and
65.7 ns at ff_hot with no early edge in the low range, and tune_settle
(66.3 ns) and range_switch hold at ss_cold (one signoff sim run each).

Duty cycle at the low-range bottom
----------------------------------

At ff_hot in the low range at VTUNE 0.4 V (13.2 MHz) CLK_OUT ran at 54.4 %,
although P4 and N4 cross each other at 50.1 % of the period. There the two
phases cross at 0.9 V, above the 0.73 V threshold of the converter's input
inverters, so for about 3.6 ns at each crossing both phases are high and both
inverter outputs low. The complementary pair drives amp high in that state, so
CLK_OUT rose and fell with P4 alone, at the inverter's threshold on P4's slow
edges.

The input inverters became a pair of cross-coupled NAND gates on VRING. The
input devices keep their sizes, so P4 and N4 still carry the same load as the
dummies on the other six outputs. While both phases are high the pair holds,
and CLK_OUT follows the phase that falls. While both are low, as at the
high-range bottom, both NAND outputs are high and the amplifier holds on its
slower bias side, so the falling edge of CLK_OUT comes late there.

That late edge is needed, because at the high-range bottom the ring's own
crossings are off 50 %. Between the crossings of P4 and N4 the extracted core
gives 45.8 % at ss_hot, 46.3 % at tt and 46.9 % at ff_hot, whereas the
schematic ring gives 50.0 % at ss_hot. The phase bus puts P4 beside N1 but has
no N4 beside P1, and the missing 5.6 fF from N4 to P1, added to the extracted
netlist, brought the ss_hot point to 50.4 %. A converter that follows the
crossings more closely (the same NAND pair with the amplifier's inputs swapped
and an inverter after it) gave 45.2 % to 46.9 % at four of the five high-range
bottoms, 47.6 % at the fifth and 48.6 % to 50.5 % at the other points. The
feedback devices set the balance between the two ends of the high range at
ss_hot: with both at W 1 um the pair gave 47.1 % at VTUNE 0.4 V and 53.9 % at
1.3 V, and a wider pfet tail in the amplifier moves both ends up together.
These trials are ngspice runs of the osc deck that signoff sim wrote, with the
converter or the core netlist changed.

The table gives every point of the row (signoff sim, osc at each corner, range
and VTUNE on commit fed6be1), with the same runs on the parent commit 7b34d19
in brackets.

.. list-table:: CLK_OUT duty cycle in %, osc bench
   :header-rows: 1

   * - Corner
     - Low range, 0.4 V
     - Low range, 1.3 V
     - High range, 0.4 V
     - High range, 1.3 V
   * - tt
     - 49.7 (49.6)
     - 51.7 (51.1)
     - 47.8 (48.0)
     - 52.3 (50.9)
   * - ss_cold
     - 48.9 (48.9)
     - 52.6 (52.3)
     - 50.6 (50.8)
     - 52.8 (51.4)
   * - ss_hot
     - 50.0 (50.5)
     - 52.4 (50.5)
     - 47.0 (47.2)
     - 52.8 (50.8)
   * - ff_cold
     - 49.3 (49.3)
     - 51.7 (51.6)
     - 49.2 (49.3)
     - 52.5 (51.4)
   * - ff_hot
     - 50.3 (54.4)
     - 51.5 (50.6)
     - 47.9 (48.0)
     - 52.5 (51.2)

The row is met at every point and leaves the pending list, but with little
room at both ends of the high range: 47.03 % at ss_hot at VTUNE 0.4 V, and
52.81 % and 52.80 % at 1.3 V at ss_hot and ss_cold. At the twenty points the
frequency stays within 0.5 % of the parent's and every swing above 99 %. A
phase bus that is symmetric under the swap of P and N would bring the
high-range bottom back to about 50 % and leave room at the top.

On the same commit func gives 6 rises at every corner, power at tt reads
0.559 mW against 0.553 mW on the parent, and startup reads 53 ns to 62 ns in
the high range and 126 ns to 230 ns in the low range. In the low range
clk_clean_start counts 2 CLK_OUT edges at tt, ss_cold and ss_hot and none at
ff_cold and ff_hot. The parent commit already gives 2 at tt (signoff sim,
startup at tt, low range), so the converter does not cause them. The ripple
row at ss_cold in the low range at VTUNE 0.4 V reads 3.02 % on this commit and
3.10 % on the parent (signoff sim, ripple), so it misses its 1 % apart from
this change.

Supply ripple through the converter's mirror
--------------------------------------------

make ripple-sweep on the converter gave ripple in the low range at VTUNE
0.4 V of 3.20 % at ss_cold, 2.32 % at tt, 1.77 % at ff_cold and 1.53 % at
ss_hot, against 1 % (the ripple bench at the five corners, run by the
sweep), while push there stayed at 0.46 %. At the bottom the mirror carries
only the floor, about 0.24 uA, and its gate node has about 145 kohm to
VDDA through the diode. The NMOS cascode (W 64 um) hung some 50 fF of drain
to quiet nodes on that gate, so at 1 MHz the gate lagged VDDA by about
3 degrees and the mirror's output moved by 1.6 % per volt of VDDA. An .ac
run of the converter alone with the ring's gate load on PD (0.3 pF) showed
the share of each part: the NMOS cascode at W 8 um cut the current's
answer at 1 MHz from 1.50 to 0.31 per volt at ss_cold, the PMOS cascodes
at W 4 um (their drains on PD sit in wells on VDDA) to 0.27, and the
transmission gates' wells on VRING to 0.25, with 2 % less current at
1.3 V. The ripple bench then gives 0.63 % at ss_cold and 0.26 % at tt in
the low range at 0.4 V, push 0.34 % and 0.20 % at ss_cold at 0.4 V and
1.3 V, and the overlap 1.33 at ss_cold and 1.31 at ff_cold (osc, one
signoff sim run each).

LDO loop gain hidden by the ring's lines
----------------------------------------

The whole run of make check on commit 092dfba gave no ldo_pm or ldo_gm at
ss_cold and ff_cold: in the low range at VTUNE 0.4 V the loop gain was still
within 10 dB of unity at 53 MHz, the top tone clear of the ring's lines.
With the converter the ring runs near 10 MHz there, where it ran at tens of
kHz before, and the low tones modulate it, so its lines fill the spectrum
between its harmonics. Above 53 MHz the rail's answer to a 2 mV tone is
about 0.3 mV and the lines 1 MHz away reach 0.05 mV to 0.2 mV. Tones from
53 MHz up are now 8 mV. Run again from the same decks, the low-range end
gave 16 clear tones up to 197 MHz (-15.4 dB) at ss_cold, with the unity
crossing at 20.4 MHz and 85.4 degrees as with 2 mV (20.3 MHz, 85.6
degrees), and at ff_cold 16 tones up to 135 MHz (-16.3 dB), 23.9 MHz and
77.6 degrees.

Model fit points after the ripple repair
----------------------------------------

The narrow cascodes of the ripple repair and the new converter front end
moved the low range's top at ff_hot, and the whole run of make check on
commit 092dfba gave err_pct 3.33 % there, at the midpoint 1.0625 V of the
widest interval (1.96 % at tt, 1.40 % at ss_cold, 2.06 % at ss_hot and
2.32 % at ff_cold). New 0.025 V staircases of the low range at the five
corners, run from that whole run's model decks, put the best eight points
at 2.09 % over the five corners (an exhaustive search with the model's own
monotone cubic, the midpoints off the scan's grid interpolated). The points
are now 0.400, 0.475, 0.575, 0.625, 0.675, 0.775, 0.875 and 1.300 V, which
the same scans put at 2.09 % worst (ff_cold at 0.4375 V) and 2.00 % in the
top interval (ss_cold).

Run time of the whole check
---------------------------

The whole run on commit 092dfba took 192 CPU minutes against the budget of
180. The converter's low range runs faster than the old one over most of its
span (about 10 MHz at 0.4 V against tens of kHz at the cold corners, and up to
270 MHz at 1.3 V), so every low-range run takes more ring cycles' worth of
time steps: by the summed run times ripple went from 26.8 to 36.8 minutes,
the ldo bench from 18.4 to 24.5, the model bench from 18.1 to 23.6 and osc
from 13.2 to 16.7. Run length was cut without dropping a row, corner or
sample. osc, ripple and func apply their point 100 ns after the start instead
of 200 ns (the ring runs about 80 ns after EN, and the window still opens
0.3 us after the point), settle and switch open their windows 0.4 us after
a step instead of 0.5 us (PD and SB settle within 70 ns), and the model's
staircase counts five cycles a window instead of eight after its 0.12 us of
settling. Single runs after the cuts gave the same figures within the
ripple fit's own spread: ripple 0.600 % against 0.633 % at ss_cold in the
low range at 0.4 V, osc 8.64 MHz at tt there, func 6 rises at tt,
range_switch 5 and tune_settle 25.8 ns at ss_cold.

Ideal source in the top level
-----------------------------

The product netlist oliro was built from a wrapper that held a zero-volt
source between the LDO's output VRING and the top of its feedback divider,
so that the ldo bench could open the loop there. Electrically it was a wire,
but it was an ideal source inside the delivered netlist, which the
specification rules out, and a drawn top level would hold one net where the
netlist held two. No check read the product netlist for ideal elements.

oliro now holds the leaves alone, with the divider's top on VRING. The ldo
bench builds its own copy of the top level with the divider's top on a net
of its own and the tones between it and VRING, and the netlist test reads
oliro down to its leaves for any source, controlled source, behavioural
element or switch, and holds the bench's copy to oliro.

IBIAS pin above VDDA at the slow cold corner
--------------------------------------------

In oliro_bias the IBIAS diode returns through an nfet_01v8_lvt switch whose
gate is EN, at VDDA, and whose source is NBIAS, near 0.83 V at ss, -40 C.
With its body effect that switch has almost no gate drive at VDDA 1.62 V,
so 10 uA flows only with the pin at 2.30 V (an .op of oliro_bias alone).
The fixture's ideal source went there, so every bench passed; from a
pfet_01v8 mirror on VDDA, push in the low range at VTUNE 0.4 V is 21.8 % at
ss_cold (signoff sim of push with that mirror in the fixture, outside the
check). The circuit is not changed: the datasheet asks the source to drive
the pin above VDDA at that corner.
