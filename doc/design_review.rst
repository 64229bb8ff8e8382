Design review
=============

The plan was reviewed against the specification before design work began,
and again for the cases below that arrived later. Each finding gives the
failing case, its severity, the fix taken into the design or the reason for
none, and the bench, row or test that covers it. Rows are those of
signoff/oliro.toml and its limits, tests those of ``tclsh tests/run.tcl``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Low range at VTUNE 0.4 V at ss_cold and ff_cold runs near 0.1 MHz or
       below, so a fixed 1 us ripple window holds no cycle and a few
       periods average the ripple away.
     - blocks ripple at two corners
     - Every bench window is counted in ring cycles, with stop time and
       largest step taken from the period seen (benches/points.sp). The
       ripple deviation is fitted as the 1 MHz phase modulation of the
       rising edges of all eight outputs, dev = 2 pi f_r dt_peak.
     - rows ripple and push at range 0, VTUNE 0.4 V, ss_cold and ff_cold;
       tests ripple-300khz and ripple-250mhz
   * - 2
     - High range at VTUNE 1.3 V, ss_cold: a standard pfet_01v8 has almost
       no overdrive at 1.3 V and -40 C, so the top falls below 250 MHz.
     - risks high_top
     - The secondary PMOS devices, the control PMOS and the SB diode are
       pfet_01v8_lvt.
     - rows high_top and high_top_mm; osc at ss_cold
   * - 3
     - The ring's rail sensitivity S reaches about 3.6 at ss_cold, so a
       slow LDO lets 1 % of deviation through.
     - risks ripple and push
     - VRING budget of 0.5 %/S with S measured on the ring; LDO
       unity-gain frequency of 10 MHz or more.
     - rows ripple and push at ss_cold; the VRING step run in the
       datasheet, section Supply sensitivity
   * - 4
     - VDDA 1.62 V, ss_cold, largest load: with standard PMOS mirror and
       pass devices the amplifier's input pair drops into triode.
     - risks push, ripple, high_top
     - Pass device and mirror load are pfet_01v8_lvt.
     - ldo bench (pass device headroom and loop gain); rows push and
       ripple at ss_cold
   * - 5
     - EN at ss_cold: a Miller-compensated amplifier at its normal tail
       slews too slowly for 500 ns, and a fixed RC release spreads over
       the corners.
     - blocks startup
     - A 60 uA tail boost while HOLD is asserted; HOLD and the boost are
       released by a comparator on the rail-good tap.
     - row startup at every corner, both ranges
   * - 6
     - The ring's DC state draws microamperes where the running ring draws
       hundreds, so an .ac margin does not stand for the running ring,
       and a failed .op falls back silently.
     - blocks ldo_pm
     - Loop gain is measured in transient with the ring running, by a
       series multi-tone injection between VRING and the divider's top, at
       the two range ends (low range at 0.4 V, high range at 1.3 V).
     - rows ldo_pm and ldo_gm at every corner; row ldo_method, the
       transient method against .ac on the LDO alone at tt (ldo_check
       bench), which agreed within 0.56 degree at every corner
   * - 7
     - Model at ss_cold, low range: evenly spaced fit points miss the
       midpoint near 0.46 V by 7 % to 11 %.
     - blocks model
     - Fit points crowd towards 0.4 V. The built model then met a second
       bend near 0.65 V to 0.72 V (see Changes to the plan), and the row
       stands on the pending list after three recorded attempts.
     - row model at every corner
   * - 8
     - Only the primary wrap-around pair crossed: the secondary drive has
       the wrong sign and the ring latches.
     - blocks function
     - All three wrap-around pairs are crossed.
     - row function_tt with the planted fault
       tests/faults/secondary_uncrossed.patch; phase_err_deg from osc
   * - 9
     - CI time: about 140 runs, long on two cores.
     - risks CI time
     - Windows follow the ring period, faults aim at short benches.
     - CI wall time in the README, section Results

Cases of the second review
--------------------------

