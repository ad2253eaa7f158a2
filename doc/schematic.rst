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
They come from the MC run of Section 2, except the offset, which the offset
bench gives (``signoff sim`` at commit ac69fd8), and the comparison of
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
     - 23.3 uA
   * - VREF shift for 1 mV at the amplifier input
     - -0.956 % (offset bench)
   * - start-up device current at 125 C, worst of the five corners
     - 0.31 pA (sf)
   * - phase margin and unity-gain frequency of the loop
     - 72.5 deg at 80 kHz
   * - supply rejection at 100 Hz and 1 MHz
     - 83.7 dB and 44.6 dB
   * - DC gain of the error amplifier
     - 102.2 dB
   * - sigma(VREF)/VREF from 40 mismatch samples
     - 0.50 % (Section 5)

2 Figures
=========

Every figure of the run below is a schematic item of signoff/bandgap.toml.
The run is ``make test`` by .ci/run on a clean clone of main at commit
ac69fd8, pinned to two cores, called the MC run in "Yucca Bandgap Design
Review". The table was written from the spec/values.csv of its block
sign-off by ``python -m yucca.characterise table --worst``, which keeps one
line for each row and condition. The margin is the distance inside the
limit. Each corner runs at its own VDDA (3.3, 3.0, 3.6, 3.0 and 3.6 V for
tt, ss, ff, sf and fs) unless the column gives one. The tc_ppm figure spans
-40 to 125 C at each corner, so its temperature column gives only the
corner's own. The amp bench prints six ratios at each point, and the table
gives the one farthest from its design value. The three mc_sigma rows give
sigma over mean of 40 samples, at the temperature in the row's name, and
mc_conducting gives the least of its 40 samples. line_regulation,
psrr_1mhz and amplifier_gain are stretch rows, which gate nothing.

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
     - 33.42
     - at most 60
     - 26.58
     - ppm/C
     - schematic
   * - tc_ppm
     - ss
     - 27
     - corner
     - 34.81
     - at most 60
     - 25.19
     - ppm/C
     - schematic
   * - tc_ppm
     - ff
     - 27
     - corner
     - 31.81
     - at most 60
     - 28.19
     - ppm/C
     - schematic
   * - tc_ppm
     - sf
     - 27
     - corner
     - 31.96
     - at most 60
     - 28.04
     - ppm/C
     - schematic
   * - tc_ppm
     - fs
     - 27
     - corner
     - 34.1
     - at most 60
     - 25.9
     - ppm/C
     - schematic
   * - supply_current
     - tt
     - 27
     - 3.3
     - 23.27
     - at most 30
     - 6.733
     - uA
     - schematic
   * - supply_current
     - ss
     - 27
     - 3.3
     - 20.26
     - at most 30
     - 9.74
     - uA
     - schematic
   * - supply_current
     - ff
     - 27
     - 3.3
     - 27.31
     - at most 30
     - 2.691
     - uA
     - schematic
   * - supply_current
     - sf
     - 27
     - 3.3
     - 23.2
     - at most 30
     - 6.798
     - uA
     - schematic
   * - supply_current
     - fs
     - 27
     - 3.3
     - 23.31
     - at most 30
     - 6.694
     - uA
     - schematic
   * - psrr_100hz
     - tt
     - -40
     - corner
     - 83.07
     - at least 60
     - 23.07
     - dB
     - schematic
   * - psrr_100hz
     - tt
     - 27
     - corner
     - 83.66
     - at least 60
     - 23.66
     - dB
     - schematic
   * - psrr_100hz
     - tt
     - 125
     - corner
     - 84.58
     - at least 60
     - 24.58
     - dB
     - schematic
   * - psrr_100hz
     - ss
     - -40
     - corner
     - 76.67
     - at least 60
     - 16.67
     - dB
     - schematic
   * - psrr_100hz
     - ss
     - 27
     - corner
     - 79.66
     - at least 60
     - 19.66
     - dB
     - schematic
   * - psrr_100hz
     - ss
     - 125
     - corner
     - 81.97
     - at least 60
     - 21.97
     - dB
     - schematic
   * - psrr_100hz
     - ff
     - -40
     - corner
     - 85.15
     - at least 60
     - 25.15
     - dB
     - schematic
   * - psrr_100hz
     - ff
     - 27
     - corner
     - 85.72
     - at least 60
     - 25.72
     - dB
     - schematic
   * - psrr_100hz
     - ff
     - 125
     - corner
     - 86.62
     - at least 60
     - 26.62
     - dB
     - schematic
   * - psrr_100hz
     - sf
     - -40
     - corner
     - 73.33
     - at least 60
     - 13.33
     - dB
     - schematic
   * - psrr_100hz
     - sf
     - 27
     - corner
     - 77.6
     - at least 60
     - 17.6
     - dB
     - schematic
   * - psrr_100hz
     - sf
     - 125
     - corner
     - 81.47
     - at least 60
     - 21.47
     - dB
     - schematic
   * - psrr_100hz
     - fs
     - -40
     - corner
     - 83.77
     - at least 60
     - 23.77
     - dB
     - schematic
   * - psrr_100hz
     - fs
     - 27
     - corner
     - 84.34
     - at least 60
     - 24.34
     - dB
     - schematic
   * - psrr_100hz
     - fs
     - 125
     - corner
     - 85.23
     - at least 60
     - 25.23
     - dB
     - schematic
   * - mc_sigma_m40c
     - tt
     - -
     - corner
     - 0.00526
     - at most 0.01
     - 0.00474
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_m40c
     - ss
     - -
     - corner
     - 0.005403
     - at most 0.01
     - 0.004597
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_m40c
     - ff
     - -
     - corner
     - 0.005112
     - at most 0.01
     - 0.004888
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_m40c
     - sf
     - -
     - corner
     - 0.005215
     - at most 0.01
     - 0.004785
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_m40c
     - fs
     - -
     - corner
     - 0.005295
     - at most 0.01
     - 0.004705
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_27c
     - tt
     - -
     - corner
     - 0.005008
     - at most 0.01
     - 0.004992
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_27c
     - ss
     - -
     - corner
     - 0.005131
     - at most 0.01
     - 0.004869
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_27c
     - ff
     - -
     - corner
     - 0.004878
     - at most 0.01
     - 0.005122
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_27c
     - sf
     - -
     - corner
     - 0.004961
     - at most 0.01
     - 0.005039
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_27c
     - fs
     - -
     - corner
     - 0.005036
     - at most 0.01
     - 0.004964
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_125c
     - tt
     - -
     - corner
     - 0.005067
     - at most 0.01
     - 0.004933
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_125c
     - ss
     - -
     - corner
     - 0.005167
     - at most 0.01
     - 0.004833
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_125c
     - ff
     - -
     - corner
     - 0.004969
     - at most 0.01
     - 0.005031
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_125c
     - sf
     - -
     - corner
     - 0.005021
     - at most 0.01
     - 0.004979
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_125c
     - fs
     - -
     - corner
     - 0.005088
     - at most 0.01
     - 0.004912
     - sigma/mean of 40 samples
     - schematic
   * - phase_margin
     - tt
     - -40
     - corner
     - 70.63
     - at least 60
     - 10.63
     - deg
     - schematic
   * - phase_margin
     - tt
     - 27
     - corner
     - 72.5
     - at least 60
     - 12.5
     - deg
     - schematic
   * - phase_margin
     - tt
     - 125
     - corner
     - 74.37
     - at least 60
     - 14.37
     - deg
     - schematic
   * - phase_margin
     - ss
     - -40
     - corner
     - 70.5
     - at least 60
     - 10.5
     - deg
     - schematic
   * - phase_margin
     - ss
     - 27
     - corner
     - 72.44
     - at least 60
     - 12.44
     - deg
     - schematic
   * - phase_margin
     - ss
     - 125
     - corner
     - 74.36
     - at least 60
     - 14.36
     - deg
     - schematic
   * - phase_margin
     - ff
     - -40
     - corner
     - 70.83
     - at least 60
     - 10.83
     - deg
     - schematic
   * - phase_margin
     - ff
     - 27
     - corner
     - 72.59
     - at least 60
     - 12.59
     - deg
     - schematic
   * - phase_margin
     - ff
     - 125
     - corner
     - 74.42
     - at least 60
     - 14.42
     - deg
     - schematic
   * - phase_margin
     - sf
     - -40
     - corner
     - 70.61
     - at least 60
     - 10.61
     - deg
     - schematic
   * - phase_margin
     - sf
     - 27
     - corner
     - 72.48
     - at least 60
     - 12.48
     - deg
     - schematic
   * - phase_margin
     - sf
     - 125
     - corner
     - 74.37
     - at least 60
     - 14.37
     - deg
     - schematic
   * - phase_margin
     - fs
     - -40
     - corner
     - 70.7
     - at least 60
     - 10.7
     - deg
     - schematic
   * - phase_margin
     - fs
     - 27
     - corner
     - 72.54
     - at least 60
     - 12.54
     - deg
     - schematic
   * - phase_margin
     - fs
     - 125
     - corner
     - 74.4
     - at least 60
     - 14.4
     - deg
     - schematic
   * - line_regulation
     - tt
     - 27
     - corner
     - 0.003545
     - at most 0.5
     - 0.4965
     - %/V
     - schematic
   * - line_regulation
     - ss
     - 27
     - corner
     - 0.003366
     - at most 0.5
     - 0.4966
     - %/V
     - schematic
   * - line_regulation
     - ff
     - 27
     - corner
     - 0.004108
     - at most 0.5
     - 0.4959
     - %/V
     - schematic
   * - line_regulation
     - sf
     - 27
     - corner
     - 0.004566
     - at most 0.5
     - 0.4954
     - %/V
     - schematic
   * - line_regulation
     - fs
     - 27
     - corner
     - 0.002868
     - at most 0.5
     - 0.4971
     - %/V
     - schematic
   * - psrr_1mhz
     - tt
     - -40
     - corner
     - 42.46
     - at least 35
     - 7.465
     - dB
     - schematic
   * - psrr_1mhz
     - tt
     - 27
     - corner
     - 44.6
     - at least 35
     - 9.599
     - dB
     - schematic
   * - psrr_1mhz
     - tt
     - 125
     - corner
     - 46.68
     - at least 35
     - 11.68
     - dB
     - schematic
   * - psrr_1mhz
     - ss
     - -40
     - corner
     - 43.18
     - at least 35
     - 8.177
     - dB
     - schematic
   * - psrr_1mhz
     - ss
     - 27
     - corner
     - 45.23
     - at least 35
     - 10.23
     - dB
     - schematic
   * - psrr_1mhz
     - ss
     - 125
     - corner
     - 47.25
     - at least 35
     - 12.25
     - dB
     - schematic
   * - psrr_1mhz
     - ff
     - -40
     - corner
     - 41.42
     - at least 35
     - 6.417
     - dB
     - schematic
   * - psrr_1mhz
     - ff
     - 27
     - corner
     - 43.7
     - at least 35
     - 8.697
     - dB
     - schematic
   * - psrr_1mhz
     - ff
     - 125
     - corner
     - 45.93
     - at least 35
     - 10.93
     - dB
     - schematic
   * - psrr_1mhz
     - sf
     - -40
     - corner
     - 41.67
     - at least 35
     - 6.673
     - dB
     - schematic
   * - psrr_1mhz
     - sf
     - 27
     - corner
     - 43.68
     - at least 35
     - 8.676
     - dB
     - schematic
   * - psrr_1mhz
     - sf
     - 125
     - corner
     - 45.82
     - at least 35
     - 10.82
     - dB
     - schematic
   * - psrr_1mhz
     - fs
     - -40
     - corner
     - 43.04
     - at least 35
     - 8.042
     - dB
     - schematic
   * - psrr_1mhz
     - fs
     - 27
     - corner
     - 45.24
     - at least 35
     - 10.24
     - dB
     - schematic
   * - psrr_1mhz
     - fs
     - 125
     - corner
     - 47.39
     - at least 35
     - 12.39
     - dB
     - schematic
   * - amplifier_gain
     - tt
     - -40
     - corner
     - 102.5
     - at least 70
     - 32.5
     - dB
     - schematic
   * - amplifier_gain
     - tt
     - 27
     - corner
     - 102.2
     - at least 70
     - 32.22
     - dB
     - schematic
   * - amplifier_gain
     - tt
     - 125
     - corner
     - 101.4
     - at least 70
     - 31.43
     - dB
     - schematic
   * - amplifier_gain
     - ss
     - -40
     - corner
     - 87.06
     - at least 70
     - 17.06
     - dB
     - schematic
   * - amplifier_gain
     - ss
     - 27
     - corner
     - 91.3
     - at least 70
     - 21.3
     - dB
     - schematic
   * - amplifier_gain
     - ss
     - 125
     - corner
     - 95.02
     - at least 70
     - 25.02
     - dB
     - schematic
   * - amplifier_gain
     - ff
     - -40
     - corner
     - 107.7
     - at least 70
     - 37.69
     - dB
     - schematic
   * - amplifier_gain
     - ff
     - 27
     - corner
     - 106.3
     - at least 70
     - 36.29
     - dB
     - schematic
   * - amplifier_gain
     - ff
     - 125
     - corner
     - 103.5
     - at least 70
     - 33.47
     - dB
     - schematic
   * - amplifier_gain
     - sf
     - -40
     - corner
     - 83.32
     - at least 70
     - 13.32
     - dB
     - schematic
   * - amplifier_gain
     - sf
     - 27
     - corner
     - 87.96
     - at least 70
     - 17.96
     - dB
     - schematic
   * - amplifier_gain
     - sf
     - 125
     - corner
     - 92.4
     - at least 70
     - 22.4
     - dB
     - schematic
   * - amplifier_gain
     - fs
     - -40
     - corner
     - 108.8
     - at least 70
     - 38.76
     - dB
     - schematic
   * - amplifier_gain
     - fs
     - 27
     - corner
     - 107.4
     - at least 70
     - 37.4
     - dB
     - schematic
   * - amplifier_gain
     - fs
     - 125
     - corner
     - 104.5
     - at least 70
     - 34.5
     - dB
     - schematic
   * - mirror_saturation
     - tt
     - -40
     - corner
     - 508.4
     - at least 50
     - 458.4
     - mV
     - schematic
   * - mirror_saturation
     - tt
     - 27
     - corner
     - 581.1
     - at least 50
     - 531.1
     - mV
     - schematic
   * - mirror_saturation
     - tt
     - 125
     - corner
     - 700.2
     - at least 50
     - 650.2
     - mV
     - schematic
   * - mirror_saturation
     - ss
     - -40
     - corner
     - 250.3
     - at least 50
     - 200.3
     - mV
     - schematic
   * - mirror_saturation
     - ss
     - 27
     - corner
     - 327.9
     - at least 50
     - 277.9
     - mV
     - schematic
   * - mirror_saturation
     - ss
     - 125
     - corner
     - 453.9
     - at least 50
     - 403.9
     - mV
     - schematic
   * - mirror_saturation
     - ff
     - -40
     - corner
     - 761.5
     - at least 50
     - 711.5
     - mV
     - schematic
   * - mirror_saturation
     - ff
     - 27
     - corner
     - 827
     - at least 50
     - 777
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
     - 244.7
     - at least 50
     - 194.7
     - mV
     - schematic
   * - mirror_saturation
     - sf
     - 27
     - corner
     - 315.1
     - at least 50
     - 265.1
     - mV
     - schematic
   * - mirror_saturation
     - sf
     - 125
     - corner
     - 431.9
     - at least 50
     - 381.9
     - mV
     - schematic
   * - mirror_saturation
     - fs
     - -40
     - corner
     - 775.8
     - at least 50
     - 725.8
     - mV
     - schematic
   * - mirror_saturation
     - fs
     - 27
     - corner
     - 850.3
     - at least 50
     - 800.3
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
     - 2.135
     - at most 10
     - 7.865
     - %
     - schematic
   * - amp_bias_ratio
     - tt
     - -40
     - 3.6
     - 2.107
     - at most 10
     - 7.893
     - %
     - schematic
   * - amp_bias_ratio
     - tt
     - 125
     - 3.0
     - 0.4754
     - at most 10
     - 9.525
     - %
     - schematic
   * - amp_bias_ratio
     - tt
     - 125
     - 3.6
     - 0.4649
     - at most 10
     - 9.535
     - %
     - schematic
   * - amp_bias_ratio
     - ss
     - -40
     - 3.0
     - 2.148
     - at most 10
     - 7.852
     - %
     - schematic
   * - amp_bias_ratio
     - ss
     - -40
     - 3.6
     - 2.114
     - at most 10
     - 7.886
     - %
     - schematic
   * - amp_bias_ratio
     - ss
     - 125
     - 3.0
     - 0.3714
     - at most 10
     - 9.629
     - %
     - schematic
   * - amp_bias_ratio
     - ss
     - 125
     - 3.6
     - 0.3608
     - at most 10
     - 9.639
     - %
     - schematic
   * - amp_bias_ratio
     - ff
     - -40
     - 3.0
     - 2.125
     - at most 10
     - 7.875
     - %
     - schematic
   * - amp_bias_ratio
     - ff
     - -40
     - 3.6
     - 2.1
     - at most 10
     - 7.9
     - %
     - schematic
   * - amp_bias_ratio
     - ff
     - 125
     - 3.0
     - 0.5855
     - at most 10
     - 9.414
     - %
     - schematic
   * - amp_bias_ratio
     - ff
     - 125
     - 3.6
     - 0.5742
     - at most 10
     - 9.426
     - %
     - schematic
   * - amp_bias_ratio
     - sf
     - -40
     - 3.0
     - 2.292
     - at most 10
     - 7.708
     - %
     - schematic
   * - amp_bias_ratio
     - sf
     - -40
     - 3.6
     - 2.298
     - at most 10
     - 7.702
     - %
     - schematic
   * - amp_bias_ratio
     - sf
     - 125
     - 3.0
     - 0.6753
     - at most 10
     - 9.325
     - %
     - schematic
   * - amp_bias_ratio
     - sf
     - 125
     - 3.6
     - 0.6642
     - at most 10
     - 9.336
     - %
     - schematic
   * - amp_bias_ratio
     - fs
     - -40
     - 3.0
     - 1.977
     - at most 10
     - 8.023
     - %
     - schematic
   * - amp_bias_ratio
     - fs
     - -40
     - 3.6
     - 1.952
     - at most 10
     - 8.048
     - %
     - schematic
   * - amp_bias_ratio
     - fs
     - 125
     - 3.0
     - 0.4808
     - at most 10
     - 9.519
     - %
     - schematic
   * - amp_bias_ratio
     - fs
     - 125
     - 3.6
     - 0.3192
     - at most 10
     - 9.681
     - %
     - schematic
   * - mc_conducting
     - tt
     - 27
     - corner
     - 1
     - at least 1
     - 0
     - 
     - schematic
   * - mc_conducting
     - ss
     - 27
     - corner
     - 1
     - at least 1
     - 0
     - 
     - schematic
   * - mc_conducting
     - ff
     - 27
     - corner
     - 1
     - at least 1
     - 0
     - 
     - schematic
   * - mc_conducting
     - sf
     - 27
     - corner
     - 1
     - at least 1
     - 0
     - 
     - schematic
   * - mc_conducting
     - fs
     - 27
     - corner
     - 1
     - at least 1
     - 0
     - 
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

