.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings, their fixes and the tests that hold them
.. ----------------------------------------------------------------------------

===========================
Yucca Bandgap Design Review
===========================

1 Design and review
===================

yucca_bandgap is a current-mode bandgap reference for SKY130. It runs from
VDDA (3.0 to 3.6 V), is enabled from VCCD through a level shifter, and delivers
VREF near 0.6 V and a mirrored IBIAS. A PMOS mirror driven by a folded-cascode
error amplifier holds VX equal to VY across a 1:8 PNP array and xhigh_po
resistors. A start-up and a VCCD-present detector set the enable state.

The architecture of the block was examined before design work against the
requirements and the locked specification, and once more after the study and
layout plan were added. The findings are those of the "Design Review of the
Yucca Bandgap Plan" (Sections 2 to 7). The architecture carries every fix,
and no limit was changed.

So far the primitive library is built: guard rings, PNP and resistor arrays,
MOS rows, matched pairs, current mirrors, MIM arrays, via stacks and wires,
with the layout checks of yucca/checks. The four cells of the block have
schematics, rendered from design/sizing.toml, and the tc, iq, psrr, line,
amp, loop, mc, startup, startup_offset, vccd_loss, vccd_loss_disabled,
vccd_absent_powerup and shifter benches hold them at the five corners. The
block has no layout and no study yet, so the tests of several findings have
not been run, and each of them stands in signoff/pending.

The run named "the primitives run" below is ``make test`` by .ci/run on a
clean clone of main on 2026-12-25 (8 cores), which runs pytest,
``python -m yucca.checks`` and ``signoff run`` on both configurations. The
run named "the AC run" is ``signoff run signoff/bandgap.toml`` in the main
tree on 2026-12-25 at commit 9ffd2b5 (8 cores), after the amplifier was
resized (Section 8). The run named "the MC run" is ``make test`` by .ci/run
on a clean clone of main at commit ac69fd8, pinned to two cores, after the
amplifier and the core mirror were resized for offset (Section 9). The
run named "the start-up run" is ``make test`` by .ci/run on a clean clone
of main at commit b1476ee, pinned to two cores, after the start-up,
enable, VCCD and shifter benches were built (Section 10). Its figures are
listed at every corner and temperature in "Yucca Bandgap Schematic",
Sections 2 to 8, which hold the MC run's figures no longer, except the
mismatch figures of Section 5, which are the MC run's and ``make mc500``'s.
The run named "the repair run" is ``make test`` by .ci/run on a clean clone
of main at commit c9d69c0, pinned to two cores, after the review
repairs of Section 11; it replaces the start-up run as the source of those
Sections' figures where the two differ.
The run named "the continuation run" is ``make test`` by .ci/run on a
clean clone of main at commit 56bde53, pinned to two cores with nothing
else running on the machine, after the benches were moved to continuation
and shortened (Section 13).

2 Findings
==========