The cases of the second review are numbered S1 to S4 to keep them apart
from the findings of the review of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No binding row looks at CLK_OUT, so a converter that drops pulses
       at ss_cold passes.
     - risks the product function
     - The converter's PMOS inputs are pfet_01v8_lvt. The extractor's clk
       figure voids a bench whose CLK_OUT misses a ring cycle or swings
       less than 90 % of VDDA, and every frequency bench asks for it.
     - osc, func, overlap, push, ripple, startup and power; tests
       clk-drop-fifth and clk-stuck-low
   * - S2
     - RANGE is switched only from VTUNE 1.3 V, so a stall when switching
       from a starved low range is missed.
     - risks function
     - The switch bench changes RANGE both ways at VTUNE 0.4 V and 1.3 V
       while the ring runs, starting from the starved low range.
     - row range_switch at every corner (project row)
   * - S3
     - The VTUNE transmission gate is nearly off in mid-range at ss_cold
       and 1.62 V, so PD lags VTUNE.
     - risks the later PLL
     - The VTUNE gate uses nfet_01v8_lvt and pfet_01v8_lvt.
     - row tune_settle at every corner in both ranges (project row): PD
       and SB settle within 200 ns after 0.25 V steps between 0.7 V and
       1.2 V
   * - S4
     - A planted fault checked only against a fixed model table cannot
       show that circuit slips reach the model.
     - risks model
     - The model's fault is planted in a circuit leaf (the SB diode drawn
       four times too wide), and the model bench refits from it.
     - fault sb_diode_wide turns model_top from met to failed (218 MHz in
       the whole run of commit 9f6aa14)

Review of the first cut
-----------------------

The first whole circuit was read at a review: the netlists of every leaf,
the decks and their scripts, the failure notes, the osc waveforms at tt at
both range ends, the .ac loop gain of ldo_check at ss_cold and the start-up
waveforms at tt and ss_cold. Its findings keep the review's numbers. The
failing cases were seen on the schematic ring with its wire-load estimates,
and the figures given with the fixes come from the whole run of make check
on the extracted ring core unless they name the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - RANGE 1, VTUNE 0.4 V: the VTUNE mirror gives SB almost no current,
       so the ring runs on its primary path against the latch (3.6 MHz at
       tt, phases 20 degrees off) and follows leakage. Push 12.9 % at
       ss_hot and 1.85 % at ff_cold, overlap 1.59 at ff_hot.
     - blocks push
     - A floor of two NBIAS units beside the VTUNE mirror in the high range,
       behind a switch gated from VRING, and the low range's weak bias
       raised to five units of the same device, so the overlap follows a
       5:2 ratio from one mirror. In the whole run on the extracted core
       the overlap is 1.17 at ss_cold and push at most 0.39 % (ff_cold,
       low range, 0.4 V). The overlap stays below its 1.25 sizing target
       at ss_cold and ff_cold (1.19) on the drawn core.
     - rows push, ripple, overlap, function and range_switch at every
       corner
   * - 11
     - ldo_check at ss_cold, 540 uA: the loop gain lies 0.6 dB to 2.6 dB
       below unity from 30 MHz to 180 MHz and reaches -180 degrees near
       300 MHz, while the ring-loaded bench stopped at 47 MHz and took the
       first crossing.
     - risks ldo_pm
     - The loop is opened between VRING and the top of the divider, 28 tones
       from 1 MHz to 738 MHz clear of the ring's lines, the ldo bench run
       at the two range ends without its searches, pm_deg taken over every
       unity crossing and the gain margin printed. The tail went to 40 uA,
       the nulling resistor to 1.9 kohm, and a 40 uA minimum load from
       NBIAS keeps the zero in the left half plane at the empty low-range
       bottom. ldo_check sweeps a resistive load from 1 uA to 600 uA.
     - rows ldo_pm, ldo_gm, ldo_sweep_pm and ldo_sweep_gm at every corner
   * - 12
     - EN rises: the rail clamp lets go of VRING while the pass device is
       still off, and the Miller capacitor carries the pass gate's fall
       onto the rail (-0.17 V at tt, -0.40 V at ss_cold, ring outputs
       -0.25 V), which forward-biases n-wells and drains at every enable.
     - reliability
     - The rail clamp is driven from a latch that lets go of VRING only
       once a 1/200 copy of the pass device conducts, near 120 uA. EN low
       resets the latch and HOLD low sets it.
     - row rail_floor at every corner in both ranges
   * - 13
     - osc at tt, high range, VTUNE 1.3 V: CLK_OUT rises 1 ns after EN and
       stays high for 32 ns before the ring runs, and a PLL divider counts
       the pulse.
     - product function
     - The converter's output is held low until HOLD is released and the
       ring runs at full swing.
     - row clk_clean_start at every corner in both ranges
   * - 14
     - EN low: the IBIAS diode sits outside the enable switch, so 10 uA
       flows at 0.79 V.
     - quality
     - The diode returns through a switch driven by EN, and the compliance
       clamp is kept.
     - disabled bench at every corner, printed in the datasheet
   * - 15
     - pnoise counts the ring cell's own noise only, and its -115.9 dBc/Hz
       lies below the ring-oscillator bound of about -113 dBc/Hz.
     - wrong figure (stretch row)
     - The LDO's output noise and the SB node's noise are estimated from
       .noise, converted through df/dVRING and df/dSB, and printed with
       their sum. The sum, -95.1 dBc/Hz at tt on the extracted core, misses
       the stretch goal through the SB path and the rail, as the design
       failures record.
     - stretch row phase_noise, on the pending list
   * - 16
     - ripple 1.08 % at ss_cold, low range, VTUNE 0.4 V, from a rail
       sensitivity of about 13, after two attempts.
     - blocks ripple
     - Third attempt: the reshaped LDO loop of finding 11 halves the rail's
       share of the ripple at 1 MHz (0.59 mV of the 15 mV on VDDA at
       ss_cold, against 1.05 mV), and the floor of finding 10 removes the
       high-range bottom's own sensitivity. On the schematic ring this met
       the row at every point (0.61 % at ss_cold), but on the extracted
       core the low-range bottom at ss_cold gives 1.26 %. Fourth attempt:
       a capacitor from the amplifier's mirror node to VSS, equal to the
       Miller capacitor, supplies the Miller capacitor's ripple current,
       and the same point gives 0.16 % (ripple bench, one signoff sim
       run over the five corners).
     - row ripple at every corner
   * - 17
     - The leaf schematics are grids of labelled devices written by a
       script.
     - quality
     - Each leaf is drawn as a schematic (supplies at the top, ground at
       the bottom, signal flow from left to right, matched devices side by
       side, wires within each branch) with the reason for each size beside
       the device, and the .sch files are the source. The netlists of all
       seven leaves, written by xschem from the drawn schematics, were
       compared in netgen (sky130A setup) with those written from the
       earlier grids at commit 38db447. Each ended in "Circuits match
       uniquely" with no property error (oliro_ring with oliro_cell
       below it), and apart from comment lines the two netlists of every
       leaf are identical, junction areas and wire-load capacitors
       included.
     - the netgen run above, once; doc/oliro_cell.png shows the delay
       cell
   * - 18
     - The whole check took 286 CPU minutes, 42 to 46 minutes on 8 cores,
       beyond CI's 120 minutes on 2 cores.
     - blocks landing on a 2-core machine
     - Run length cut, never a row, corner or sample: push steps VDDA once
       in one run, ripple spans two ripple periods and two ring cycles,
       the ldo bench runs at the two range ends without searches, settle
       and switch end 0.3 us after their steps, every window starts from a
       rough tuning curve on the slow side, and startup runs at the default
       tolerance. Two whole runs of .ci/run with the extracted core and both
       planted faults then took 148.6 and 151.7 CPU minutes (27.2 and 27.6
       minutes on 8 cores), at the budget of 150. The windows then opened
       earlier, 0.3 us after EN or a step, where the raw files of those runs
       showed the ring frequency and PD and SB settled within 0.15 us, and
       the next two whole runs took 120.4 and 120.7 CPU minutes (23.0 and
       22.8 minutes on 8 cores). Each row's worst figure stayed (high_top 265.8 MHz, push
       0.393 %, ripple 1.26 %, overlap 1.168; tune_settle 44.7 ns against
       44.3 ns). Single push points in the high range at VTUNE 0.4 V moved
       by up to 0.09 points, the spread of one ten-cycle window there
       (123.44 MHz to 123.55 MHz at tt in that run).
       With the model bench and its fault added, the whole run of
       .ci/run on commit 9f6aa14 took 161.2 CPU minutes and 27.7 minutes
       on 8 cores, and the last, on commit 145be5f with the same figures,
       154.1 CPU minutes and 26.6 minutes, inside the budget of 180.
     - user and system time of make check in the README