The figures of each run of the MC run are listed below, from the post step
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
     - 70.6
     - 105
     - 95.2
     - 0.84
     - 1.20
   * - tt
     - 27
     - 72.5
     - 80
     - 93.5
     - 0.76
     - 1.06
   * - tt
     - 125
     - 74.4
     - 58
     - 91.3
     - 0.68
     - 0.91
   * - ss
     - -40
     - 70.5
     - 98
     - 80.3
     - 0.77
     - 1.12
   * - ss
     - 27
     - 72.4
     - 74
     - 83.3
     - 0.70
     - 0.99
   * - ss
     - 125
     - 74.4
     - 53
     - 85.6
     - 0.63
     - 0.86
   * - ff
     - -40
     - 70.8
     - 113
     - 99.6
     - 0.93
     - 1.30
   * - ff
     - 27
     - 72.6
     - 86
     - 96.9
     - 0.84
     - 1.14
   * - ff
     - 125
     - 74.4
     - 62
     - 92.6
     - 0.74
     - 0.97
   * - sf
     - -40
     - 70.6
     - 102
     - 75.9
     - 0.82
     - 1.17
   * - sf
     - 27
     - 72.5
     - 78
     - 79.3
     - 0.75
     - 1.04
   * - sf
     - 125
     - 74.4
     - 56
     - 82.3
     - 0.67
     - 0.89
   * - fs
     - -40
     - 70.7
     - 107
     - 101.4
     - 0.86
     - 1.22
   * - fs
     - 27
     - 72.5
     - 81
     - 98.8
     - 0.78
     - 1.08
   * - fs
     - 125
     - 74.4
     - 59
     - 94.4
     - 0.69
     - 0.93

