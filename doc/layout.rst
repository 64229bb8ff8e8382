Ring core layout
================

The ring core oliro_ring is drawn by layout/ring_core.tcl, a Magic script that
places the kit's own device generators and draws every wire as a plain
rectangle. ``make layout`` runs the script, checks DRC and LVS through
``signoff run signoff/oliro_core.toml --only drc,lvs``, writes the extracted
netlist with ``signoff extract``, and repeats ``make ring`` at VTUNE 1.3 V on
it. The GDS, the Magic cells and the extraction stay under build/.

.. image:: ring_core.png

Floorplan
---------

The core is 69.0 um by 21.5 um over its guard ring. The four ring cells
stand in one row at a pitch of 12 um, cell 1 on the left. Each cell is
mirror-symmetric about its own axis, with the OUTN half on the left and the
OUTP half on the right. From the bottom up a cell holds:

- the pull-down device (W 8 um, L 1 um) on the ground rail, gated by the PD
  line on metal 2;
- the two primary devices, each with the hold device or its dummy beside it
  on the same output;
- the phase bus;
- the first n-well tier, with the two latch devices and a ring-rail tap;
- the second n-well tier, with the two secondary devices, their current
  sources, the SB line on metal 2 and a second ring-rail tap.

Keeping the secondary branch in its own tier above the latch halves the cell
width, which sets the length of the phase bus. The six converter input copies
stand upright at the right end of the row at a pitch of 1.6 um, each pair
with one gate stub. Shorted dummies end the row on both sides: an NMOS and the
three PMOS sizes of a cell half on the left, and a converter pair on the
right. A p+ guard ring tied to VSS surrounds the core.

Phase bus and crossings
-----------------------

Each of the eight phases has its own track on metal 4, 0.3 um wide at a pitch
of 0.7 um, running the whole length of the cells and converter copies
(57 um). Every tap is a metal 2 stub, 0.14 um wide, that crosses the whole bus
and drops onto the track of its own net through a via stack. Every primary and
secondary connection therefore carries the same metal whichever track it
uses, and the three wrap-around pairs (cell 4 to cell 1, cell 3 to cell 1 and
cell 4 to cell 2) are crossed only by the tracks their taps land on, inside
the array. Each output has one spine that runs from the primary drain across
the bus to the latch and secondary drains.

The tracks are ordered P1, P2, P3, P4, N1, N2, N3, N4, so neighbouring
tracks are 45 degrees apart. Coupling between them acts with a weight of
1 - cos 45 degrees, about 0.29, whereas a complementary pair side by side
would count twice.

Matching
--------

The four cells are drawn by the same procedure and differ only in the
tracks their taps land on. Every output carries the same devices: its driver,
its latch and secondary drains, one hold device or dummy, the next primary
gate, the secondary gate two cells on, and a converter input (a copy on P1 to
N3, the converter itself on P4 and N4). The edge tracks P1 and N4 have one
neighbouring track instead of two, so they carry less wire capacitance.

Ports
-----

Every port is labelled on metal in the top cell.

=======  ======  =============================================
Port     Layer   Place
=======  ======  =============================================
P1..N4   met4    left end of each phase track
PD       met2    left end of the pull-down line
SB       met2    left end of the secondary bias line
VRING    met1    left end of the lower ring-rail tap
VSS      met1    left end of the ground rail
HOLD     met1    gate strap of the hold device, cell 1 OUTP half
=======  ======  =============================================

Extraction
----------

Extraction is capacitance only. Each phase node gets 17 fF to 22 fF of wire
capacitance, of which 5.6 fF goes to each neighbouring track, 2.5 fF to
VRING and 2.5 fF to VSS (P2 in the extracted netlist). The whole core carries
229 fF of wiring (oliro_ring.wiring_fF). The schematic carried
3 fF to VSS on each phase as its wire-load estimate (C1..C8). These estimates
were dropped when the core was drawn, and every row in signoff/oliro.toml
now simulates the extracted ring.

The frequency at the top of the high range (RANGE 1, VTUNE 1.3 V) falls by a
third from the schematic to the extracted core. The locked row high_top_core
(250 MHz or more) holds at every corner.

=========  ===========================  ===============
Corner     Schematic with C1..C8 (MHz)  Extracted (MHz)
=========  ===========================  ===============
tt         486.9                        329.5
ss_hot     389.6                        265.8
ss_cold                                 274.7
ff_cold                                 408.8
ff_hot                                  346.0
=========  ===========================  ===============

The extracted figures come from the whole run of ``make check`` on a clean
clone (signoff/oliro_core.toml, bench osc, range=1, vtune=1.3, every corner),
and signoff/oliro.toml gives the same figures on the same core. The schematic
figures come from ``signoff sim signoff/oliro.toml osc --schematic`` at the same point
on the commit before the core was drawn. On the extracted core the eight
phases are 10.9 degrees off at tt and up to 12.3 degrees at ss_cold
(phase_err_deg, same runs), against 1.9 degrees on the schematic at tt. The phase nodes are not loaded
equally. P4 and N4 carry about 2 fF less than the others, because the bench
loads them with the converter and no wire, and P1 and N4 sit at the edges of
the bus.

The wire from P4 and N4 to the converter belongs to the top level. A trial
that drew it inside the core, as two stubs like the copies' gate stubs between
the copies, balanced the phases (7.5 degrees at ss_hot) and gave 256.4 MHz at
ss_hot (osc, ss_hot, range=1, vtune=1.3). The top level should therefore keep
that wire short, because the locked row has only 6.3 % of margin at ss_hot (265.8 MHz).

Other rows on the extracted ring
--------------------------------

Every row of signoff/oliro.toml simulates the extracted ring with the other
leaves from their schematics, and the README (section Results) gives their
figures from the whole run of make check.