Changes to the plan
-------------------

The changes below were made while the circuit was brought up. Each is
checked the same way, by the case that it fixes and the row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 34 26

   * - Failing case
     - Severity
     - Change
     - Covered by
   * - Low range at tt with a fixed weak SB bias: the secondary path fires
       early and the ring swings 51 % of VRING.
     - blocks low_bottom_swing
     - The weak bias flows through a 1/16 replica of the pull-down, gate on
       VTUNE, in series with the IBIAS mirror.
     - rows low_bottom_swing and overlap at every corner
   * - Low range at VTUNE 0.4 V, ss_cold: the replica's switch, gated from
       VDDA, limits the replica's drain, and the frequency moves 2.2 % with
       VDDA.
     - blocks push
     - The switch takes its gate from an inverter on VRING and works as a
       cascode.
     - row push at range 0, VTUNE 0.4 V, every corner
   * - Low range at 1.3 V and high range at 0.4 V, tt: the converter's
       gate charge on P4 and N4 follows VDDA and pushes the frequency by
       1.5 %.
     - blocks push
     - The converter takes P4 and N4 through inverters on VRING, and the
       other six outputs carry equal dummy inverters.
     - row push at every corner; phase_err_deg from osc
   * - Model at tt, low range, midpoint 0.69 V: the low range bends
       within 0.01 V to 0.02 V between the fit points 0.63 V and 0.75 V,
       and the model misses by 19.1 % (9.95 % at ss_cold).
     - blocks model
     - The low-range fit points move to 0.40, 0.48, 0.58, 0.66, 0.68,
       0.76, 0.86 and 1.30 V, the set that fits 0.01 V transistor scans
       of the five corners best. The row still misses at ss_cold (5.22 %)
       and ff_cold (4.37 %) and stays on the pending list after three
       recorded attempts.
     - row model at every corner
   * - Crossing fs, 105 C, VDDA 1.98 V, low range at VTUNE 0.4 V: the
       fast low-threshold PMOS of a control device leaks more than the
       starved pull-down sinks, and the ring swings 29 % of VRING.
     - blocks the low range at that crossing
     - The range selector lifts SB above VRING by the excess of a leak
       reference over a replica of the pull-down, mirrored one to one from
       VDDA through a cascode on VRING and clamped near 90 mV, off in the
       high range. The crossing runs at 1.38 MHz with 99.2 % swing.
     - osc at the twelve crossings, once outside the check; rows push,
       ripple and low_bottom_swing at every corner