The margin is least at -40 C, where the unity-gain frequency is highest. The
pole at VY, which carries the input pair's gate capacitance, stays about
eight times above the crossing at every corner. Against the AC run the
stacked mirror doubles the gate capacitance on GATE and the wider pair
lowers both input poles, so the crossing falls from 111 to 80 kHz at tt,
27 C and the least margin from 73.9 to 70.5 deg. The Bode plot of the corner of
least margin (ss, 3.0 V, -40 C) is shown below. ``make bode`` reruns that
bench and draws it from the bench's loop_probe.txt.

.. image:: figures/loop_bode_ss_m40c.png
   :alt: Loop gain and phase at ss, 3.0 V, -40 C

A second calculation breaks the same loop at GATE with 1e12 H from the
amplifier output and drives GATE through 1e12 F (the loop_lc bench), with a
replica core on the amplifier output in place of the GATE load that the
break removes. At tt, 3.3 V and 27 C it reads 72.50 deg at 79.8 kHz, against
72.50 deg at 79.8 kHz from the probe (``signoff sim`` at commit ac69fd8).
tests/test_bandgap_benches.py holds the two within 3 deg and 10 %. Without
the replica the break read 48.7 deg at 343 kHz at the sizes of the AC run.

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
     - Worst in the MC run
   * - tail (MTAIL) to M2
     - 0.5
     - 2.29 % (sf, 3.0 V, -40 C)
   * - reference branch (MR) to M2
     - 0.125
     - 2.30 % (sf, 3.6 V, -40 C)
   * - each sink (MNA, MNB) to the diode MRN
     - 4
     - 0.01 % (sf, 3.0 V, 125 C)
   * - each folding branch (MCA, MCB) to the diode MRN
     - 2
     - 0.84 % (fs, 3.0 V, -40 C)

