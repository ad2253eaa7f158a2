.. ----------------------------------------------------------------------------
.. design_review.rst  Plan review findings and their planned tests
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

The architecture of the block was examined once before design work, against
the requirements and the locked specification, for ordinary operation, for
limits, errors and mode changes, and for the budgets. The findings are those
of the "Design Review of the Yucca Bandgap Plan" (Section 2). The architecture
of the block carries every fix, and no limit was changed.

Only the primitive library (guard ring, PNP array, resistor array) is being
built so far. The block has no schematic, bench, layout, study or fault yet,
so no test named below has been run, and each stands in signoff/pending.

2 Findings
==========

The findings are listed below in order of severity with their planned tests.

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
     - Not yet run. Planned: startup with 40 samples at ss and fs, -40 C,
       the row startup_offset, and the fault with the start-up gate at VSS
       (must fail spec:startup_settle). Listed in signoff/pending.
   * - R2
     - ngspice drops the temperature coefficient of xhigh_po
     - A 377k unit reads 377.28k at -40, 27 and 125 C (card 441.8k, 375.1k,
       294.1k). A core at 20.3 ppm/C reads 60.6 ppm/C with the card restored,
       and the PNP density at ss, -40 C falls to 0.009 uA/um2 (floor 0.01).
     - high
     - A second simulation restores tc1 and tc2. R2/R3 lies between the
       optima of 10.4 and 10.0, and the PTAT current rises to 2 uA.
     - Not yet run. Planned: the row tc_ppm_resistor_tc, and a lone resistor
       at +17 % and -22 % (-40, 125 C). Listed in signoff/pending.
   * - R3
     - The amplifier's self-bias defines no current
     - Self-biased sinks give I_branch = I_sink - I_tail/2, which runs away
       (gain 1.5). VDDA - Vtn - abs(Vtp) spans 0.84 V (ss, 3.0 V, -40 C) to
       2.04 V (ff, 3.6 V, 125 C).
     - high
     - Sinks and cascodes biased from a branch of about 1 uA fed from GATE.
     - Not yet run. Planned: the row amp_bias_ratio (currents within 10 % at
       3.0 and 3.6 V, -40 and 125 C). Listed in signoff/pending.
   * - R4
     - The skewed corners are the worst ones and ran only at 3.3 V
     - Shifter pull-down to load ratio 0.62 at ss, 3.0 V, VCCD 1.62 V, -40 C
       but 0.33 at fs, 3.6 V, so a 2x margin at ss becomes 1.07x.
     - high
     - sf at 3.0 V, fs at 3.6 V and VCCD 1.62 V. Shifter sized at fs,
       headroom at sf, both at -40 C.
     - Not yet run. Planned: every row of signoff/bandgap.toml at sf and fs,
       the shifter bench at -40 C among them. Listed in signoff/pending.
   * - R5
     - Losing VCCD after enable leaves the block on
     - VDDA 3.3 V, EN high. VCCD and EN fall to 0 V, the loads hold EN_HV
       at VDDA, and the block keeps drawing about 20 uA.
     - medium
     - A VCCD detector on VDDA resets the latch (see Section 3, case 1).
     - Not yet run. Planned: the row vccd_loss (IDD under 1 uA, VREF under
       50 mV within 20 us). Listed in signoff/pending.
   * - R6
     - Mirror lengths exceed the kit's model bins
     - Bins end at L = 20.2 um, and ngspice stops at 24 x 32 um. Mirror
       devices of 500 to 1000 um2 at 0.5 V overdrive need L of 25 to 50 um.
     - medium
     - No device over 20 um. Longer ones are stacks with one gate.
     - Not yet run, because the MOS primitive is not built yet. Planned: a
       stacked mirror through DRC, LVS and the centroid check, and a test
       rejecting L outside 0.5 to 20 um. Listed in signoff/pending.
   * - R7
     - The mismatch budget used a low offset sensitivity
     - 1 mV of offset moves VREF by 0.96 %, not 0.78 %. The first shares
       give an RSS of 0.78 %, and the 2 sigma bound of a 40-sample estimate
       is 0.96 %, for fifteen estimates that must all pass.
     - medium
     - Budget redone with the sinks and output mirror, aiming at 0.65 %.
     - Not yet run. Planned: the 500-sample Monte Carlo at tt and ss against
       the RSS from a 1 mV forced offset. Listed in signoff/pending.
   * - R8
     - CI time fits 2 cores only narrowly
     - About 500 ngspice runs with the fault re-runs at 4.3 to 4.9 s of model
       loading each take about 18 minutes on 2 cores before any analysis.
     - low
     - One mc run gives all three temperatures. CI time is kept per landing.
     - Not yet run. Planned: the CI time of every landing, with its
       machine, in the project's CI table. Listed in signoff/pending.

3 Cases from the second review
==============================

A second reading of the architecture of the block, with nothing simulated,
found the two cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 20 36 26 14

   * - Case
     - Architecture of the block
     - Failing case
     - Rule
     - Status
   * - 1
     - The VCCD detector's weak pull-up is taken from the core.
     - VDDA 3.3 V, EN low, block disabled, then VCCD removed. Both shifter
       pull-downs are off, EN_HV floats low, and with GATE at VDDA the
       pull-up carries no current. Leakage (most easily at 125 C) can lift
       EN_HV and start the core, which feeds the detector that resets the
       latch, so the block can cycle. VDDA power-up with VCCD at 0 V is
       undefined too. Row vccd_loss starts enabled and looks only 20 us.
     - The pull-up is fed from VDDA independently of GATE, so reset holds
       while VCCD is low. Rows vccd_absent_powerup (VDDA ramped, VCCD at
       0 V) and vccd_loss_disabled (disabled block losing VCCD).
     - Not built yet, listed in signoff/pending.
   * - 2
     - settle_us is judged against the enabled operating point.
     - 10 mV of wrong-sign offset and an early release park the transient
       in the diodes-off band with VREF near 0.3 V. The operating point is
       a DC solution of the same circuit started from zero node voltages,
       so it can land there too. Both read 0.3 V and settle_us passes.
     - The reference point is seeded conducting, and the bench prints 200
       unless its VREF is within 20 % of 0.6 V (startup and
       startup_offset).
     - Not built yet, listed in signoff/pending.