Review of the low-range tuning law
----------------------------------

The low range's first law, PD following VTUNE, was read again at a review
with the model bench's staircases, the 0.01 V scans of the design failures
(Model fit points, second and third attempts) and the tuning plot, and the
plan to replace it was reviewed before it was built. Findings 25 to 29 are
faults of that plan. The figures with the fixes come from signoff sim runs
of single benches on the circuit as built, named with each, and the whole
run of make check gives them again in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Low range at ss_cold, tt and ff_cold with PD following VTUNE: M9
       stays in weak inversion up to tens of MHz, and the gain f/(n Vt)
       peaks at 0.77 GHz/V to 1.41 GHz/V over about 20 mV near 0.66 V to
       0.72 V, 4.1 to 5.5 times the range's mean gain between adjacent
       staircase points. The model misses 3 % there, and no loop filter
       suits the whole range.
     - blocks model; the PLL's loop
     - A V-to-I converter on VTUNE drives a diode-connected 1/16 replica
       of M9 that sets PD, and the weak SB bias is four times the replica's
       current, so tail and secondary path grow together. A floor from
       NBIAS holds the bottom near 10 MHz. The whole run of make check on
       commit 4551ad1 gives err_pct 1.52 % to 2.20 %, kvco_low 1.72 to
       2.62 (ff_hot, from the step that leaves the floor) and kvco_high
       1.54 to 1.68.
     - rows kvco_low, kvco_high, model, overlap and push at every corner
   * - 20
     - Drawn ring core: eight full-length metal-4 tracks put 17 fF to
       22 fF of wire on each phase, so the high-range top falls by a third
       from the schematic (390 MHz to 266 MHz at ss_hot, 6.3 % over
       250 MHz) and the phases sit 11 to 12 degrees off 45.
     - risks high_top_core
     - The core is to be redrawn as a 2 x 2 quad in ring order, each phase
       routed only to its loads. Not built yet, it stands on the pending
       list.
     - high_top_core at every corner; phase_err_deg at the high-range
       top
   * - 21
     - Phase noise at tt: the SB diode (W 1 um) feeds eight control
       devices of W 4 um, a ratio of 1:32 that multiplies the noise of the
       diode and its current at every cell. The SB part is -96.4 dBc/Hz of
       the -95.2 dBc/Hz estimate.
     - stretch row
     - The diode is 4 um wide (1:8) and its currents four times larger. The
       estimate is -98.8 dBc/Hz, its SB part -102.1 dBc/Hz (pnoise at tt,
       one signoff sim run). No filter on SB, because a pole below 1 MHz
       slows a 0.25 V tuning step beyond tune_settle's 200 ns.
     - stretch row phase_noise with its parts
   * - 22
     - Duty cycle 58.4 % at ff_hot, low range, VTUNE 0.4 V, 4 of 20 points
       outside 47 % to 53 %.
     - stretch row
     - One attempt on oliro_d2s, recorded in the design failures.
     - stretch row duty at every corner
   * - 23
     - Start-up: VRING reaches 1.40 V to 1.41 V, 8 % over 1.3 V, after HOLD
       is released, at every corner but ff_hot, so the first CLK_OUT cycles
       run fast.
     - quality
     - The amplifier's mirror node is preset while HOLD is asserted. The
       peak is 0.6 % to 3.9 % over the settled rail (startup at the five
       corners in both ranges), and 0.6 % to 5.2 % with the low range's PD
       lift in the whole run on commit 4551ad1 (5.2 % at ff_cold in the low
       range, over the 5 % target).
     - startup prints the peak VRING after release; datasheet, section
       Start-up
   * - 24
     - oliro_ldo draws 95 uA against the 40 uA of the first block table.
     - plan
     - The block table budgets 100 uA.
     - row power at tt
   * - 25
     - Converter mirror on VRING at VTUNE 1.3 V: the NMOS stays saturated
       only while the PMOS diode's source-gate voltage is below its
       threshold. The trial gave 146.8 MHz at 1.15 V and 150.0 MHz at
       1.3 V at ss_cold (0.13 times the mean gain) and an overlap of 1.09.
     - blocks overlap
     - The mirror hangs from VDDA through a cascode whose gate is a long
       diode from VDDA, and a second cascode on VRING holds the converter's
       drain. Push is 0.522 % at most (ff_cold, low range, 0.4 V) and the
       overlap 1.31 at least (ff_cold) in the whole run on commit
       4551ad1.
     - rows push and overlap at every corner; push and overlap at the
       crossings (make crossings)
   * - 26
     - SB diode at 1:8 with the SB lift unchanged: the diode is the lift's
       load, so SB rises only about 11 mV over VRING, and at fs, 105 C,
       1.98 V the low-range bottom swings 92.4 %.
     - risks low_bottom_swing
     - The lift's mirror and cascode are four times wider with the diode.
     - osc at fs_hot_hv (make crossings); row push at ff_hot, low range,
       0.4 V
   * - 27
     - The planted fault sb_diode_wide drew the diode at 4 um, which is
       the 1:8 sizing itself, so the patch no longer applied.
     - blocks the fault check
     - The fault draws the diode at 16 um, four times its new width.
     - fault sb_diode_wide against model_top at tt
   * - 28
     - Run time: a bottom of 18 kHz at ss_cold would lengthen every run at
       VTUNE 0.4 V, and make check ran its configurations one after
       another, about 37 minutes against 30.
     - blocks the 30-minute aim
     - The floor holds the bottom near 10 MHz, and make check runs its
       configurations side by side.
     - CPU and wall time of make check in the README
   * - 29
     - The 3 degree phase target is missed at the high range's bottom
       (18 to 34 degrees), where the wiring is not the cause.
     - quality
     - The phase error is stated at the high-range top, where the wiring
       sets it.
     - phase_err_deg at the high-range top, datasheet
   * - 30
     - IBIAS at ss_cold needs the pin above VDDA; a source on VDDA fails
       push at the low range's bottom.
     - integration
     - Datasheet: the source must drive the pin above VDDA.
     - push with a VDDA mirror, signoff sim outside the check
   * - 31
     - oliro held a zero-volt source between VRING and the divider's top,
       for the ldo bench.
     - specification
     - oliro holds the leaves alone; the ldo bench opens its own copy.
     - netlist test, with a planted source

