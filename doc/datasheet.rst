OLIRO two-range clock VCO
=========================

OLIRO is a ring VCO for the system PLL of a SKY130 microcontroller. It runs
from the shared 1.8 V rail VDDA, regulates its own 1.3 V ring rail VRING, and
covers 20 MHz to 250 MHz in two ranges without trim. RANGE selects the range
and VTUNE tunes within it, and the frequency rises with VTUNE in both ranges,
so the PLL sees one gain sign. CLK_OUT is a CMOS clock on VDDA.

Every figure in this datasheet comes from the schematic (transistor level,
with junction areas and estimated wire loads) in ngspice, in one whole run of
``make check`` on a clean clone, unless it says otherwise. That run predates
the drawn ring core, which is about a third slower at the top of the high
range (see layout.rst). No figure comes from a model yet.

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
LDO start and HOLD switches a 60 uA tail boost into the error amplifier. A
comparator releases HOLD and the boost together when VGOOD passes VREF, and a
latch keeps them released until EN falls, with the comparator switched off.
Because cell 1 was held against the ring, the release starts a wave around
the loop, and the even-stage ring cannot stay latched.

.. list-table:: Start-up, EN to full-swing oscillation at VTUNE 0.85 V (startup bench)
   :header-rows: 1

   * - Corner
     - Low range
     - High range
   * - tt
     - 72 ns
     - 61 ns
   * - ss_cold
     - 106 ns
     - 102 ns
   * - ss_hot
     - 87 ns
     - 69 ns
   * - ff_cold
     - 58 ns
     - 55 ns
   * - ff_hot
     - 61 ns
     - 54 ns

With EN low the macro draws leakage only. The IBIAS diode returns through a
switch driven by EN, so the bias pin carries only the leakage of that switch,
and the pin's voltage is then set by the current source's own compliance (the
fixture clamps it one diode above VDDA). Most of the leakage at ff_hot is that
of the 200 um pass device, whose gate is pulled to VDDA while VRING is held at
ground.

.. list-table:: Current with EN low at the VDDA of each corner, RANGE high, VTUNE 1.3 V (disabled bench, one run a corner)
   :header-rows: 1

   * - Corner
     - From VDDA
     - Into IBIAS
   * - tt
     - 11.0 nA
     - 0.047 nA
   * - ss_hot
     - 143 nA
     - 0.17 nA
   * - ss_cold
     - 0.055 nA
     - 0.0023 nA
   * - ff_cold
     - 0.76 nA
     - 0.059 nA
   * - ff_hot
     - 6.0 uA
     - 10.5 nA

Tuning
------

.. list-table:: Frequency in MHz against VTUNE (func bench)
   :header-rows: 1

   * - Corner
     - Range
     - 0.4 V
     - 0.7 V
     - 1.0 V
     - 1.3 V
   * - tt
     - low
     - 0.82
     - 19.0
     - 43.8
     - 57.7
   * - tt
     - high
     - 3.50
     - 193
     - 399
     - 487
   * - ss_cold
     - low
     - 0.059
     - 19.3
     - 127
     - 152
   * - ss_cold
     - high
     - 63.0
     - 182
     - 339
     - 410
   * - ss_hot
     - low
     - 1.38
     - 15.0
     - 26.5
     - 30.8
   * - ss_hot
     - high
     - 6.50
     - 120
     - 319
     - 390
   * - ff_cold
     - low
     - 0.37
     - 24.2
     - 143
     - 193
   * - ff_cold
     - high
     - 14.7
     - 269
     - 489
     - 600
   * - ff_hot
     - low
     - 5.69
     - 25.9
     - 51.3
     - 65.6
   * - ff_hot
     - high
     - 41.3
     - 176
     - 394
     - 490

.. figure:: tuning.png

   Frequency against VTUNE at the five corners (func bench), drawn by
   tools/plot_tuning.tcl from the bench's printed figures. The dotted lines
   mark 20 MHz and 250 MHz.

Below the threshold of the pull-down the low range rises exponentially with
VTUNE, and its bottom spreads from 60 kHz (ss_cold) to 6.7 MHz (ff_hot) in
the osc bench. The high range at 0.4 V runs on the floor and starts at
55 MHz (ss_hot) to 245 MHz (ff_cold) in the same bench. Its overlap with the
low range is thinnest at the cold corners, 1.29 at ss_cold (overlap bench),
where the ring's frequency is steepest in SB current.

Ring supply regulator
---------------------

The LDO's loop gain is measured in transient with the ring running (ldo
bench), by twelve 2 mV tones injected in series between the divider tap and
the error amplifier's feedback gate, at the VTUNE that gives 20 MHz in the
low range and 250 MHz in the high range.

.. list-table:: LDO loop with the ring as load (ldo bench)
   :header-rows: 1

   * - Corner
     - UGF, ring at 20 MHz
     - Phase margin
     - UGF, ring at 250 MHz
     - Phase margin
   * - tt
     - 15.7 MHz
     - 116 deg
     - 12.6 MHz
     - 115 deg
   * - ss_cold
     - 18.9 MHz
     - 127 deg
     - 15.1 MHz
     - 125 deg
   * - ss_hot
     - 10.9 MHz
     - 117 deg
     - 9.9 MHz
     - 116 deg
   * - ff_cold
     - 19.8 MHz
     - 113 deg
     - 15.9 MHz
     - 114 deg
   * - ff_hot
     - 12.3 MHz
     - 105 deg
     - 10.6 MHz
     - 106 deg

VRING settles between 1.2997 V (ff_hot) and 1.3016 V (ff_cold) in the high-range runs.

The same injection on the LDO alone, with resistive loads of 60 uA and
540 uA, agrees with an .ac analysis of the opened loop within 0.06 degree of
phase margin at tt (ldo_check bench, whole run) and within 0.08 degree at
ss_cold (one run of the same bench).

Supply sensitivity
------------------

S is the ring's frequency sensitivity to its rail, (df/f)/(dV/V). It was
measured once, outside the project's benches, on the ring and the range
selector alone with an ideal VRING stepped from 1.3 V to 1.313 V, in the high
range at VTUNE 1.3 V: S = 1.8 at tt and S = 2.85 at ss_cold. At the bottoms
of the ranges S is far larger. From the ripple bench, where VRING carries
1.05 mV of the 15 mV at 1 MHz, it comes to about 13 at ss_cold in both
ranges at VTUNE 0.4 V, which is why the ripple row is not met there.

Sign-off figures
----------------

The rows, their limits and their figures stand in the README, section Results,
and the pending list (signoff/pending) holds every row that is not met yet.
