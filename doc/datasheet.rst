OLIRO two-range clock VCO
=========================

OLIRO is a ring VCO for the system PLL of a SKY130 microcontroller. It runs
from the shared 1.8 V rail VDDA, regulates its own 1.3 V ring rail VRING, and
covers 20 MHz to 250 MHz in two ranges without trim. RANGE selects the range
and VTUNE tunes within it, and the frequency rises with VTUNE in both ranges,
so the PLL sees one gain sign. CLK_OUT is a CMOS clock on VDDA.

Every figure in this datasheet comes from ngspice at transistor level, with
the ring core as drawn and extracted (capacitance only) and the other leaves
from their schematics, in one whole run of ``make check`` on a clean clone
(2026-12-25), unless it says otherwise. No figure comes from a model yet.

Ports
-----

The top level is ``.subckt oliro VDDA VSS EN RANGE VTUNE VREF IBIAS CLK_OUT``
in spice/oliro.spice.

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
     - bias current, sunk by an NMOS diode
   * - CLK_OUT
     - output
     - CMOS on VDDA
     - clock, rated for 50 fF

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
real secondary current rather than on leakage. In the low range PD follows
VTUNE through a low-threshold transmission gate and starves every cell, while
SB carries a weak bias. The weak bias flows through a replica of the
pull-down (gate on VTUNE) in series with a mirror of IBIAS, so each secondary
branch stays below its cell's pull-down current at the bottom of the range
and is capped by the mirror higher up. The low range at 1.3 V and the high
range at 0.4 V are the same ring with PD at VRING, differing only in SB
current. The weak bias and the floor are five and two units of one NBIAS
mirror, so the overlap follows their ratio at every corner. The switches
above both currents take their gates from the ring rail, so the mirror
drains do not follow VDDA.

The LDO makes VRING from VDDA with a five-transistor error amplifier
(nfet_01v8 pair, pfet_01v8_lvt mirror), a pfet_01v8_lvt pass device and Miller
compensation with a nulling resistor. Its feedback divider (res_high_po) sets
1.3 V from VREF and has a second tap, VGOOD, that crosses VREF at 95 % of
1.3 V. The converter takes P4 and N4 through inverters on VRING (the other six
outputs carry equal dummy inverters), then a self-biased complementary
amplifier and an output inverter on VDDA drive CLK_OUT.

Enable and start-up
-------------------

With EN low the pass gate is pulled to VDDA, VRING is discharged, the bias and
the converter are off, and HOLD pins P1 low. When EN rises, the bias and the
LDO start and HOLD switches a 60 uA tail boost into the error amplifier. The
rail stays clamped to VSS until a small copy of the pass device sees it
conduct, because the Miller capacitor would otherwise carry the pass gate's
fall onto the floating rail. A comparator releases HOLD and the boost
together when VGOOD passes VREF, and a latch keeps them released until EN
falls, with the comparator switched off. Because cell 1 was held against the
ring, the release starts a wave around the loop, and the even-stage ring
cannot stay latched.

.. list-table:: Start-up at VTUNE 0.85 V (startup bench, whole run)
   :header-rows: 1

   * - Corner
     - EN to full swing, low range
     - High range
     - Lowest VRING or ring output, low range
     - High range
   * - tt
     - 65 ns
     - 64 ns
     - -42 mV
     - -26 mV
   * - ss_cold
     - 70 ns
     - 89 ns
     - -45 mV
     - -37 mV
   * - ss_hot
     - 73 ns
     - 70 ns
     - -23 mV
     - -23 mV
   * - ff_cold
     - 58 ns
     - 59 ns
     - -37 mV
     - -32 mV
   * - ff_hot
     - 59 ns
     - 58 ns
     - -38 mV
     - -21 mV

With EN low the macro draws leakage only. The IBIAS diode returns through a
switch driven by EN, so the bias pin carries only the leakage of that switch,
and the pin's voltage is then set by the current source's own compliance (the
fixture clamps it one diode above VDDA). Most of the leakage at ff_hot is that
of the 200 um pass device, whose gate is pulled to VDDA while VRING is held at
ground.

.. list-table:: Current with EN low at the VDDA of each corner, RANGE high, VTUNE 1.3 V (signoff sim of the disabled bench, one run a corner, which make check does not run)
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

.. list-table:: Frequency in MHz against VTUNE (func bench, whole run)
   :header-rows: 1

   * - Corner
     - Range
     - 0.4 V
     - 0.7 V
     - 1.0 V
     - 1.3 V
   * - tt
     - low
     - 0.63
     - 45.8
     - 154
     - 170
   * - tt
     - high
     - 124
     - 178
     - 272
     - 329
   * - ss_cold
     - low
     - 0.04
     - 60.3
     - 150
     - 161
   * - ss_cold
     - high
     - 138
     - 153
     - 222
     - 275
   * - ss_hot
     - low
     - 1.16
     - 30.9
     - 99.7
     - 115
   * - ss_hot
     - high
     - 61.3
     - 136
     - 223
     - 266
   * - ff_cold
     - low
     - 0.27
     - 86.0
     - 211
     - 228
   * - ff_cold
     - high
     - 190
     - 225
     - 331
     - 409
   * - ff_hot
     - low
     - 4.91
     - 42.4
     - 115
     - 141
   * - ff_hot
     - high
     - 87.4
     - 178
     - 285
     - 346

