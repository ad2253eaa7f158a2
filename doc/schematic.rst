.. ----------------------------------------------------------------------------
.. schematic.rst  Schematic figures of the block at every corner
.. ----------------------------------------------------------------------------

==========================
Yucca Bandgap Schematic
==========================

1 Schematic
===========

The four cells are rendered by ``make netlists`` from design/sizing.toml
through the Jinja2 templates of design/templates into build/netlist. The
core mirror (M1, M2 and M4 of four 10/20 um units, the IBIAS copy of two and
the totem-pole feed of one) drives VX, VY and VREF through 10/4 um cascodes
whose gate VCASC is the drop of the diode-connected M8 below the diode M3.
Q1 and the eight units of Q2 sit in the 1:8 PNP array. R1, R2, R3 and R4 are
96, 96, 10 and 48 units of one 2.85 x 3.8 um xhigh_po unit, so R2 / R3 is
9.6. The error amplifier is a PMOS-input folded cascode whose tail and
reference branch are copies of the core current taken from GATE, with 2 pF
of compensation from GATE to VDDA. The start-up pulls GATE down through a
1/20 um NMOS until VX - VQ2, which is the drop across R3 in the loop, passes
the offset of a 2:1 PMOS pair.

The main quantities of the schematic at tt, 3.3 V and 27 C are listed below.
All but the offset come from the iq bench in the run of Section 2. The offset
bench is run at tt by tests/test_bandgap_benches.py, which holds it to the
plan's 0.96 %/mV within 0.1.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - VREF
     - 0.610 V
   * - IBIAS into 1.0 V
     - 2.30 uA
   * - drop across R3
     - 54.4 mV
   * - VDDA current
     - 22.7 uA
   * - VREF shift for 1 mV at the amplifier input
     - -0.960 % (offset bench)
   * - start-up device current at 125 C, worst of the five corners
     - 0.31 pA (sf)

2 Figures
=========

Every figure of the run below is a schematic item of signoff/bandgap.toml.
The run is ``signoff run signoff/bandgap.toml`` in the main tree on
2026-12-25 at commit 1ffc0de (8 cores, 2 min 43 s), and the table was written
from its spec/values.csv by ``python -m yucca.characterise table``. The
margin is the distance inside the limit. Each corner runs at its own VDDA
(3.3, 3.0, 3.6, 3.0 and 3.6 V for tt, ss, ff, sf and fs) unless the column
gives one. The tc_ppm figure spans -40 to 125 C at each corner, so its
temperature column gives only the corner's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Temperature (C)
     - VDDA (V)
     - Figure
     - Limit
     - Margin
     - Unit
     - Netlist
   * - tc_ppm
     - tt
     - 27
     - corner
     - 34.31
     - at most 60
     - 25.69
     - ppm/C
     - schematic
   * - tc_ppm
     - ss
     - 27
     - corner
     - 36.38
     - at most 60
     - 23.62
     - ppm/C
     - schematic
   * - tc_ppm
     - ff
     - 27
     - corner
     - 31.78
     - at most 60
     - 28.22
     - ppm/C
     - schematic
   * - tc_ppm
     - sf
     - 27
     - corner
     - 32.6
     - at most 60
     - 27.4
     - ppm/C
     - schematic
   * - tc_ppm
     - fs
     - 27
     - corner
     - 34.08
     - at most 60
     - 25.92
     - ppm/C
     - schematic
   * - supply_current
     - tt
     - 27
     - 3.3
     - 22.69
     - at most 30
     - 7.309
     - uA
     - schematic
   * - supply_current
     - ss
     - 27
     - 3.3
     - 19.77
     - at most 30
     - 10.23
     - uA
     - schematic
   * - supply_current
     - ff
     - 27
     - 3.3
     - 26.62
     - at most 30
     - 3.383
     - uA
     - schematic
   * - supply_current
     - sf
     - 27
     - 3.3
     - 22.64
     - at most 30
     - 7.36
     - uA
     - schematic
   * - supply_current
     - fs
     - 27
     - 3.3
     - 22.7
     - at most 30
     - 7.296
     - uA
     - schematic
   * - mirror_saturation
     - tt
     - -40
     - corner
     - 624.7
     - at least 50
     - 574.7
     - mV
     - schematic
   * - mirror_saturation
     - tt
     - 27
     - corner
     - 718.1
     - at least 50
     - 668.1
     - mV
     - schematic
   * - mirror_saturation
     - tt
     - 125
     - corner
     - 854.4
     - at least 50
     - 804.4
     - mV
     - schematic
   * - mirror_saturation
     - ss
     - -40
     - corner
     - 359.5
     - at least 50
     - 309.5
     - mV
     - schematic
   * - mirror_saturation
     - ss
     - 27
     - corner
     - 455.6
     - at least 50
     - 405.6
     - mV
     - schematic
   * - mirror_saturation
     - ss
     - 125
     - corner
     - 607.1
     - at least 50
     - 557.1
     - mV
     - schematic
   * - mirror_saturation
     - ff
     - -40
     - corner
     - 887
     - at least 50
     - 837
     - mV
     - schematic
   * - mirror_saturation
     - ff
     - 27
     - corner
     - 975
     - at least 50
     - 925
     - mV
     - schematic
   * - mirror_saturation
     - ff
     - 125
     - corner
     - 861.9
     - at least 50
     - 811.9
     - mV
     - schematic
   * - mirror_saturation
     - sf
     - -40
     - corner
     - 362.1
     - at least 50
     - 312.1
     - mV
     - schematic
   * - mirror_saturation
     - sf
     - 27
     - corner
     - 453.5
     - at least 50
     - 403.5
     - mV
     - schematic
   * - mirror_saturation
     - sf
     - 125
     - corner
     - 597.2
     - at least 50
     - 547.2
     - mV
     - schematic
   * - mirror_saturation
     - fs
     - -40
     - corner
     - 891
     - at least 50
     - 841
     - mV
     - schematic
   * - mirror_saturation
     - fs
     - 27
     - corner
     - 986
     - at least 50
     - 936
     - mV
     - schematic
   * - mirror_saturation
     - fs
     - 125
     - corner
     - 888.5
     - at least 50
     - 838.5
     - mV
     - schematic

3 Not run
=========

The psrr, mc, loop, startup, line, amp and shifter benches are not built,
so their rows stand in signoff/pending. No layout exists, so every extracted
item is open. The resistor body's temperature coefficient is absent from
these figures, because ngspice-45 drops it ("Yucca Bandgap Design Review",
Section 7, case T1), and the kit's mismatch models leave out the PNP and
the threshold of pfet_g5v0d10v5.