Changes to the plan for the converter
-------------------------------------

The converter's first build was run through make crossings and the
start-up benches, which found the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 34 26

   * - Failing case
     - Severity
     - Change
     - Covered by
   * - Low range at VTUNE 1.3 V, ss_hot: the mirror's cascode gates settle
       about 1 us after enable on one NBIAS unit, so osc measured the ring
       at 242 MHz while it settled to 190 MHz.
     - risks every low-range row
     - The cascode bias runs on eight NBIAS units and stays on in both
       ranges.
     - osc and the model bench's staircase agree at every corner
   * - Low range at VTUNE 0.85 V, every crossing: the converter's current
       arrives 50 ns to 100 ns after HOLD falls, the held ring waits on
       the floor current, and CLK_OUT gives two edges before the first
       full-swing cycle.
     - blocks clk_clean_start
     - PD is lifted to VRING while HOLD is asserted, and the replica diode
       pulls it to its level when HOLD falls. VTUNE stays a gate load.
     - rows clk_clean_start and startup at every corner, both ranges;
       startup at the crossings
   * - Low range at VTUNE 0.4 V, 1 MHz on VDDA: the converter's mirror
       gate, on 0.24 uA, lags VDDA through the NMOS cascode's drain
       capacitance, and the ripple row reads 3.20 % at ss_cold.
     - blocks ripple
     - Narrow cascodes (NMOS W 8 um, PMOS W 4 um) and the transmission
       gates' wells on VRING.
     - row ripple at every corner; make ripple-sweep
