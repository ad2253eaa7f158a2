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
core mirror (M1, M2 and M4 of four 10/40 um units, each a stack of two 20 um
segments, the IBIAS copy of two and the totem-pole feed of one) drives VX,
VY and VREF through 10/4 um cascodes whose gate VCASC is the drop of the
diode-connected M8 below the diode M3. Q1 and the eight units of Q2 sit in
the 1:8 PNP array. R1, R2, R3 and R4 are 96, 96, 10 and 48 units of one
2.85 x 3.8 um xhigh_po unit, so R2 / R3 is 9.6. The start-up pulls GATE down
through a 1/20 um NMOS until VX - VQ2, which is the drop across R3 in the
loop, passes the offset of a 2:1 PMOS pair.

The error amplifier is a PMOS-input folded cascode. Its tail (MTAIL, four
5/40 um units) and reference branch (MR, one unit) are copies of the core
current taken from GATE, half and an eighth of M2. The input pair has
sixteen 14/9 um units a side in a cross-quad. The reference branch runs
through the cascode diode MRC (5/2 um) into the sink diode MRN (two units
of 3.5/60 um), which biases sinks of eight units a side, so each sink
carries four times the reference current and each folding branch twice.
The sinks and the PMOS loads (MPA and MPB, four 5/40 um units a side) run at
a W/L near 0.5, and the pair at 25, so a sink or load refers much less of
its threshold spread to the input than at the sizes of commit c170251
(Section 5.4). The loads run at half the current density of the core
mirror, and 2 pF of compensation ties GATE to VDDA.

The main quantities of the schematic at tt, 3.3 V and 27 C are listed below.
They come from the run of Section 2, except the offset, which the offset
bench gives (``signoff sim`` at commit 9ffd2b5), and the comparison of
Section 3.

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
   * - phase margin and unity-gain frequency of the loop
     - 76.7 deg at 111 kHz
   * - supply rejection at 100 Hz and 1 MHz
     - 85.1 dB and 40.4 dB
   * - DC gain of the error amplifier
     - 103.6 dB

2 Figures
=========