The findings of the first round are listed below in order of severity, with
the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 7 25 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up can release into the diodes-off band
     - tt, -40 C. VY - VX is -0.9 mV at 1.7 uA (3.33 uA final) against an
       offset sigma near 3 mV, so the loop parks with VREF near 0.3 V.
     - high
     - Release on PNP conduction with 3 sigma margin. Steady start-up
       current under 1 % of the PTAT current.
     - The start-up of the core senses VX - VQ2, which is the drop across
       R3 in the loop, against the offset of a 2:1 PMOS pair, so it
       releases on conduction in Q2 (case T3), through a 2/2 um pull-down
       (case S1). In the start-up run: startup_settle at most 31.13 us
       (fs, 125 C); startup_offset, 10 mV of either sign at -40 and 125 C,
       at most 33.25 us (fs, 125 C, +10 mV); startup_current at most
       0.0039 % of the PTAT current (102 pA, sf, 125 C); the fault
       startup_gate_vss caught by spec:startup_settle, 200 at all fifteen
       points. ``make startup_mc`` at commit b1476ee: 40 samples at ss and
       fs, -40 C, all settled in 9.82 to 12.55 us. The extracted items
       stand in signoff/pending.
   * - R2
     - The kit's combined model set loses the temperature coefficient of
       xhigh_po under ngspice-45
     - The plan withdrew the finding, but on this machine it holds for the
       body of the unit on the combined set, which signoff simulates (case
       T1). A 2.85 x 18.94 um unit of that set reads 13.602, 13.605 and
       13.589 kOhm at -40, 27 and 125 C (tt), where the body's tc1 and tc2
       give +11.0 % and -11.7 %. libs.tech/ngspice writes the same
       coefficients on the instance line, where they apply.
     - high
     - The block meets its temperature row on both sets. tc_ppm runs on
       the combined set as signoff gives it, and the own row
       tc_ppm_resistor_tc (at most 60 ppm/C at every locked corner) runs
       the same tc deck on libs.tech/ngspice through a command bench, with
       the process section, supply, VCCD and resistor and capacitor corner
       files of signoff's own header for that corner. R2 / R3 stays at 9.6
       until the study.
     - tests/test_resistor_tc.py holds the libs.tech/ngspice unit to
       +10.9 % and -11.6 % (the long unit) and +10.5 % and
       -11.2 % (the core's 3.8 um unit) within 0.3 %, by hand calculation
       with that set's end resistance, which carries no coefficient, and keeps the combined set's flat readings as strict
       xfails (row yucca:test:xhigh_po_tc). In the repair run
       tc_ppm_resistor_tc/schematic reads 18.96, 29.52, 17.93, 18.95 and 18.97 ppm/C at
       tt, ss, ff, sf and fs. The extracted
       item waits in signoff/pending.
   * - R3
     - The amplifier's self-bias defines no current
     - Self-biased sinks give I_branch = I_sink - I_tail/2, which runs away
       (gain 1.5). VDDA - Vtn - abs(Vtp) spans 0.84 V (ss, 3.0 V, -40 C) to
       2.04 V (ff, 3.6 V, 125 C).
     - high
     - Sinks and cascodes biased from a branch of about 1 uA fed from GATE.
     - The amp bench prints the tail, reference, sink and folding-branch
       currents, and the row amp_bias_ratio holds six ratios within 10 % of
       design at 3.0 and 3.6 V, -40 and 125 C. In the AC run the worst is
       3.85 % (the reference branch against M2, sf, 3.6 V, -40 C), and
       tests/test_bandgap_benches.py recomputes the six errors from the
       printed currents at tt. The same bias also closes a loop through
       GATE, which case A2 takes up.
   * - R4
     - The skewed corners are the worst ones and ran only at 3.3 V
     - Shifter pull-down to load ratio 0.62 at ss, 3.0 V, VCCD 1.62 V, -40 C
       but 0.33 at fs, 3.6 V, so a 2x margin at ss becomes 1.07x.
     - high
     - sf at 3.0 V, fs at 3.6 V and VCCD 1.62 V. Shifter sized at fs,
       headroom at sf, both at -40 C.
     - Every row of signoff/bandgap.toml runs at sf (3.0 V) and fs (3.6 V,
       VCCD 1.62 V). In the AC run the least supply rejection at 100 Hz and
       the least phase margin are both at ss, 3.0 V, -40 C (82.6 dB and
       73.9 deg), and the widest bias ratio error at sf, 3.6 V, -40 C. In
       the start-up run the shifter switches at fs, 3.6 V, VCCD 1.62 V,
       -40 C in 1.99 ns, and at most in 3.85 ns (ss, 125 C).
   * - R5
     - Losing VCCD after enable leaves the block on
     - VDDA 3.3 V, EN high. VCCD and EN fall to 0 V, the loads hold EN_HV
       at VDDA, and the block keeps drawing about 20 uA.
     - medium
     - A VCCD detector on VDDA resets the latch (see case D1).
     - The row vccd_loss, at every corner at -40 and 125 C: the block is
       under 1 uA and 50 mV at most 1.45 us after VCCD starts to fall (sf,
       125 C) in the start-up run. The shifter at fs, 3.6 V, VCCD 1.62 V
       switches, so the detector reads VCCD present there.
   * - R6
     - Mirror lengths exceed the kit's model bins
     - Bins end at L = 20.2 um, and ngspice stops at 24 x 32 um. Mirror
       devices of 500 to 1000 um2 at 0.5 V overdrive need L of 25 to 50 um.
     - medium
     - No segment over 20 um. A longer device is a series stack of segments
       with one gate, drawn and netlisted alike.
     - The MOS primitives stop with an error naming l for a segment outside
       0.5 to 20 um and w for a width below 0.42 um (tests/test_mos.py), and
       so does the netlist renderer, naming the device too, for l of 20.01
       and 0.49 um and w of 0.41 um in design/sizing.toml
       (tests/test_render.py). No segment of the block is longer than
       20 um. The
       mirror yucca_mirror_core_l40 draws every unit as two 20 um segments
       on one gate. In the primitives run it passed DRC on both decks, LVS,
       pex and its four ratio rows at tt, ss and ff, and the layout checks
       found its five drain groups on one centroid (0.0 nm), a dummy at both
       ends of each of its three rows, and one closed ring.
   * - R7
     - The mismatch budget used a low offset sensitivity
     - 1 mV of offset moves VREF by 0.96 %, not 0.78 %. The first shares
       give an RSS of 0.78 %, and the 2 sigma bound of a 40-sample estimate
       is 0.96 %, for fifteen estimates that must all pass.
     - medium
     - Budget redone with the sinks and output mirror, aiming at 0.65 %.
     - The offset bench forces 1 mV between VY and the amplifier's
       non-inverting input, and VREF moves by -0.956 % at tt, 27 C and
       -0.956 to -0.958 % at the other corners (``signoff sim`` at commit
       ac69fd8; tests/test_bandgap_benches.py holds tt to -0.96 within 0.1).
       The sens bench gives the same figure and the sensitivity of every
       matched group, from which the spread is predicted ("Yucca Bandgap
       Schematic", Section 5.3). ``make mc500`` at commit ac69fd8 reads
       0.574 to 0.607 % at tt and ss and three temperatures, between 0.98
       and 0.99 times the prediction.
   * - R8
     - CI time fits 2 cores only narrowly
     - About 500 ngspice runs with the fault re-runs at 4.3 to 4.9 s of model
       loading each take about 18 minutes on 2 cores before any analysis.
     - low
     - One mc run gives all three temperatures. CI time is kept per landing.
     - The CI time of each landing is measured on 8 cores and pinned to 2
       (README, Section 6). With the tc, iq, psrr, line, amp and loop
       benches .ci/run took 482 s on 8 cores and 1163 s pinned to 2, of
       which the block's sign-off run took 271 s and 856 s. The mc and
       startup benches, which this finding is mostly about, are not built
       yet.

3 Cases from the second reading
===============================

A second reading of the architecture, with nothing simulated, found the two
cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 26 14

   * - Case
     - Architecture of the block
     - Failing case
     - Rule
     - Status
   * - D1
     - The VCCD detector's weak pull-up is taken from the core.
     - VDDA 3.3 V, EN low, block disabled, then VCCD removed. Both shifter
       pull-downs are off, EN_HV floats low, and with GATE at VDDA the
       pull-up carries no current. Leakage (most easily at 125 C) can lift
       EN_HV and start the core, which feeds the detector that resets the
       latch, so the block can cycle. VDDA power-up with VCCD at 0 V is
       undefined too.
     - The pull-up is fed from VDDA by its own device, independently of
       GATE. Rows vccd_absent_powerup and vccd_loss_disabled.
     - Start-up run: a disabled block that loses VCCD draws at most
       0.217 uA over 1 ms at 125 C (ff) with VREF under 0.11 uV; with VCCD
       absent, VDDA ramps draw at most 0.199 uA (ff, -40 C, 100 us ramp,
       mostly charging current) and 0.041 uA after a 10 us ramp, with
       VREF under 0.55 mV (case S3).
   * - D2
     - settle_us is judged against the enabled operating point.
     - 10 mV of wrong-sign offset and an early release park the transient
       in the diodes-off band with VREF near 0.3 V. The operating point is
       a DC solution of the same circuit started from zero node voltages,
       so it can land there too. Both read 0.3 V and settle_us passes.
     - The reference point is seeded conducting, and the bench prints 200
       unless its VREF is within 20 % of 0.6 V (startup and
       startup_offset).
     - The start-up run: every reference point conducting, 0.547 to
       0.667 V with the offset; the fault startup_gate_vss reads 200 at
       every point against conducting reference points, which a probe of
       the fault without the second operating point had missed once (tt,
       -40 C, VREF 0.179 V, where the bench printed 200 by the 20 %
       window). tests/test_transient_benches.py moves
       the 20 % window, the floor across R3 and the 1 % band just past
       their edges on stand-in cells.

4 Layout checks
===============

The first review of the layout checks found the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 40

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - The ring check judged only the outermost ring of a cell, so a
       composed cell with rings side by side could not pass, and an opened
       inner ring inside a closed outer one passed.
     - The check judges every tap polygon drawn outside the kit's own
       device cells. Each with a hole is a ring and must have exactly one,
       with li and met1 over it closed and labelled. A plain bar of tap
       inside a closed ring is a strap, and any other tap without a hole is
       an open ring. The count of rings must equal the cell's declared
       count.
     - tests/test_ring_check.py: two rings side by side pass, an opened
       inner ring inside a closed outer one fails in both drawing orders,
       an opened inner ring of a three-ring cell fails, and a strap outside
       every ring fails. The fault guard_ring_open opens every ring of the
       library, and in the primitives run signoff caught it through
       ``make checks``. No composed cell exists yet, so the fault has not
       been applied to an inner ring of one.

5 First review by simulation
============================

An ideal-loop core and a real PMOS mirror were simulated with the kit's
models at the five corners before design work on the block. Both findings
changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 28 34

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - With the kit's resistor coefficient an ideal-loop core at R2 / R3 of
       10.2 gives 98 to 105 ppm/C over tt, ss and ff, and at 10.0 gives 69
       to 77 ppm/C. The optimum is 9.5 with 18.2 ppm/C at the worst corner.
     - R2 / R3 = 9.5 (19 units against 2) as the first cut, refined by the
       study.
     - The tc bench at every corner. In the AC run tc_ppm/schematic
       reads 32.0 (ff) to 36.6 ppm/C (ss) at R2 / R3 = 9.6, 23.4 ppm/C
       inside the limit. In exploration runs of the transistor-level schematic
       (9.0, 10.0 and 10.5 with the 18.94 um unit, the rest with the 3.8 um
       unit, odd counts allowed), ratios of 9.0, 9.4, 9.6, 9.8, 10.0 and
       10.5 gave a worst corner of 119, 59, 36, 22, 42 and 109 ppm/C on the
       kit as ngspice applies it, and 9.4, 9.6 and 9.8 gave 30, 21 and 41
       ppm/C with the body's coefficient restored (case T1). The catalogue's core array yucca_res_core is
       now the block's set, 96:96:10:48 units of 2.85 x 3.8 um.
   * - S2
     - At sf, 3.0 V, -40 C a 10/20 um cascode needs 2.0 V of source-gate
       voltage, which leaves a 10/20 um mirror device 0.24 V against a
       saturation voltage of 0.73 V.
     - Short, wide cascodes (40/4 um) and wide mirror devices (40/20 um),
       VCASC between 0.4 and 0.8 V.
     - The primitives are drawn at these sizes: yucca_mos_casc holds four
       cascodes of 10/4 um units (40/4 um for M5, M6 and M7) and
       yucca_mirror_core holds M1, M2 and M4 at 40/20 um, and the block
       uses the same sizes. The iq bench prints the least VSD less VDSAT of
       the core's ten mirror and cascode devices. In the AC run the
       row mirror_saturation reads 362 mV at sf, 3.0 V, -40 C and 359 mV at
       ss, 3.0 V, -40 C, the worst of fifteen points, against 50 mV. VCASC
       lies between 0.63 and 0.95 V.

The input pair of the first cut (two 50/20 um devices a side, drawn as
yucca_pair_cq_50x20 with eight 12.5/20 um units a side in two cross-coupled
rows) misses the plan's offset share of 0.30 mV. In the primitives run the
extracted pair read 0.345 mV over 200 samples at a 1.5 uA tail and 0.8 V
common mode, against the stretch row's 0.33 mV (the share times the 1.10 by
which a 200-sample estimate can read high). Schematic runs of pairs of the
same gate area drawn as 2, 4, 8 and 16 fingers a side gave 0.37 to 0.41 mV
over 300 samples each (``signoff sim`` of a throw-away deck, not kept), so the
kit's models and not the finger width set the figure. With 0.37 mV and the
0.95 %/mV of the plan, the pair's share of VREF is 0.35 % instead of 0.29 %,
and the RSS of Section 3.2 of the plan moves from 0.57 % to about 0.60 % (hand
calculation). The row gates nothing, because the share is an allocation of
the plan, not a limit of the specification, and the study sets the pair's
size. The kit's mismatch models leave out the threshold of pfet_g5v0d10v5,
so every sigma here is optimistic.

6 Review of the study and layout plan
=====================================

The study and layout sections were examined once more, against the
requirements, the locked specification and the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the 13.42 kOhm unit R3 can only be 2 units, so R2 / R3 can only
       be 9.0, 9.5 or 10.0, and a best ratio of 9.75 costs about 25 ppm/C.
     - high
     - One common unit short enough for steps of 0.1, or R2 completed by a
       parallel pair. The study chooses the unit and the counts.
     - The common unit is 2.85 x 3.8 um (2.77 kOhm at tt) with R3 of 10
       units. The arrays place odd counts on three rows (case H3), so
       R2 / R3 can move in steps of 0.1. The study's variable is not built
       yet (issue 17), listed in signoff/pending.
   * - L2
     - With 17.5 and 13 mV um and 2000 um2 of input device, the sinks and
       loads bring the amplifier to 0.69 mV and the block to 0.82 %.
     - medium
     - Budget redone from a kit Monte Carlo (0.41 % for the core, 0.30 mV
       for the pair), 0.57 % in all. Estimated area is a study constraint.
     - The prediction at tt, 27 C gives the amplifier 0.458 mV at its input
       and the block 0.587 %, against the plan's 0.57 %. The pair takes
       0.366 % against its 0.29 % and the resistors 0.305 % against 0.25 %,
       while the sinks and loads meet their 0.24 % and the stacked mirror
       takes 0.237 % of its 0.34 % ("Yucca Bandgap Schematic", Section 5.3).
       ``make mc500`` measures 0.574 % there. The study's area constraint
       is not built yet, listed in signoff/pending.
   * - L3
     - At 300/20 um the input pair's gate capacitance moves the VY pole
       from 1.59 to 0.58 MHz and the margin to 52 to 59 degrees.
     - medium
     - Loop AC in every trial at ss, -40 C and ff, 125 C, bounded at 65
       degrees.
     - The loop bench prints the margin with the unity-gain frequency and
       the two input poles. With the drawn pair (two 50/20 um devices a
       side) the AC run reads 73.9 to 79.4 deg at 76 to 157 kHz, with the
       VY pole at 1.10 to 1.46 MHz and the VX pole at 2.30 to 2.88 MHz.
       The study's bound is not built yet, listed in signoff/pending.
   * - L4
     - A guard ring or a route generated alone holds no device, and the
       sign-off command refuses LVS of such a schematic.
     - medium
     - 'tool:' rows for the lone cells, which are judged by DRC and the
       ring check, and by LVS inside each primitive that holds them.
     - Six 'tool:' rows in signoff/pending: the two lone rings and the four
       lone via stack and wire cells. In the primitives run the n-well ring
       passed LVS inside every PMOS row, pair and mirror, the p-tap ring
       inside the PNP, resistor and NMOS cells, the via stack's met1 to met3
       steps inside every MOS cell, and the wire code inside both MIM
       arrays. The via stack's li to met1 and met3 to met4 steps lie in no
       cell that signoff can judge yet.
   * - L5
     - The plan's CI and study times rested on a model-load figure of 4.6 s,
       where signoff loads the kit's models in about 0.2 s.
     - medium
     - Trials run through ``signoff sim ... --schematic``. The CI study has
       its own line in the budget.
     - Not yet run, listed in signoff/pending.

7 Found while designing the schematic
=====================================

The cases below came up while the schematics and the tc and iq benches were
built. Each is fixed or held open as stated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The kit's xhigh_po body is a resistor whose value is an expression
       of its own voltage, and its tc1 and tc2 sit only on its .model
       (tc1 = -1.47e-3 - 5e-7 times the sheet parameter, which is -2.47e-3 at
       its nominal 2000, and tc2 = 2.7e-6).
       ngspice-45 applies a .model's coefficients to a plain resistor but
       not to such a one (a 1 kOhm test pair read 1107, 997 and 880 ohm
       plain and 1000 ohm at every temperature as an expression), so only
       the heads move with temperature. The same readings came from plain
       ngspice with the kit's full library and from ``signoff sim``.
     - Nothing in the repository may patch the kit. R2 / R3 is chosen to
       hold the limit on both of the kit's model sets. The exploration
       that first measured the second set, with a copy of the kit's
       resistor model made outside the repository, is replaced by the row
       tc_ppm_resistor_tc, whose bench runs the tc deck on the kit's own
       libs.tech/ngspice models (case R2).
     - tests/test_resistor_tc.py (strict xfails for the combined set, a
       test that the heads alone move as their coefficients give, and the
       libs.tech/ngspice unit held to its coefficients). The row
       yucca:test:xhigh_po_tc in signoff/pending.
   * - T2
     - The point-symmetric arrangement of the resistor and MOS arrays can
       centre only one odd unit count, so the plan's R1 = R2 = 19 units of
       13.42 kOhm cannot be drawn, and with that unit R2 / R3 can only be
       9.0 or 10.0 (69 to 77 ppm/C in the plan's ideal core).
     - A 3.8 um unit with R3 of 10 units, R1 = R2 = 96 and R4 = 48. The
       arrays now place any counts on one or three rows (case H3).
     - The centroid check on yucca_res_core (0.0 nm in the primitives run),
       and on the three-row arrays of case H3.
   * - T3
     - A start-up comparator on VY and VQ2 leaves its input range when an
       enable transient drives the mirror hard: VY rose past the PMOS
       pair's reach, both devices turned off, and the start-up held GATE
       down with VREF near 3.2 V (fs, 3.6 V, 125 C, in a transient probe
       with EN stepped at 10 us).
     - The pair compares VX with VQ2. Q1 holds VX under 1 V however hard
       the mirror is driven, and VX equals VY in the loop, so the sensed
       drop is still the one across R3.
     - The startup bench at every corner and temperature. The fs, 3.6 V,
       125 C point was run first with a VDDA ramp and with EN stepped at
       10 us, on the old and the new pull-down: no run stopped (case S1).
   * - T4
     - The kit's models admit solutions far outside the rails (VY near
       -120 V, carried by the cascode's drain leakage), and an operating
       point or a DC temperature sweep of the closed loop can land on one.
       In exploration runs at other resistor ratios, without the node set,
       a sweep at ff read VREF of 3.13 V at one temperature, and the
       default first iteration overflowed in the resistor's expression at
       tt.
     - The tc and iq benches start from a node set in the conducting state.
       ngspice solves every temperature of the tc bench from the start with
       gmin stepping, which ignores the node set, so the bench holds every
       point to the conducting state. A point outside it is solved once
       more with gmin at 1e-15, then at 0.01 C beside its temperature, and
       the bench prints 1000 when any point's VREF still leaves 0.48 to
       0.72 V or the drop across R3 falls below half of VT ln 8 (case H2). The iq bench prints a failing current and
       margin on the same checks.
     - The AC run at all five corners, and the fault pnp_array_1to1,
       whose 1:1 array leaves no drop across R3 and fails spec:tc_ppm.
   * - T5
     - The fault resistor_off_centroid moves one unit of the resistor with
       the fewest units by 50 nm. With R3 at 10 units that moves its
       centroid by exactly 5 nm, which the check allows, so the fault was
       no longer caught on yucca_res_core.
     - The fault moves the unit by 100 nm.
     - The primitives run on the fault: 10.0 nm on yucca_res_core and 33.3
       nm on yucca_res_pair_1p41.

8 Found while building the AC benches
=====================================

The cases below came up while the psrr, line, amp and loop benches were
built, in the order given. The figures before each fix come from ``signoff
sim`` runs of the benches as they were drafted, on the sizes of the cases
before it (A1 on those of commit fdf3249), and those after it from the AC
run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - A1
     - At ss, 3.0 V, -40 C the amplifier's cascode diode MRC (1/20 um) ran
       in strong inversion and put VCN at 2.80 V, 0.20 V below VDDA. MR
       then sat near triode, so the tail read 1.114 times the reference
       branch, and the NMOS cascode MCB stood 38 mV from triode. MPV
       (1/20 um) set VCP only 0.13 V below the cascodes' own source-gate
       voltage, so the loads MPA and MPB were 13 mV into triode. The
       amplifier's gain was 68.4 dB, the loop gain at 1 Hz 65 dB, and the
       supply rejection at 100 Hz 62.3 dB, 2.3 dB inside the limit.
     - MRC is 5/2 um, so VCN sits one threshold above the sink diode, and
       MPV is a stack of two 0.7/20 um segments. At ss, 3.0 V, -40 C VCP
       falls from 1.42 to 1.01 V (``signoff sim`` of the amp bench at
       commit 9ffd2b5).
     - The rows amp_bias_ratio and psrr_100hz. In the AC run the ratios
       stay within 3.85 % and the rejection at 100 Hz is 82.6 dB or more.
   * - A2
     - The tail and the reference branch follow the amplifier's own output,
       and a change of output moves OA, the loads' gate, by the same share
       when the loads run at the core mirror's current density. That inner
       loop then has a gain of about one, set in sign by millivolts. At fs,
       3.6 V, 125 C the loop gain read -1.7e6 at 10 mHz (phase -180 deg
       down to 10 nHz), so the amplifier alone would latch, while the same
       loop with the tail held at GATE's DC level read +87 dB at 0 deg. At
       the other corners the inner loop raised the amplifier's gain to
       about 130 dB (tt, 27 C).
     - The loads MPA and MPB are four 5/20 um units each, half the current
       density, so OA sits 94 to 137 mV above GATE and the inner loop gain
       falls to about 0.62 at tt and fs, 3.6 V, -40 C (throw-away decks
       with the tail held, not kept, read 99.2 dB held against 107.6 and
       107.9 dB free).
     - The loop module prints a margin of 0 unless T has a positive real
       part at 10 mHz, so phase_margin fails such a loop. In the AC run
       the loop gain at 10 mHz is 70.8 to 103.3 dB with positive sign at
       all fifteen points, and the amplifier's gain 77.4 to 107.6 dB.
   * - A3
     - At ngspice's default reltol the points of the line sweep scatter by
       about 0.1 mV (0.104 mV at 3.1 V, sf), which gave 0.029 %/V for a
       line regulation of 8e-5 %/V.
     - The line bench sets reltol = 1e-6 and vntol = 1e-9. The tc bench at
       tt with the same options read 33.396 against 33.397 ppm/C, so it
       keeps the defaults.
     - line_regulation in the AC run: 8.3e-4 to 1.03e-3 %/V.
   * - A4
     - The break of the loop by a large inductor leaves the amplifier
       output without the GATE load, whose gate capacitance sets the
       dominant pole. At tt, 27 C such a break read 48.7 deg at 343 kHz
       where the probe reads 76.7 deg at 111 kHz.
     - The loop_lc bench loads the amplifier output with a replica core.
     - tests/test_bandgap_benches.py: 76.73 deg at 111.3 kHz against the
       probe's 76.74 deg at 111.2 kHz, held within 3 deg and 10 %.
   * - A5
     - The transfer from GATE to VX never falls 3 dB. It dips by 11 %
       near 3 MHz and rises to 0.33 at 1 GHz, because GATE and VY couple
       into VX through capacitance (tt, 27 C), so a -3 dB pole could not
       be read.
     - Both input poles are read where the transfer from GATE lags its
       low-frequency phase by 45 degrees.
     - tests/test_loop_margin.py holds one-pole transfers to their pole
       within 1 % in both orders.
   * - A6
     - A first amp bench set the output level with a servo through the
       amplifier's input. Under signoff's ngspice settings the operating
       point at ss, 3.6 V, 125 C failed dynamic gmin stepping and landed
       in the amplifier's zero-current state, which node sets did not
       avoid.
     - The amplifier under test takes copies of VY and VX and its output
       is held at GATE by 1e15 H, so it starts biased. The gain is read at
       10 mHz.
     - tests/test_bandgap_benches.py runs each AC bench with the block
       disabled and expects failing figures. A disabled block rejects the
       supply by about 156 dB, so without the check psrr would pass.

9 Found while building the Monte Carlo bench
============================================

The cases below came up while the mc bench was built and the amplifier was
resized for offset. M1 is the finding of the Monte Carlo probe ("Design
Review of the Yucca Bandgap Plan", Section 11). The figures after each fix
come from the MC run unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - M1
     - sigma(VREF)/VREF read 1.31, 1.26 and 1.27 % at -40, 27 and 125 C
       (tt, 40 samples) against the 1 % limit. The sens bench on those
       sizes gives the sinks 1.92 % and the loads 0.88 % of VREF per mV
       of threshold on one side, against the pair's 0.97, so they referred
       1.97 and 0.90 of their spread to the input, and the amplifier gave
       1.24 % of the 1.35 % predicted.
     - The tail doubles to half of M2 and the reference branch falls to an
       eighth, so each side of the pair carries 1.16 uA. The pair runs at
       W/L 25 a side (sixteen 14/9 um units), the sinks at W/L 0.47 (eight
       3.5/60 um stacks), the loads at 0.5 (four 5/40 um stacks), and the
       mirror units are 10/40 um stacks. The referral factors fall to 0.59
       and 0.27.
     - The schematic items of mc_sigma_m40c, mc_sigma_27c and mc_sigma_125c
       read 0.488 to 0.540 % over the five corners. ``make mc500`` reads
       0.574 to 0.607 % at tt and ss, within 3 % of the prediction. Every row
       that passed before still passes (Section 2 of "Yucca Bandgap
       Schematic"). The fault amp_pair_minimum fails spec:mc_sigma_27c.
   * - MC1
     - Under ngbehavior=hsa each operating point is solved by gmin stepping
       from zero, which the node set does not steer. In one sample the
       steps ended with VY at -452 V and VREF at 3.0 V (fs, 125 C). In one
       of 500 samples at tt they overflowed the expression of an xhigh_po
       body at 125 C ("1.01459e+177, 2 out of range for ^"), which ngspice
       prints as an error, so ``signoff`` voided the run although a later
       method converged. gmin of 1e-15 cured that sample and overflowed
       another of the 500, and a node set for 125 C changed nothing. These
       came from ``signoff sim`` runs of drafts of the mc bench at the
       present sizes (40 samples at fs, and two 500-sample runs at tt).
     - The mc bench sets a shunt of 1e14 ohm from every node to ground,
       which cleared all three and moved VREF by 0.02 to 0.07 uV there
       (each sample's deck run again by ngspice under ``signoff``'s
       start-up file, outside the repository). A
       point outside the conducting state is solved once more with gmin at
       1e-15, and the count is printed.
     - ``make mc500`` at commit ac69fd8: 5 of 3000 points solved a second
       time, every sample conducting and no run void. The MC run: one of
       600 points (ff, sample 25, 125 C) solved a second time.
   * - MC2
     - The first mc bench ended a sample outside the conducting state with
       an exit code, so the run was void. Under the fault amp_pair_minimum
       5 of 200 samples left the state, and ``signoff`` counted the voided
       row as an error, not as a fault caught.
     - Such a sample keeps its VREF in the statistics and prints
       conducting = 0, and the own row mc_conducting requires 1 in every
       sample, so a wrong state can neither be dropped nor pass on a small
       spread.
     - The MC run: conducting = 1 in all 200 samples, and the fault
       caught by spec:mc_sigma_27c. tests/test_bandgap_benches.py moves
       each bound of the state just past the nominal figures and just
       short of them, and runs the bench with the block disabled.
   * - MC3
     - The plan takes the kit's mismatch to leave out the threshold of
       pfet_g5v0d10v5 and the PNP. That holds for libs.tech/ngspice, but
       ``signoff`` simulates libs.tech/combined, which gives the pfet a
       threshold term of 12 mV um (marked as estimated) and the PNP unit
       spreads in IS and BF.
     - "Yucca Bandgap Schematic", Section 5.6, states what each set varies,
       and the prediction takes the combined set's constants from the kit
       at run time.
     - tests/test_mismatch.py reads the constants of the installed kit, and
       tests/test_bandgap_benches.py holds them against 40 lone units of
       the mc_units bench.
   * - MC4
     - A stacked device does not spread like one long device in the
       prediction: its drain-side segment moves VREF about twice as much as
       its source-side one (M2 reads -0.19 and -0.41 % per mV), so an
       equal split would understate its share.
     - The sens bench moves each segment position of a group apart, and
       the prediction adds them in RSS.
     - ``make mc500``: measured over predicted between 0.98 and 0.99 at
       every corner and temperature run.
   * - MC5
     - With the mirror stacked, GATE sits at 1.31 V at sf, 3.0 V, -40 C,
       and the NMOS cascode MCB has 134 mV from triode, while the sinks
       below it have 0.87 V to spare, because VCN is stacked on the sink
       diode. The amplifier's gain there falls from 100.6 to 83.3 dB and
       the supply rejection at 100 Hz from 83.8 to 73.3 dB against the AC
       run.
     - Not fixed, because both rows pass with margin. A VCN of its own,
       a diode fed by a further copy of the reference current, would let
       FB sit a saturation voltage above the sinks rather than near VBN.
       It is left for the study.
     - amplifier_gain and psrr_100hz at sf, 3.0 V, -40 C in the MC run
       (probe of the operating point outside the repository for the
       margins).

10 Found while building the start-up, enable and VCCD benches
=============================================================

The cases below came up while the startup, startup_offset, vccd_loss,
vccd_loss_disabled, vccd_absent_powerup and shifter benches were built.
Figures before a fix come from ``signoff sim`` runs of drafts of those
benches in the working tree (probes), figures after it from the start-up
run unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - With the start-up pull-down MSU at 1/20 um, VREF settled 80.6 us
       after the ramp at tt, 125 C (47.4 us at 27 C), against the 50 us
       limit. MSU slewed GATE by about 0.06 V/us, and it let go at about
       half the final current, when VX - VQ2 passed the pair's offset
       while the amplifier was not yet regulating (VX 40 mV above VY).
       The amplifier's sink bias VBN, about 10 pF of long sink gates
       charged by the reference branch at half current, then took another
       45 us, with both output branches cut off and GATE left floating
       near 2.0 V and VREF at 0.29 V.
     - MSU at 2/2 um. It pulls GATE down during the ramp itself, the
       copies of the mirror current charge VBN past its final level by
       2 us after the ramp (tt, 125 C, probe), and the amplifier then
       slews GATE back. The fs, 3.6 V, 125 C point that an
       earlier probe had stopped with "timestep too small" (case T3) was
       run first, on the old and the new size, with a VDDA ramp and with
       EN stepped at 10 us: no run stopped, and the old size settled in
       89.2 and 94.4 us, the new one in 30.7 and 32.7 us (probes).
     - The row startup_settle at every corner and temperature, and the
       row startup_current, which the stronger pull-down must still meet
       once it is off.
   * - S2
     - The first startup_offset run with steps of 0.5 us read 200 us at
       ff, 27 C and +10 mV: from 12.3 us on, VX sat at 1.175 V with Q1
       carrying 11 mA and the internal nodes of the R1 chain at about
       3e9 V of either sign, a solution of the kit's xhigh_po bodies far
       outside the rails (case T4). The same deck at steps of 0.1, 0.2,
       0.25 and 0.4 us settled in 15.7 to 15.8 us, and an operating point
       started from the stuck voltages came back to the conducting state
       (probes).
     - The startup and startup_offset benches step at 0.25 us at most,
       and a transient that ends with VREF more than 1 % above its
       operating point is run once more at 0.1 us, whose result stands and
       whose count is printed (transients = 2). A block that truly does
       not settle fails both runs, and one left low fails the first.
     - tests/test_transient_benches.py: a stand-in whose VREF comes in
       only when a step lands between 50.2 and 50.3 us reads 200 from the
       first transient and 40.25 us from the second; VREF left 1.05 %
       high is run twice and left 1.05 % low once, both reading 200.
   * - S3
     - VDDA ramped with VCCD absent drew 1.2 to 1.9 uA during a 10 us
       ramp, over the 1 uA of the row, and 0.6 uA on a 20 us ramp: the
       supply charging about 4 pF of the block, not the block turning on.
       A DC sweep of VDDA over the ramp's levels found solutions with VREF
       at -1.66 V and up to 36 mA from VDDA at 0.75 to 1.5 V (sf, ss and
       ff at 125 C), and a 1 ms ramp read up to 2.6 uA, from the solver
       ringing by tens of uA for tens of ps on the floating nodes of the
       amplifier's tail stack near VDDA = 15 mV at 125 C (probes).
     - The vccd_absent_powerup bench reads the VDDA current as its mean
       over each 1 us, judges a 100 us ramp throughout (about 0.15 uA of
       charging current) and the 10 us ramp from 1 us after its end to
       1 ms, and prints the 10 us ramp's charging current apart.
     - Rows vccd_absent_powerup_idd and vccd_absent_powerup_vref;
       tests/test_transient_benches.py holds the 1 us means against a
       50 uA spike of 50 ps, a 5 pF load and sustained currents just past
       1 uA in either transient.
   * - S4
     - The level shifter's slower output edge, a latch node pulled up by
       its 0.42/8 um load, took 5.10 ns at tt, -40 C, over the 5 ns stretch
       row (probe).
     - Loads of 0.42/4 um: 2.1 ns at tt, -40 C (probe), and the
       pull-downs still flip the latch at fs, 3.6 V, VCCD 1.62 V, -40 C.
     - The stretch row shifter_delay at every corner and temperature, and
       the crossing x_shifter_fs ("Yucca Bandgap Schematic", Section 9).
   * - S5
     - A 1.0 V source on IBIAS forward-biased the drain of the IBIAS
       cascode while VDDA was still below it, and the start of each ramp
       drew 3.4 mA from the load into the n-well (probe).
     - In the benches that ramp VDDA, the IBIAS load is held at 1.0 V at
       full supply and at the same share of VDDA below it.
     - The startup, startup_offset and vccd_absent_powerup benches.
   * - S6
     - The corner crossings ("Yucca Bandgap Schematic", Section 9) break
       one row: the stretch row amplifier_gain reads 69.71 dB at ss with
       low passives, 3.0 V, -40 C, where the low passives raise every
       current of the slow devices and the NMOS cascode MCB comes nearer
       to triode (case MC5).
     - Not fixed. A VCN of its own (case MC5) changes the amplifier's
       bias, which the study takes up with the other amplifier sizes.
     - ``make crossings`` on the tree of commit ba921f2; the row
       yucca:crossing:passives_transistors in signoff/pending with its
       figure. Every other row run at the crossings is met.

11 Review after the AC benches
==============================

The findings below are those of the review after the AC benches ("Design
Review of the Yucca Bandgap Plan", Section 9). Figures after each fix come
from the repair run unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - H1
     - The dummy check read rows along x only. A matched-row cell turned by
       90 degrees (both resistor arrays, both mirrors, both pairs, the
       cascode row and the sink) failed its dummy check, every row read as
       one device without dummies, while rings and centroids passed.
     - Every device carries the axis along which its two terminal pieces
       flank it. Rows run along the channel of a MOS device and across the
       length of a resistor, so each device is read along its own axis
       whichever way its cell is turned. A PNP has no direction, so a PNP
       array must end in dummies along both axes, which its ring of
       dummies does.
     - tests/test_dummy_orientation.py builds every catalogued cell that
       declares dummies (12 cells) with Magic and writes each in the eight
       orientations of klayout.db: every one passes every check it
       declares. The same cells turned by R90 with the dummy at one end
       erased, and by M45 with the other, fail the dummy check with one
       fault naming the missing end.
   * - H2
     - The tc figure carried solver noise: two points of a sweep at tt lay
       0.1 and 0.4 mV off the curve, and the figure moved from 34.46 to
       33.55 ppm/C when the tolerances were tightened.
     - Every point is solved from the start by gmin stepping (noopiter),
       at reltol = 1e-4, vntol = 1e-7 and abstol = 1e-13. In probes of the
       old deck's 5 C sweep at tt, one point (70 C) lay 0.27 mV off a
       quartic fit of the others with the default iteration, and no point
       lay more than 0.5 uV off it once every point was solved by gmin
       stepping.
     - ``make tc_study`` at commit e1d9ac5, with the tightened runs of
       libs.tech/ngspice at ff and fs made again at c9d69c0 ("Yucca
       Bandgap Schematic", Section 10): tolerances divided by ten move no
       corner by more than 0.0005 ppm/C on either model set, against the
       0.2 ppm/C allowed, and the bench lies within 0.013 ppm/C of a 5 C
       grid at tt and ss. In the study's own run the tightened fs point at
       70 C on libs.tech/ngspice stayed outside the conducting state after
       the second solution at gmin = 1e-15 (figure 1000), which led to the
       solution 0.01 C beside the point; the runs made again needed two
       second solutions each and read 17.932 and 18.972 ppm/C.
   * - H3
     - The core array could centre only one odd count, so R1 = R2 stayed
       even and R2 / R3 moved in steps of 0.2.
     - The arrangement places any counts on one or three rows and an odd
       number of columns: one odd device at the centre, the others in
       balanced triples paired with their mirror images, filler dummies in
       spare slots, and on three rows a share of the middle row for every
       device that lets its units chain in series. Counts that cannot be
       arranged are refused with the device and its count named, and
       nothing is written.
     - yucca_res_core_97 (97:97:10:48) and yucca_res_core_97_11
       (97:97:11:48) in signoff/primitives.toml. In the repair run both pass
       DRC and LVS (261 devices each), R2 / R3 reads 9.700 and 8.818 and
       R4 / R2 0.4948 against 0.5 % bounds about 97:10, 97:11 and 48:97,
       every centroid lies 0.0 nm from its partners, and the fault
       resistor_off_centroid_odd is caught on yucca_res_core_97 (10.0 nm,
       and 9.1 nm on yucca_res_core_97_11) as resistor_off_centroid still
       is on yucca_res_core.
       tests/test_primitives.py places and chains many count sets on one
       and three rows, every device within 5 nm of the centre, and refuses
       the counts it cannot place, with nothing written.
   * - H4
     - The locked ff and ss corners add the kit's low and high resistor and
       capacitor files and move VCCD, so the iq bench read 26.68 and
       19.81 uA there, where the kit's plain process sections give 22.81
       and 22.67 uA.
     - "Yucca Bandgap Schematic", Section 11, lists what each corner
       carries, from a run's header, and the second model set's row uses
       the same corner files.
     - tests/test_kitdeck.py moves signoff's headers of tt and ss onto
       libs.tech/ngspice and holds the process section, the resistor and
       capacitor files, the supply and VCCD; a header it cannot map
       fails. The row tc_ppm_resistor_tc in the repair run.
   * - H5
     - Under signoff's start-up file (ngbehavior=hsa) every point of the
       tc sweep was solved again with gmin stepping: 68 operating points,
       61 s at tt on one core.
     - One pass over seven temperatures from -40 to 125 C, 27 C, and the
       vertex of the parabola through an inner extreme and its neighbours,
       which is solved as well: nine or ten operating points.
     - Under signoff on one core, each run on a core of its own, tc took
       8.7 to 13.6 s a corner (8.4 s at tt with nothing else running):
       met. tc_resistor_tc took 58 to 154 s a corner (fs longest): not
       met, because on libs.tech/ngspice every operating point falls back
       to true gmin stepping after dynamic gmin stepping fails, about 9 s
       a point; it stands in signoff/pending as yucca:time:tc_resistor_tc.
       The README's CI table gives both.

12 Review of the next four work orders
======================================

The findings below are those of the review of the work orders for the
study, the ports and the layouts ("Design Review of the Yucca Bandgap
Plan", Section 10). Only V1 is run in this issue; each of the others names
the issue that will run it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - V1
     - A full study trial (tc at ten corners, iq, 20 mismatch samples and
       the loop) would take 470 to 730 s on one core, so three trials on
       two workers and a PostgreSQL pair would not fit CI with the Monte
       Carlo and start-up benches.
     - CI tests the study's machinery with real trials of the iq bench at
       tt only. The tc bench is made fast (case H5), and the CI budget is
       rebuilt from measured run times.
     - The README's CI table of run times and counts, with the projected
       2-core time (this issue). The CI study step is issue 17's.
   * - V2
     - Once the core is drawn, signoff simulates its extracted netlist in
       every bench that holds it, and the devices are renumbered, so the
       iq and amp benches, which read @m vectors by name, would void
       supply_current, mirror_saturation and amp_bias_ratio.
     - The benches move to labelled nets, ports and a replica or stepped
       margin, held against the old route at every corner of one
       temperature.
     - Issue 18, before the core's layout. Not run yet; the pending rows
       of amp_bias_ratio and startup_current name the missing route.
   * - V3
     - startup_gate_vss patches only the core's template and
       amp_pair_minimum only the sizing, so with the drawn cells
       extracted neither fault would be caught.
     - Such faults patch the layout generator too and rebuild the layouts.
     - Issues 19 and 20. Not run yet; the pending rows of both faults
       name it.
   * - V4
     - The level shifter's input inverter has its PMOS body at VCCD, the
       loads and detector at VDDA, so one n-well ring would change a body
       terminal or short VCCD to VDDA.
     - Two n-well rings, one on each supply.
     - Issue 20, LVS of the shifter and the ring check on both wells. Not
       run yet.
   * - V5
     - .ci/run runs as root, Debian's initdb refuses root, and the
       PostgreSQL binaries are not on PATH after install.
     - initdb and the server run through ``runuser -u postgres`` in a
       folder owned by that user, found with ``pg_config --bindir``.
     - Issue 17, the CI study on PostgreSQL. Not run yet.

13 Review after the Monte Carlo, start-up and repair landings
==============================================================

The findings below are those of the review after the Monte Carlo, start-up
and repair landings ("Design Review of the Yucca Bandgap Plan", Sections 12
and 13) that concern the cost of the benches. P1 and W1 belong to the
start-up repair, P4 and P5 to the study, and W3 to the study's area
objective, and none of them is run here. Figures after each fix come from
the continuation run unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - P2
     - The block's sign-off took 2768 s pinned to two cores in the repair
       run against the 2100 s planned, and the projection for the drawn
       block was 76 minutes of CI.
     - The tc, mc and line benches solve one point in full and reach the
       others by continuation (P3), and the transient benches end once
       their figures are decided (W2). No row, corner, temperature, sample
       or fault was cut, and no limit changed.
     - The continuation run: the block's sign-off took 1997 s (990 s of
       rows, 1006 s of faults) and .ci/run 2474 s pinned to two cores,
       against 1500 s and 2100 s, and .ci/run took 1224 s on eight cores
       at the same commit. Not met: half of the block's time is the fault
       amp_pair_minimum, whose 200 mc samples signoff runs one after another
       (1005 s), and at ff, sf and fs the mc sweep falls back to a full solve
       at the two points after its first (README, Section 6.1). The row
       yucca:time:ci in signoff/pending holds both figures.
   * - P3
     - Under signoff's ngbehavior=hsa ngspice solved every point of a DC
       temperature sweep from nothing by gmin stepping. On libs.tech/
       ngspice a point cost 2255 to 2450 Newton iterations, and
       tc_resistor_tc took 58 to 154 s a corner (case H5).
     - The benches read a one-line circuit with ngbehavior unset and
       return with setcirc, so that each point of a sweep starts from the
       one before while the kit stays read under hsa. The tc bench runs at
       reltol = 1e-7, vntol = 1e-9 and abstol = 1e-13 on a 5 C grid. On
       libs.tech/ngspice each sweep starts from a node set that the
       combined set solves at its first point, and the sweep down runs on
       a copy of the circuit seeded at 125 C.
     - Under ``signoff sim ... -j 1``, each corner on a core of its own with
       the other four beside it (tree of commit 56bde53), tc took 7.2 to
       13.8 s and tc_resistor_tc 11.0 to 12.5 s a corner; the pending row
       yucca:time:tc_resistor_tc is gone. In the continuation run, two runs
       at a time on two cores, tc took up to 16.3 s (sf). ``make tc_study``
       (tree of commit 56bde53, 8 cores): every grid point within
       0.03 uV of the point-by-point solve on the combined set at all five
       corners and within 0.32 uV on libs.tech/ngspice at tt, ss and sf,
       every TC within 0.0002 ppm/C of it; the point-by-point solve on
       libs.tech/ngspice failed at 105 and 125 C at ff, with its other 32
       points within 0.34 uV, and had not ended at fs after the study's
       120 minutes. The earlier bench lies within 0.0011 ppm/C of the new
       one at every corner on both sets.
       tests/test_bandgap_benches.py reads the log of tc at tt on the
       combined set and fails if the sweep up solves a point after its
       first from nothing, and holds that run against the point-by-point
       solve within 1 uV and 0.01 ppm/C; tests/test_sweeps.py counts the
       solves of cut, garbled and composed logs. The mc bench reads every
       sigma figure within 0.0004 % of VREF of the earlier bench at all
       five corners ("Yucca Bandgap Schematic", Section 5).
   * - W2
     - The transient benches were 2568 of the 6214 s of one core in the
       README's table, and continuation does nothing for them; a startup
       run took 103 to 137 s at tt, 125 C.
     - 80 to 85 % of a start-up run at 125 C went into the first
       microsecond of the VDDA ramp, where the steps shrank to picoseconds
       while VDDA was under about 0.3 V. The start-up and VCCD-absent
       benches set 1 fF from every node to ground (cshunt), and the start-up
       transients run at reltol = 1e-4, at which the landed deck's settle
       at fs, 125 C and -10 mV moved from 24.85 to 28.40 us. startup and
       startup_offset end at 100 us with the 1 % hold checked to the end,
       vccd_loss at 50 us, vccd_loss_disabled at 50 us followed by an
       operating point with VCCD at 0 V, vccd_absent_powerup's 10 us ramp
       at 30 us followed by an operating point at full VDDA, and the
       shifter 100 ns after its last edge, at steps of 20 ns at most.
     - Against the landed benches at tt and at each bench's worst corner
       (probes on one core): every settle and off time within 0.5 us but
       startup_offset at fs, 125 C, -10 mV (28.48 against 24.85 us, where
       the landed deck itself reads 28.40 us at reltol = 1e-4), every
       current and VREF within 2 % but vccd_absent_powerup's current at
       ff, 125 C (0.1570 against 0.1660 uA, where the landed deck reads
       0.1547 uA at reltol = 1e-4) and its VREF at ss, -40 C (3.6 % high).
       The fault startup_gate_vss still reads 100 at all fifteen points.
       tests/test_transient_benches.py holds each new end time with a hold
       or a turn-on broken just before it, and a transient stopped just
       short of it voids the run.
   * - W4
     - With every point solved from nothing, the up-and-down test of case
       R1 was moot; with continuation a sweep can follow a second branch or
       a fold, and a fallback to a full solve in mid-sweep can restart it
       on another branch.
     - The first point of each sweep is solved and checked before the
       sweep, every point of both sweeps is held to the conducting state,
       the sweep down must agree with the sweep up within 1 uV at every
       point, and the fallbacks of each sweep are counted and printed.
     - The continuation run: the sweeps lie at most 0.028 uV apart at
       every corner on both sets. tests/test_tc_bench.py fails a sweep
       down 1.1 uV off in either direction and passes one 0.9 uV off, fails
       one that leaves the window inside the range, and fails a run whose
       first point lies outside at either end, which skips the sweeps; the
       sweep down falling back at its second and third points stays a
       strict xfail of tests/test_bandgap_benches.py. With the fault
       pnp_array_1to1 the first point lies outside at every corner, the
       sweeps are skipped and tc_ppm reads 1000 (the continuation run).

14 Documents
============

The case below concerns the documents alone. Its figure comes from
``make mc500`` at commit ac69fd8 ("Yucca Bandgap Schematic", Section 5.5).

.. list-table::
   :header-rows: 1
   :widths: 4 40 32 24

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - U1
     - The summary table gave CI's 40-sample sigma as the block's spread,
       and nothing said what VREF may drive or how it overshoots at start-up.
     - The table quotes make mc500 (0.574 %), and the README states both.
     - Documents only, no run.