.. figure:: tuning.png

   Frequency against VTUNE at the five corners (func bench), drawn by
   tools/plot_tuning.tcl from the bench's printed figures. The dotted lines
   mark 20 MHz and 250 MHz.

Below the threshold of the pull-down the low range rises exponentially with
VTUNE, and its bottom spreads from 40 kHz (ss_cold) to 4.9 MHz (ff_hot) in
the osc bench. The high range at 0.4 V runs on the floor and starts at
61 MHz (ss_hot) to 190 MHz (ff_cold) in the func bench. Its overlap with the
low range is thinnest at the cold corners, 1.17 at ss_cold and 1.19 at
ff_cold (overlap bench), where the ring's frequency is steepest in SB
current. The top of the high range is 266 MHz at ss_hot (osc bench), 6 %
above 250 MHz.

Ring supply regulator
---------------------

The regulator is a five-transistor error amplifier on a 40 uA tail, a 200 um
pfet_01v8_lvt pass device and a 1.8 pF Miller capacitor with a 1.9 kohm
nulling resistor. A 40 uA sink mirrored from NBIAS is its minimum load,
because at the low-range bottom the ring draws almost nothing. With the 15
uA divider that makes 95 uA of quiescent current by design. After EN rises,
the rail stays clamped to VSS until the pass device conducts, so that the
pass gate's fall does not pull it below ground through the Miller capacitor.

The loop gain is measured in transient with the ring running (ldo bench).
Twenty-eight 2 mV tones from 1 MHz to 738 MHz are injected in series between
VRING and the top of the feedback divider, at the two range ends (low range
at VTUNE 0.4 V, high range at 1.3 V), which bracket the ring's current. A
tone is used only where the ring's own lines 1 MHz to either side stay below
a tenth of its level. The phase margin is the smallest at any unity
crossing, and the gain margin is read where the phase passes -180 degrees.
Every run below crossed unity once.

.. list-table:: LDO loop with the ring as load (ldo bench, whole run)
   :header-rows: 1

   * - Corner
     - UGF, low range
     - Phase margin
     - Gain margin
     - UGF, high range
     - Phase margin
     - Gain margin
   * - tt
     - 22.9 MHz
     - 91 deg
     - 31.7 dB
     - 21.7 MHz
     - 103 deg
     - 24.3 dB
   * - ss_cold
     - 27.1 MHz
     - 103 deg
     - 25.2 dB
     - 24.9 MHz
     - 111 deg
     - 17.5 dB
   * - ss_hot
     - 20.7 MHz
     - 100 deg
     - 28.6 dB
     - 16.3 MHz
     - 103 deg
     - 25.7 dB
   * - ff_cold
     - 31.2 MHz
     - 92 deg
     - 27.7 dB
     - 28.7 MHz
     - 102 deg
     - 22.9 dB
   * - ff_hot
     - 19.9 MHz
     - 91 deg
     - 33.5 dB
     - 18.1 MHz
     - 96 deg
     - 27.4 dB

The supply current at the two ends is 106 uA to 128 uA in the low range and
271 uA (ss_cold) to 380 uA (ff_hot) in the high range, from the same runs.

The ldo_check bench repeats the measurement on the LDO alone with a 2 pF
and resistive load. Its .ac sweep over loads from 1 uA to 600 uA finds no
smaller margin between the range ends, and its transient tones agree with
.ac within 0.56 degree of phase margin at 60 uA and 540 uA.

.. list-table:: LDO alone over the load sweep (ldo_check bench, whole run)
   :header-rows: 1

   * - Corner
     - Smallest phase margin
     - Smallest gain margin
   * - tt
     - 74.0 deg
     - 17.3 dB
   * - ss_cold
     - 86.3 deg
     - 13.4 dB
   * - ss_hot
     - 78.1 deg
     - 19.1 dB
   * - ff_cold
     - 70.9 deg
     - 17.4 dB
   * - ff_hot
     - 70.1 deg
     - 24.0 dB

Supply sensitivity
------------------

S is the ring's frequency sensitivity to its rail, (df/f)/(dV/V). It was
measured once, outside the project's benches, on the ring and the range
selector alone with an ideal VRING stepped from 1.3 V to 1.313 V, in the high
range at VTUNE 1.3 V: S = 1.8 at tt and S = 2.85 at ss_cold. At the bottoms
of the ranges S is far larger. From the ripple bench with the first-cut
LDO, where VRING carried 1.05 mV of the 15 mV at 1 MHz, it came to about 13
at ss_cold in both ranges at VTUNE 0.4 V (whole run of the first cut, on the
schematic). The reshaped LDO lets 0.59 mV through at that point, and the
deviation there fell from 1.08 % to 0.61 % (one signoff sim run of the ripple
bench at ss_cold, low range, 0.4 V, on the schematic ring with its wire-load
estimates). On the extracted core the same point gives 1.26 %,
above the 1 % limit, while every other ripple point stays at 0.39 % or less
(ripple bench, whole run). The S figures above were measured on the
schematic ring.

Sign-off figures
----------------

The rows, their limits and their figures stand in the README, section Results,
and the pending list (signoff/pending) holds every row that is not met yet.