Every figure of the run below is a schematic item of signoff/bandgap.toml.
The run is ``signoff run signoff/bandgap.toml`` in the main tree on
2026-12-25 at commit 9ffd2b5 (8 cores, 3 min 55 s), called the AC run in
"Yucca Bandgap Design Review". The table was written from its
spec/values.csv by ``python -m yucca.characterise table --worst``, which keeps
one line for each row and condition. The margin is the distance inside the
limit. Each corner runs at its own VDDA (3.3, 3.0, 3.6, 3.0 and 3.6 V for
tt, ss, ff, sf and fs) unless the column gives one. The tc_ppm figure spans
-40 to 125 C at each corner, so its temperature column gives only the
corner's own. The amp bench prints six ratios at each point, and the table
gives the one farthest from its design value. line_regulation, psrr_1mhz and
amplifier_gain are stretch rows, which gate nothing.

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
     - 34.41
     - at most 60
     - 25.59
     - ppm/C
     - schematic
   * - tc_ppm
     - ss
     - 27
     - corner
     - 36.55
     - at most 60
     - 23.45
     - ppm/C
     - schematic
   * - tc_ppm
     - ff
     - 27
     - corner
     - 32.03
     - at most 60
     - 27.97
     - ppm/C
     - schematic
   * - tc_ppm
     - sf
     - 27
     - corner
     - 32.64
     - at most 60
     - 27.36
     - ppm/C
     - schematic
   * - tc_ppm
     - fs
     - 27
     - corner
     - 34.33
     - at most 60
     - 25.67
     - ppm/C
     - schematic
   * - supply_current
     - tt
     - 27
     - 3.3
     - 22.74
     - at most 30
     - 7.26
     - uA
     - schematic
   * - supply_current
     - ss
     - 27
     - 3.3
     - 19.81
     - at most 30
     - 10.19
     - uA
     - schematic
   * - supply_current
     - ff
     - 27
     - 3.3
     - 26.68
     - at most 30
     - 3.321
     - uA
     - schematic
   * - supply_current
     - sf
     - 27
     - 3.3
     - 22.68
     - at most 30
     - 7.317
     - uA
     - schematic
   * - supply_current
     - fs
     - 27
     - 3.3
     - 22.77
     - at most 30
     - 7.227
     - uA
     - schematic
   * - psrr_100hz
     - tt
     - -40
     - corner
     - 84.26
     - at least 60
     - 24.26
     - dB
     - schematic
   * - psrr_100hz
     - tt
     - 27
     - corner
     - 85.09
     - at least 60
     - 25.09
     - dB
     - schematic
   * - psrr_100hz
     - tt
     - 125
     - corner
     - 86.41
     - at least 60
     - 26.41
     - dB
     - schematic
   * - psrr_100hz
     - ss
     - -40
     - corner
     - 82.59
     - at least 60
     - 22.59
     - dB
     - schematic
   * - psrr_100hz
     - ss
     - 27
     - corner
     - 83.31
     - at least 60
     - 23.31
     - dB
     - schematic
   * - psrr_100hz
     - ss
     - 125
     - corner
     - 84.55
     - at least 60
     - 24.55
     - dB
     - schematic
   * - psrr_100hz
     - ff
     - -40
     - corner
     - 86.38
     - at least 60
     - 26.38
     - dB
     - schematic
   * - psrr_100hz
     - ff
     - 27
     - corner
     - 87.23
     - at least 60
     - 27.23
     - dB
     - schematic
   * - psrr_100hz
     - ff
     - 125
     - corner
     - 88.59
     - at least 60
     - 28.59
     - dB
     - schematic
   * - psrr_100hz
     - sf
     - -40
     - corner
     - 83.77
     - at least 60
     - 23.77
     - dB
     - schematic
   * - psrr_100hz
     - sf
     - 27
     - corner
     - 84.53
     - at least 60
     - 24.53
     - dB
     - schematic
   * - psrr_100hz
     - sf
     - 125
     - corner
     - 85.8
     - at least 60
     - 25.8
     - dB
     - schematic
   * - psrr_100hz
     - fs
     - -40
     - corner
     - 84.88
     - at least 60
     - 24.88
     - dB
     - schematic
   * - psrr_100hz
     - fs
     - 27
     - corner
     - 85.69
     - at least 60
     - 25.69
     - dB
     - schematic
   * - psrr_100hz
     - fs
     - 125
     - corner
     - 86.99
     - at least 60
     - 26.99
     - dB
     - schematic
   * - phase_margin
     - tt
     - -40
     - corner
     - 74.27
     - at least 60
     - 14.27
     - deg
     - schematic
   * - phase_margin
     - tt
     - 27
     - corner
     - 76.73
     - at least 60
     - 16.73
     - deg
     - schematic
   * - phase_margin
     - tt
     - 125
     - corner
     - 79.02
     - at least 60
     - 19.02
     - deg
     - schematic
   * - phase_margin
     - ss
     - -40
     - corner
     - 73.89
     - at least 60
     - 13.89
     - deg
     - schematic
   * - phase_margin
     - ss
     - 27
     - corner
     - 76.41
     - at least 60
     - 16.41
     - deg
     - schematic
   * - phase_margin
     - ss
     - 125
     - corner
     - 78.77
     - at least 60
     - 18.77
     - deg
     - schematic
   * - phase_margin
     - ff
     - -40
     - corner
     - 74.81
     - at least 60
     - 14.81
     - deg
     - schematic
   * - phase_margin
     - ff
     - 27
     - corner
     - 77.17
     - at least 60
     - 17.17
     - deg
     - schematic
   * - phase_margin
     - ff
     - 125
     - corner
     - 79.43
     - at least 60
     - 19.43
     - deg
     - schematic
   * - phase_margin
     - sf
     - -40
     - corner
     - 74.4
     - at least 60
     - 14.4
     - deg
     - schematic
   * - phase_margin
     - sf
     - 27
     - corner
     - 76.83
     - at least 60
     - 16.83
     - deg
     - schematic
   * - phase_margin
     - sf
     - 125
     - corner
     - 79.14
     - at least 60
     - 19.14
     - deg
     - schematic
   * - phase_margin
     - fs
     - -40
     - corner
     - 74.18
     - at least 60
     - 14.18
     - deg
     - schematic
   * - phase_margin
     - fs
     - 27
     - corner
     - 76.64
     - at least 60
     - 16.64
     - deg
     - schematic
   * - phase_margin
     - fs
     - 125
     - corner
     - 78.94
     - at least 60
     - 18.94
     - deg
     - schematic
   * - line_regulation
     - tt
     - 27
     - corner
     - 0.0009188
     - at most 0.5
     - 0.4991
     - %/V
     - schematic
   * - line_regulation
     - ss
     - 27
     - corner
     - 0.0009056
     - at most 0.5
     - 0.4991
     - %/V
     - schematic
   * - line_regulation
     - ff
     - 27
     - corner
     - 0.0009684
     - at most 0.5
     - 0.499
     - %/V
     - schematic
   * - line_regulation
     - sf
     - 27
     - corner
     - 0.001032
     - at most 0.5
     - 0.499
     - %/V
     - schematic
   * - line_regulation
     - fs
     - 27
     - corner
     - 0.0008269
     - at most 0.5
     - 0.4992
     - %/V
     - schematic
   * - psrr_1mhz
     - tt
     - -40
     - corner
     - 38.03
     - at least 35
     - 3.029
     - dB
     - schematic
   * - psrr_1mhz
     - tt
     - 27
     - corner
     - 40.45
     - at least 35
     - 5.448
     - dB
     - schematic
   * - psrr_1mhz
     - tt
     - 125
     - corner
     - 42.83
     - at least 35
     - 7.825
     - dB
     - schematic
   * - psrr_1mhz
     - ss
     - -40
     - corner
     - 39.02
     - at least 35
     - 4.023
     - dB
     - schematic
   * - psrr_1mhz
     - ss
     - 27
     - corner
     - 41.36
     - at least 35
     - 6.362
     - dB
     - schematic
   * - psrr_1mhz
     - ss
     - 125
     - corner
     - 43.69
     - at least 35
     - 8.692
     - dB
     - schematic
   * - psrr_1mhz
     - ff
     - -40
     - corner
     - 36.94
     - at least 35
     - 1.938
     - dB
     - schematic
   * - psrr_1mhz
     - ff
     - 27
     - corner
     - 39.47
     - at least 35
     - 4.474
     - dB
     - schematic
   * - psrr_1mhz
     - ff
     - 125
     - corner
     - 41.95
     - at least 35
     - 6.952
     - dB
     - schematic
   * - psrr_1mhz
     - sf
     - -40
     - corner
     - 37.5
     - at least 35
     - 2.505
     - dB
     - schematic
   * - psrr_1mhz
     - sf
     - 27
     - corner
     - 39.91
     - at least 35
     - 4.908
     - dB
     - schematic
   * - psrr_1mhz
     - sf
     - 125
     - corner
     - 42.28
     - at least 35
     - 7.279
     - dB
     - schematic
   * - psrr_1mhz
     - fs
     - -40
     - corner
     - 38.44
     - at least 35
     - 3.444
     - dB
     - schematic
   * - psrr_1mhz
     - fs
     - 27
     - corner
     - 40.88
     - at least 35
     - 5.88
     - dB
     - schematic
   * - psrr_1mhz
     - fs
     - 125
     - corner
     - 43.29
     - at least 35
     - 8.295
     - dB
     - schematic
   * - amplifier_gain
     - tt
     - -40
     - corner
     - 105.9
     - at least 70
     - 35.88
     - dB
     - schematic
   * - amplifier_gain
     - tt
     - 27
     - corner
     - 103.6
     - at least 70
     - 33.65
     - dB
     - schematic
   * - amplifier_gain
     - tt
     - 125
     - corner
     - 89.86
     - at least 70
     - 19.86
     - dB
     - schematic
   * - amplifier_gain
     - ss
     - -40
     - corner
     - 101.7
     - at least 70
     - 31.68
     - dB
     - schematic
   * - amplifier_gain
     - ss
     - 27
     - corner
     - 101.6
     - at least 70
     - 31.63
     - dB
     - schematic
   * - amplifier_gain
     - ss
     - 125
     - corner
     - 94.87
     - at least 70
     - 24.87
     - dB
     - schematic
   * - amplifier_gain
     - ff
     - -40
     - corner
     - 106.9
     - at least 70
     - 36.94
     - dB
     - schematic
   * - amplifier_gain
     - ff
     - 27
     - corner
     - 103.5
     - at least 70
     - 33.45
     - dB
     - schematic
   * - amplifier_gain
     - ff
     - 125
     - corner
     - 78.06
     - at least 70
     - 8.062
     - dB
     - schematic
   * - amplifier_gain
     - sf
     - -40
     - corner
     - 100.6
     - at least 70
     - 30.64
     - dB
     - schematic
   * - amplifier_gain
     - sf
     - 27
     - corner
     - 100.7
     - at least 70
     - 30.7
     - dB
     - schematic
   * - amplifier_gain
     - sf
     - 125
     - corner
     - 94.87
     - at least 70
     - 24.87
     - dB
     - schematic
   * - amplifier_gain
     - fs
     - -40
     - corner
     - 107.6
     - at least 70
     - 37.59
     - dB
     - schematic
   * - amplifier_gain
     - fs
     - 27
     - corner
     - 104
     - at least 70
     - 34.03
     - dB
     - schematic
   * - amplifier_gain
     - fs
     - 125
     - corner
     - 77.4
     - at least 70
     - 7.403
     - dB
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
     - 456.2
     - at least 50
     - 406.2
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
     - 453
     - at least 50
     - 403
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
   * - amp_bias_ratio
     - tt
     - -40
     - 3.0
     - 3.223
     - at most 10
     - 6.777
     - %
     - schematic
   * - amp_bias_ratio
     - tt
     - -40
     - 3.6
     - 3.343
     - at most 10
     - 6.657
     - %
     - schematic
   * - amp_bias_ratio
     - tt
     - 125
     - 3.0
     - 1.194
     - at most 10
     - 8.806
     - %
     - schematic
   * - amp_bias_ratio
     - tt
     - 125
     - 3.6
     - 1.197
     - at most 10
     - 8.803
     - %
     - schematic
   * - amp_bias_ratio
     - ss
     - -40
     - 3.0
     - 3.455
     - at most 10
     - 6.545
     - %
     - schematic
   * - amp_bias_ratio
     - ss
     - -40
     - 3.6
     - 3.566
     - at most 10
     - 6.434
     - %
     - schematic
   * - amp_bias_ratio
     - ss
     - 125
     - 3.0
     - 1.275
     - at most 10
     - 8.725
     - %
     - schematic
   * - amp_bias_ratio
     - ss
     - 125
     - 3.6
     - 1.281
     - at most 10
     - 8.719
     - %
     - schematic
   * - amp_bias_ratio
     - ff
     - -40
     - 3.0
     - 2.996
     - at most 10
     - 7.004
     - %
     - schematic
   * - amp_bias_ratio
     - ff
     - -40
     - 3.6
     - 3.115
     - at most 10
     - 6.885
     - %
     - schematic
   * - amp_bias_ratio
     - ff
     - 125
     - 3.0
     - 1.116
     - at most 10
     - 8.884
     - %
     - schematic
   * - amp_bias_ratio
     - ff
     - 125
     - 3.6
     - 1.111
     - at most 10
     - 8.889
     - %
     - schematic
   * - amp_bias_ratio
     - sf
     - -40
     - 3.0
     - 3.686
     - at most 10
     - 6.314
     - %
     - schematic
   * - amp_bias_ratio
     - sf
     - -40
     - 3.6
     - 3.849
     - at most 10
     - 6.151
     - %
     - schematic
   * - amp_bias_ratio
     - sf
     - 125
     - 3.0
     - 1.533
     - at most 10
     - 8.467
     - %
     - schematic
   * - amp_bias_ratio
     - sf
     - 125
     - 3.6
     - 1.653
     - at most 10
     - 8.347
     - %
     - schematic
   * - amp_bias_ratio
     - fs
     - -40
     - 3.0
     - 3.018
     - at most 10
     - 6.982
     - %
     - schematic
   * - amp_bias_ratio
     - fs
     - -40
     - 3.6
     - 3.001
     - at most 10
     - 6.999
     - %
     - schematic
   * - amp_bias_ratio
     - fs
     - 125
     - 3.0
     - 0.9501
     - at most 10
     - 9.05
     - %
     - schematic
   * - amp_bias_ratio
     - fs
     - 125
     - 3.6
     - 0.9434
     - at most 10
     - 9.057
     - %
     - schematic