The tail and the reference branch read a few per cent high against M2,
because their drains sit more than a volt below VDDA where M2 sits in its
cascode. tests/test_bandgap_benches.py recomputes the six errors from the
currents that the bench prints and the design ratios from the sizes of
design/sizing.toml, at tt.

5 Mismatch
==========

5.1 Bench
---------

The mc bench holds the whole block, enabled from VCCD with IBIAS sourcing
into 1.0 V, and solves its operating point at -40, 27 and 125 C in one run,
so the three VREF figures of a sample share one draw of the kit's mismatch.
``signoff`` runs it with 40 fixed seeds at each of the five corners, and the
rows mc_sigma_m40c, mc_sigma_27c and mc_sigma_125c take sigma over mean of
the 40 values.

Each point is held to the enabled, conducting state of the tc bench: VREF
within 20 % of 0.6 V and at least half of VT ln 8 across R3. Under the kit's
ngbehavior=hsa every point is solved by gmin stepping from zero, which the
node set does not steer, and in rare samples the steps blew up in the
voltage-dependent xhigh_po bodies (case MC1 of "Yucca Bandgap Design
Review"). The bench therefore sets a shunt of 1e14 ohm from every node to
ground, which moved VREF by under 0.1 uV on the three samples tried (case
MC1), and solves a
point that lands outside the conducting state once more with gmin at 1e-15.
A point still outside keeps its VREF in the statistics and prints
conducting = 0, and the own row mc_conducting requires 1 in every sample. A
block whose samples all sat in one wrong state could otherwise pass the
sigma rows on a small spread. A sample that fails to simulate is voided by
``signoff`` and fails its rows.

5.2 Figures
-----------

The figures below are sigma over mean of the 40 samples of each corner in
the MC run of Section 2. Every sample of every corner printed
conducting = 1. One of the 600 points (ff, sample 25, 125 C) was solved a
second time and landed in the conducting state.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C (%)
     - 27 C (%)
     - 125 C (%)
   * - tt
     - 0.526
     - 0.501
     - 0.507
   * - ss
     - 0.540
     - 0.513
     - 0.517
   * - ff
     - 0.511
     - 0.488
     - 0.497
   * - sf
     - 0.521
     - 0.496
     - 0.502
   * - fs
     - 0.529
     - 0.504
     - 0.509

The limit is 1 % at every corner and temperature. The spread changes little
over the corners, because it is set by the matching constants and the
sensitivities, which move by a few per cent with the process.

5.3 Prediction
--------------

The sens bench holds the core and the amplifier side by side, as the offset
bench does, and moves one matched group at a time at the typical operating
point: the delvto of one segment position of every unit of a MOS group by
1 mV, one head of a resistor string by 1 % of the string, and the area of
every unit of Q1 or Q2 by 1 %. ``python -m yucca.characterise mismatch``
combines each sensitivity with the spread of one unit from the kit's
matching constants and the sizes of design/sizing.toml. A segment of a MOS
group has a threshold sigma of A / sqrt(W L), with A of 8.2 mV um for
nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5, and the units of a group
average it. A segment position is moved apart from the others because the
drain-side segment of a stack moves VREF about twice as much as the
source-side one. A resistor unit spreads by 4.64 % um over sqrt(W L) in its
body and 6.3 % sqrt(um) over sqrt(W) in each head, and a PNP unit by 0.216 %
in IS. The shares add in RSS.

The shares of the groups at tt, 3.3 V and 27 C are listed below, from the
sens run of ``make mc500`` (Section 5.5). The cascodes, the tail, the
reference branch and its diodes each give under 0.01 %. The bench does not
move the IBIAS copy (MB, MC), the totem pole (MT, M3, M8), the start-up or
the power-down devices, and the prediction leaves them out.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Sigma a unit
     - Sensitivity, each segment position (% of VREF)
     - Share of VREF (%)
   * - input pair, each side (MA, MB)
     - 16 x 14/9 um
     - 1.07 mV
     - 0.968 per mV
     - 0.259
   * - sinks, each side (MNA, MNB)
     - 8 x 3.5/60 um, 3 segments
     - 0.98 mV
     - 0.121, 0.159, 0.288 per mV
     - 0.121
   * - PMOS loads, each side (MPA, MPB)
     - 4 x 5/40 um, 2 segments
     - 1.2 mV
     - 0.086, 0.179 per mV
     - 0.119
   * - mirror M1
     - 4 x 10/40 um, 2 segments
     - 0.85 mV
     - 0.068, 0.145 per mV
     - 0.068
   * - mirror M2
     - 4 x 10/40 um, 2 segments
     - 0.85 mV
     - -0.191, -0.408 per mV
     - 0.191
   * - mirror M4
     - 4 x 10/40 um, 2 segments
     - 0.85 mV
     - 0.123, 0.262 per mV
     - 0.123
   * - R1
     - 96 units of 2.85 x 3.8 um
     - 1.37 %
     - 0.311 per %
     - 0.043
   * - R2
     - 96 units
     - 1.37 %
     - -0.885 per %
     - 0.123
   * - R3
     - 10 units
     - 1.37 %
     - -0.446 per %
     - 0.193
   * - R4
     - 48 units
     - 1.37 %
     - 1.000 per %
     - 0.197
   * - Q1
     - 1 unit
     - 0.216 % of IS
     - -0.238 per %
     - 0.051
   * - Q2
     - 8 units
     - 0.216 % of IS
     - 0.215 per %
     - 0.016
   * - block (RSS)
     -
     -
     -
     - 0.587

The amplifier gives 0.438 % in all, which is 0.458 mV at its input with the
bench's forced offset of -0.956 % per mV, the same figure as the offset
bench. The four strings of resistors sum to -0.019 % per %, so a common
change of the sheet leaves VREF nearly in place, as a ratio of resistors
should. The same method on the sizes of commit c170251 predicts 1.354 %,
against the 1.26 to 1.31 % that the Monte Carlo probe of the design review
read from 40 samples (case M1).

The budget of "Yucca Bandgap Architecture" (Section 3.2) is checked against
these shares below.

.. list-table::
   :header-rows: 1

   * - Source
     - Allowed by the plan (%)
     - Predicted here (%)
   * - amplifier input pair
     - 0.29
     - 0.366
   * - amplifier sinks and loads
     - 0.24
     - 0.240
   * - mirror M1, M2, M4
     - 0.34
     - 0.237
   * - resistor ratios
     - 0.25
     - 0.305
   * - PNP units
     - not budgeted
     - 0.054
   * - total (RSS)
     - 0.57
     - 0.587

The sinks and loads meet their share exactly, and the stacked mirror leaves
0.10 % of its share unused. The input pair is over its share, because the
plan took 0.30 mV for two 50/20 um devices a side where the kit's 12 mV um
gives 0.38 mV for the same 2000 um2, and the resistor strings are over
theirs, because R3 and R4 hold only 10 and 48 units. The total lies within
3 % of the plan's aim.

5.4 Sensitivities before and after
----------------------------------

The sensitivities of the amplifier's groups and the core mirror at the
sizes of commit c170251 and at the present ones are listed below, each the
sum over the segment positions of one side, in % of VREF for 1 mV of
threshold on every unit. The figures before come from the sens bench with
its group tables set to the sizes of c170251 (a variant deck outside the
repository, ``signoff sim`` at tt, 27 C), and those after from the sens run
of Section 5.3. The referral factor is a group's sensitivity over the pair's,
so the part of its threshold spread that reaches the input.

.. list-table::
   :header-rows: 1

   * - Group
     - c170251 (% per mV)
     - Now (% per mV)
     - Referral factor now
   * - input pair (MA)
     - 0.972
     - 0.968
     - 1
   * - sinks (MNA)
     - 1.919
     - 0.567
     - 0.59
   * - PMOS loads (MPA)
     - 0.878
     - 0.265
     - 0.27
   * - NMOS cascodes (MCA)
     - 0.0030
     - 0.0028
     - 0.003
   * - PMOS cascodes (MPCA)
     - 0.0020
     - 0.0004
     - 0.0005
   * - mirror M2
     - -0.862
     - -0.599
     - 0.62

A sink carries twice the pair's current of one side, and its referral
factor of 0.59 puts its gm/I at 0.29 of the pair's. A load carries the
pair's current and refers 0.27 of its spread. At c170251 the two referred
1.97 and 0.90, because all three ran near weak inversion at similar gm/I.
The stacked mirror lowers the sensitivity to M2 by 1.4 and doubles its
area, so its share falls from 0.366 to 0.191 %.

5.5 500 samples
---------------

``make mc500`` runs the mc bench with 500 samples at tt and ss and the sens
bench at the same corners at -40, 27 and 125 C, and writes the table below.
It is not part of CI. A sigma from 500 samples scatters by about 3 %.

.. mc500 begin

Written by ``make mc500`` on 2026-12-25 at commit ac69fd8. It ran ``signoff
sim signoff/bandgap.toml mc --corner CORNER --samples 500 --schematic`` at tt
and ss, and the sens bench at -40, 27 and 125 C at the same corners for the
prediction of Section 5.3.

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

In that run 5 of the 3000 operating points were solved a second time, every
sample printed conducting = 1, and no run was void.

In that run the prediction lies 1 to 2 % above the measured sigma at both
corners and all three temperatures, inside the scatter of a 500-sample
sigma, so the sensitivities and the kit's constants of Section 5.3 account
for the spread that the Monte Carlo finds (finding R7 of the design
review).

5.6 What the kit varies
-----------------------

``signoff`` simulates the kit's libs.tech/combined models. There the
mismatch of both g5v0d10v5 devices is a threshold term alone, 8.2 mV um for
the nfet and 12 mV um for the pfet, which the kit marks as estimated ("was
zero"). Its oxide term is commented out. The xhigh_po body and heads vary as
given in Section 5.3, and the PNP unit varies in IS (0.216 %) and in BF. The
kit's libs.tech/ngspice set has no threshold term for pfet_g5v0d10v5 (a
vth0 slope of 0) and varies its voff, nfactor and oxide thickness instead,
and it gives the PNP no mismatch. Neither set may hold the pfet's real
threshold spread, and both leave out gradients across the die, so every
sigma here is optimistic by what the kit leaves out.

The constants that the prediction reads were held against 40 lone units of
the mc_units bench (``signoff sim signoff/bandgap.toml mc_units --corner tt
--samples 40 --schematic`` at commit ac69fd8, the run that
tests/test_bandgap_benches.py repeats and bounds):
the pfet segment of 10/20 um reads a delvto sigma of 0.896 mV against
0.849 mV, the nfet segment of 3.5/20 um 0.862 mV against 0.980 mV, the
resistor unit 38.2 ohm against 37.8 ohm, and the PNP unit's VBE 0.073 mV at
2 uA against 0.056 mV from its IS spread alone. The BF spread, which the
prediction leaves out, makes up most of the difference, and the PNP gives
0.054 % of VREF in all.

6 Not run
=========

The startup and shifter benches are not built, so their rows stand in
signoff/pending. No layout exists, so every extracted item is open, and the
sigma figures leave out the wiring and gradients across the die. The amp,
iq and sens benches read device currents and sensitivities by their
schematic names, which the extracted netlist renumbers. The resistor body's
temperature coefficient is absent from these figures, because ngspice-45
drops it ("Yucca Bandgap Design Review", Section 7, case T1). The mismatch
figures hold only what the kit's combined models vary (Section 5.6), and
the Monte Carlo ran at the five locked corners only, not at the corner
crossings.