3 Loop
======

The loop bench runs the core and the amplifier side by side and opens the
loop between the amplifier output and GATE with a series voltage source and
a shunt current source. One AC run injects the voltage and the other the
current, and ``python -m yucca.characterise loop`` combines the two ratios
into the loop gain T after Middlebrook ("Measurement of loop gain in
feedback systems"). The margin is read at the single crossing of unity.
A loop that crosses more than once or never, that is not negative feedback
at the lowest frequency (10 mHz), or whose operating point is not the
enabled one prints a margin of 0. The input poles are read where the
transfer from GATE to VY or VX lags its low-frequency phase by 45 degrees,
because the transfer to VX never falls 3 dB (case A5 of the design review).

The figures of each run of the AC run are listed below, from the post step
of the loop bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Phase margin (deg)
     - Unity-gain frequency (kHz)
     - Loop gain at 10 mHz (dB)
     - VY pole (MHz)
     - VX pole (MHz)
   * - tt
     - -40
     - 74.3
     - 146
     - 101.5
     - 1.32
     - 2.64
   * - tt
     - 27
     - 76.7
     - 111
     - 98.1
     - 1.25
     - 2.55
   * - tt
     - 125
     - 79.0
     - 82
     - 83.3
     - 1.19
     - 2.48
   * - ss
     - -40
     - 73.9
     - 135
     - 98.0
     - 1.19
     - 2.42
   * - ss
     - 27
     - 76.4
     - 103
     - 96.7
     - 1.14
     - 2.35
   * - ss
     - 125
     - 78.8
     - 76
     - 88.9
     - 1.10
     - 2.30
   * - ff
     - -40
     - 74.8
     - 157
     - 101.9
     - 1.46
     - 2.88
   * - ff
     - 27
     - 77.2
     - 119
     - 97.3
     - 1.37
     - 2.74
   * - ff
     - 125
     - 79.4
     - 87
     - 70.8
     - 1.30
     - 2.64
   * - sf
     - -40
     - 74.4
     - 142
     - 96.3
     - 1.28
     - 2.55
   * - sf
     - 27
     - 76.8
     - 109
     - 95.1
     - 1.22
     - 2.46
   * - sf
     - 125
     - 79.1
     - 80
     - 88.1
     - 1.17
     - 2.40
   * - fs
     - -40
     - 74.2
     - 149
     - 103.3
     - 1.35
     - 2.73
   * - fs
     - 27
     - 76.6
     - 114
     - 98.6
     - 1.28
     - 2.62
   * - fs
     - 125
     - 78.9
     - 83
     - 71.0
     - 1.22
     - 2.55

The margin is least at -40 C, where the unity-gain frequency is highest. The
pole at VY, which carries the input pair's gate capacitance, stays eight
times above the crossing at every corner. The Bode plot of the corner of
least margin (ss, 3.0 V, -40 C) is shown below. ``make bode`` reruns that
bench and draws it from the bench's loop_probe.txt.

.. image:: figures/loop_bode_ss_m40c.png
   :alt: Loop gain and phase at ss, 3.0 V, -40 C

A second calculation breaks the same loop at GATE with 1e12 H from the
amplifier output and drives GATE through 1e12 F (the loop_lc bench), with a
replica core on the amplifier output in place of the GATE load that the
break removes. At tt, 3.3 V and 27 C it reads 76.73 deg at 111.3 kHz, against
76.74 deg at 111.2 kHz from the probe (``signoff sim`` at commit 9ffd2b5).
tests/test_bandgap_benches.py holds the two within 3 deg and 10 %. Without
the replica the break reads 48.7 deg at 343 kHz.

4 Amplifier bias
================

Every current in the amplifier is a fixed ratio of the core current. The amp
bench holds a copy of the amplifier at the loop's input common mode and
output level and prints the ratios below against their design values. The
row amp_bias_ratio bounds each at 10 % at 3.0 and 3.6 V, -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - Ratio
     - Design
     - Worst in the AC run
   * - tail (MTAIL) to M2
     - 0.25
     - 3.45 % (ss, 3.0 V, -40 C)
   * - reference branch (MR) to M2
     - 0.25
     - 3.85 % (sf, 3.6 V, -40 C)
   * - each sink (MNA, MNB) to the diode MRN
     - 1.5
     - under 0.01 %
   * - each folding branch (MCA, MCB) to the diode MRN
     - 1.0
     - 0.21 % (sf, 3.6 V, -40 C)

The tail and the reference branch read a few per cent high against M2,
because their drains sit more than a volt below VDDA where M2 sits in its
cascode. tests/test_bandgap_benches.py recomputes the six errors from the
currents that the bench prints, at tt.

5 Mismatch
==========

5.5 500 samples
---------------

.. mc500 begin

Written by ``make mc500`` on 2026-12-25 at commit c170251 with uncommitted changes. It ran ``signoff sim signoff/bandgap.toml mc --corner CORNER --samples 500 --schematic`` at tt and ss, and the sens bench at -40, 27 and 125 C at the same corners for the prediction of Section 5.3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Measured sigma/mean (%)
     - Predicted (%)
     - Measured over predicted
     - Amplifier offset, predicted (mV)
   * - tt
     - -40
     - 0.584
     - 0.595
     - 0.983
     - 0.459
   * - tt
     - 27
     - 0.574
     - 0.587
     - 0.978
     - 0.458
   * - tt
     - 125
     - 0.597
     - 0.601
     - 0.993
     - 0.463
   * - ss
     - -40
     - 0.596
     - 0.607
     - 0.982
     - 0.465
   * - ss
     - 27
     - 0.585
     - 0.598
     - 0.978
     - 0.465
   * - ss
     - 125
     - 0.607
     - 0.611
     - 0.992
     - 0.471

.. mc500 end

6 Not run
=========

The mc, startup and shifter benches are not built, so their rows stand in
signoff/pending. No layout exists, so every extracted item is open. The amp
bench reads device currents by their schematic names, which the extracted
netlist renumbers. The resistor body's temperature coefficient is absent
from these figures, because ngspice-45 drops it ("Yucca Bandgap Design
Review", Section 7, case T1), and the kit's mismatch models leave out the
PNP and the threshold of pfet_g5v0d10v5.
