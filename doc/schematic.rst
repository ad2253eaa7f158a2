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
through a 2/2 um NMOS until VX - VQ2, which is the drop across R3 in the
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
They come from the continuation run of Section 2, except the offset, which
the offset bench gives (``signoff sim`` at commit ac69fd8), the mismatch
spread, which the 500-sample run of ``make mc500`` gives at the same commit
(Section 5.5), and the comparison of Section 3. The repair and continuation
runs changed no device, and their figures of the AC, iq and amp benches
equal the start-up run's that Sections 3 to 8 give.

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
   * - box-method TC, -40 to 125 C
     - 33.3 ppm/C on the combined models, 19.0 ppm/C on libs.tech/ngspice
   * - VDDA current
     - 23.3 uA
   * - VREF shift for 1 mV at the amplifier input
     - -0.956 % (offset bench)
   * - start-up device current at 125 C, worst of the five corners
     - 102 pA (sf), 0.0039 % of the PTAT current
   * - settling of VREF after a 10 us VDDA ramp, worst of the five corners
     - 31.1 us (fs, 125 C)
   * - delay of the level shifter, worst of the five corners
     - 3.85 ns (ss, 125 C)
   * - phase margin and unity-gain frequency of the loop
     - 72.5 deg at 80 kHz
   * - supply rejection at 100 Hz and 1 MHz
     - 83.7 dB and 44.6 dB
   * - DC gain of the error amplifier
     - 102.2 dB
   * - sigma(VREF)/VREF at tt, 27 C
     - 0.574 % from 500 mismatch samples (Section 5.5)

2 Figures
=========

Every figure of the run below is a schematic item of signoff/bandgap.toml.
The run is ``make test`` by .ci/run on a clean clone of main at commit
56bde53, pinned to two cores, called the continuation run in "Yucca Bandgap
Design Review"; the benches reach their sweep points by continuation and
the transient benches end once their figures are decided (Sections 5, 6,
7 and 10). The table was written from the spec/values.csv of its
block sign-off by ``python -m yucca.characterise table --worst``, which
keeps one line for each row and condition. The margin is the distance
inside the limit. Each corner runs at its own VDDA (3.3, 3.0, 3.6, 3.0 and
3.6 V for tt, ss, ff, sf and fs) unless the column gives one. The tc_ppm
and tc_ppm_resistor_tc figures span -40 to 125 C at each corner, so their
temperature column gives only the corner's own, and tc_ppm_resistor_tc runs
on libs.tech/ngspice (Section 10). The amp bench prints six ratios at each point, and
the table gives the one farthest from its design value. The three mc_sigma
rows give sigma over mean of 40 samples, at the temperature in the row's
name, and mc_conducting gives the least of its 40 samples. The corner of a
startup_offset line names the offset forced at the amplifier input (vos,
in V). line_regulation, psrr_1mhz, amplifier_gain and shifter_delay are
stretch rows, which gate nothing.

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
     - 33.29
     - at most 60
     - 26.71
     - ppm/C
     - schematic
   * - tc_ppm
     - ss
     - 27
     - corner
     - 34.72
     - at most 60
     - 25.28
     - ppm/C
     - schematic
   * - tc_ppm
     - ff
     - 27
     - corner
     - 31.61
     - at most 60
     - 28.39
     - ppm/C
     - schematic
   * - tc_ppm
     - sf
     - 27
     - corner
     - 31.63
     - at most 60
     - 28.37
     - ppm/C
     - schematic
   * - tc_ppm
     - fs
     - 27
     - corner
     - 34.05
     - at most 60
     - 25.95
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
     - 83.08
     - at least 60
     - 23.08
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
     - 84.48
     - at least 60
     - 24.48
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
     - 81.89
     - at least 60
     - 21.89
     - dB
     - schematic
   * - psrr_100hz
     - ff
     - -40
     - corner
     - 85.16
     - at least 60
     - 25.16
     - dB
     - schematic
   * - psrr_100hz
     - ff
     - 27
     - corner
     - 85.73
     - at least 60
     - 25.73
     - dB
     - schematic
   * - psrr_100hz
     - ff
     - 125
     - corner
     - 86.4
     - at least 60
     - 26.4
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
     - 77.59
     - at least 60
     - 17.59
     - dB
     - schematic
   * - psrr_100hz
     - sf
     - 125
     - corner
     - 81.08
     - at least 60
     - 21.08
     - dB
     - schematic
   * - psrr_100hz
     - fs
     - -40
     - corner
     - 83.78
     - at least 60
     - 23.78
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
     - 85.21
     - at least 60
     - 25.21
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
     - 0.005007
     - at most 0.01
     - 0.004993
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
     - 0.004881
     - at most 0.01
     - 0.005119
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_27c
     - sf
     - -
     - corner
     - 0.004959
     - at most 0.01
     - 0.005041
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
     - 0.005066
     - at most 0.01
     - 0.004934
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
     - 0.004968
     - at most 0.01
     - 0.005032
     - sigma/mean of 40 samples
     - schematic
   * - mc_sigma_125c
     - sf
     - -
     - corner
     - 0.00502
     - at most 0.01
     - 0.00498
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
   * - startup_settle
     - tt
     - -40
     - corner
     - 10.09
     - at most 50
     - 39.91
     - us
     - schematic
   * - startup_settle
     - tt
     - 27
     - corner
     - 15.32
     - at most 50
     - 34.68
     - us
     - schematic
   * - startup_settle
     - tt
     - 125
     - corner
     - 22.42
     - at most 50
     - 27.58
     - us
     - schematic
   * - startup_settle
     - ss
     - -40
     - corner
     - 10.03
     - at most 50
     - 39.97
     - us
     - schematic
   * - startup_settle
     - ss
     - 27
     - corner
     - 11.02
     - at most 50
     - 38.98
     - us
     - schematic
   * - startup_settle
     - ss
     - 125
     - corner
     - 23.59
     - at most 50
     - 26.41
     - us
     - schematic
   * - startup_settle
     - ff
     - -40
     - corner
     - 9.339
     - at most 50
     - 40.66
     - us
     - schematic
   * - startup_settle
     - ff
     - 27
     - corner
     - 14.41
     - at most 50
     - 35.59
     - us
     - schematic
   * - startup_settle
     - ff
     - 125
     - corner
     - 22.23
     - at most 50
     - 27.77
     - us
     - schematic
   * - startup_settle
     - sf
     - -40
     - corner
     - 11.78
     - at most 50
     - 38.22
     - us
     - schematic
   * - startup_settle
     - sf
     - 27
     - corner
     - 13.5
     - at most 50
     - 36.5
     - us
     - schematic
   * - startup_settle
     - sf
     - 125
     - corner
     - 20.79
     - at most 50
     - 29.21
     - us
     - schematic
   * - startup_settle
     - fs
     - -40
     - corner
     - 12.23
     - at most 50
     - 37.77
     - us
     - schematic
   * - startup_settle
     - fs
     - 27
     - corner
     - 16.5
     - at most 50
     - 33.5
     - us
     - schematic
   * - startup_settle
     - fs
     - 125
     - corner
     - 30.89
     - at most 50
     - 19.11
     - us
     - schematic
   * - line_regulation
     - tt
     - 27
     - corner
     - 0.003552
     - at most 0.5
     - 0.4964
     - %/V
     - schematic
   * - line_regulation
     - ss
     - 27
     - corner
     - 0.00337
     - at most 0.5
     - 0.4966
     - %/V
     - schematic
   * - line_regulation
     - ff
     - 27
     - corner
     - 0.004121
     - at most 0.5
     - 0.4959
     - %/V
     - schematic
   * - line_regulation
     - sf
     - 27
     - corner
     - 0.004587
     - at most 0.5
     - 0.4954
     - %/V
     - schematic
   * - line_regulation
     - fs
     - 27
     - corner
     - 0.00287
     - at most 0.5
     - 0.4971
     - %/V
     - schematic
   * - psrr_1mhz
     - tt
     - -40
     - corner
     - 42.47
     - at least 35
     - 7.467
     - dB
     - schematic
   * - psrr_1mhz
     - tt
     - 27
     - corner
     - 44.6
     - at least 35
     - 9.603
     - dB
     - schematic
   * - psrr_1mhz
     - tt
     - 125
     - corner
     - 46.69
     - at least 35
     - 11.69
     - dB
     - schematic
   * - psrr_1mhz
     - ss
     - -40
     - corner
     - 43.18
     - at least 35
     - 8.178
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
     - 6.42
     - dB
     - schematic
   * - psrr_1mhz
     - ff
     - 27
     - corner
     - 43.7
     - at least 35
     - 8.702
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
     - 6.675
     - dB
     - schematic
   * - psrr_1mhz
     - sf
     - 27
     - corner
     - 43.68
     - at least 35
     - 8.68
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
     - 8.045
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
     - 47.4
     - at least 35
     - 12.4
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
     - 32.17
     - dB
     - schematic
   * - amplifier_gain
     - tt
     - 125
     - corner
     - 96.56
     - at least 70
     - 26.56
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
     - 91.29
     - at least 70
     - 21.29
     - dB
     - schematic
   * - amplifier_gain
     - ss
     - 125
     - corner
     - 93.06
     - at least 70
     - 23.06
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
     - 106.1
     - at least 70
     - 36.14
     - dB
     - schematic
   * - amplifier_gain
     - ff
     - 125
     - corner
     - 96.26
     - at least 70
     - 26.26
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
     - 87.93
     - at least 70
     - 17.93
     - dB
     - schematic
   * - amplifier_gain
     - sf
     - 125
     - corner
     - 88.13
     - at least 70
     - 18.13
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
     - 37.38
     - dB
     - schematic
   * - amplifier_gain
     - fs
     - 125
     - corner
     - 101.5
     - at least 70
     - 31.45
     - dB
     - schematic
   * - shifter_delay
     - tt
     - -40
     - corner
     - 2.108
     - at most 5
     - 2.892
     - ns
     - schematic
   * - shifter_delay
     - tt
     - 27
     - corner
     - 2.501
     - at most 5
     - 2.499
     - ns
     - schematic
   * - shifter_delay
     - tt
     - 125
     - corner
     - 3.036
     - at most 5
     - 1.964
     - ns
     - schematic
   * - shifter_delay
     - ss
     - -40
     - corner
     - 2.78
     - at most 5
     - 2.22
     - ns
     - schematic
   * - shifter_delay
     - ss
     - 27
     - corner
     - 3.267
     - at most 5
     - 1.733
     - ns
     - schematic
   * - shifter_delay
     - ss
     - 125
     - corner
     - 3.854
     - at most 5
     - 1.146
     - ns
     - schematic
   * - shifter_delay
     - ff
     - -40
     - corner
     - 1.671
     - at most 5
     - 3.329
     - ns
     - schematic
   * - shifter_delay
     - ff
     - 27
     - corner
     - 2.011
     - at most 5
     - 2.989
     - ns
     - schematic
   * - shifter_delay
     - ff
     - 125
     - corner
     - 2.457
     - at most 5
     - 2.543
     - ns
     - schematic
   * - shifter_delay
     - sf
     - -40
     - corner
     - 2.377
     - at most 5
     - 2.623
     - ns
     - schematic
   * - shifter_delay
     - sf
     - 27
     - corner
     - 2.77
     - at most 5
     - 2.23
     - ns
     - schematic
   * - shifter_delay
     - sf
     - 125
     - corner
     - 3.275
     - at most 5
     - 1.725
     - ns
     - schematic
   * - shifter_delay
     - fs
     - -40
     - corner
     - 1.991
     - at most 5
     - 3.009
     - ns
     - schematic
   * - shifter_delay
     - fs
     - 27
     - corner
     - 2.414
     - at most 5
     - 2.586
     - ns
     - schematic
   * - shifter_delay
     - fs
     - 125
     - corner
     - 2.95
     - at most 5
     - 2.05
     - ns
     - schematic
   * - tc_ppm_resistor_tc
     - tt
     - 27
     - corner
     - 18.96
     - at most 60
     - 41.04
     - ppm/C
     - schematic
   * - tc_ppm_resistor_tc
     - ss
     - 27
     - corner
     - 29.52
     - at most 60
     - 30.48
     - ppm/C
     - schematic
   * - tc_ppm_resistor_tc
     - ff
     - 27
     - corner
     - 17.93
     - at most 60
     - 42.07
     - ppm/C
     - schematic
   * - tc_ppm_resistor_tc
     - sf
     - 27
     - corner
     - 18.95
     - at most 60
     - 41.05
     - ppm/C
     - schematic
   * - tc_ppm_resistor_tc
     - fs
     - 27
     - corner
     - 18.97
     - at most 60
     - 41.03
     - ppm/C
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
     - 9.415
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
     - 0.6752
     - at most 10
     - 9.325
     - %
     - schematic
   * - amp_bias_ratio
     - sf
     - 125
     - 3.6
     - 0.6641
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
     - 0.4805
     - at most 10
     - 9.519
     - %
     - schematic
   * - amp_bias_ratio
     - fs
     - 125
     - 3.6
     - 0.3185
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
   * - startup_offset
     - tt vos=-0.01
     - -40
     - corner
     - 6.624
     - at most 50
     - 43.38
     - us
     - schematic
   * - startup_offset
     - tt vos=0.01
     - -40
     - corner
     - 11.85
     - at most 50
     - 38.15
     - us
     - schematic
   * - startup_offset
     - tt vos=-0.01
     - 125
     - corner
     - 20.81
     - at most 50
     - 29.19
     - us
     - schematic
   * - startup_offset
     - tt vos=0.01
     - 125
     - corner
     - 24.42
     - at most 50
     - 25.58
     - us
     - schematic
   * - startup_offset
     - ss vos=-0.01
     - -40
     - corner
     - 10.15
     - at most 50
     - 39.85
     - us
     - schematic
   * - startup_offset
     - ss vos=0.01
     - -40
     - corner
     - 9.951
     - at most 50
     - 40.05
     - us
     - schematic
   * - startup_offset
     - ss vos=-0.01
     - 125
     - corner
     - 21.46
     - at most 50
     - 28.54
     - us
     - schematic
   * - startup_offset
     - ss vos=0.01
     - 125
     - corner
     - 25.94
     - at most 50
     - 24.06
     - us
     - schematic
   * - startup_offset
     - ff vos=-0.01
     - -40
     - corner
     - 8.343
     - at most 50
     - 41.66
     - us
     - schematic
   * - startup_offset
     - ff vos=0.01
     - -40
     - corner
     - 10.6
     - at most 50
     - 39.4
     - us
     - schematic
   * - startup_offset
     - ff vos=-0.01
     - 125
     - corner
     - 20.74
     - at most 50
     - 29.26
     - us
     - schematic
   * - startup_offset
     - ff vos=0.01
     - 125
     - corner
     - 24.07
     - at most 50
     - 25.93
     - us
     - schematic
   * - startup_offset
     - sf vos=-0.01
     - -40
     - corner
     - 10.15
     - at most 50
     - 39.85
     - us
     - schematic
   * - startup_offset
     - sf vos=0.01
     - -40
     - corner
     - 13.37
     - at most 50
     - 36.63
     - us
     - schematic
   * - startup_offset
     - sf vos=-0.01
     - 125
     - corner
     - 18.95
     - at most 50
     - 31.05
     - us
     - schematic
   * - startup_offset
     - sf vos=0.01
     - 125
     - corner
     - 22.91
     - at most 50
     - 27.09
     - us
     - schematic
   * - startup_offset
     - fs vos=-0.01
     - -40
     - corner
     - 10.78
     - at most 50
     - 39.22
     - us
     - schematic
   * - startup_offset
     - fs vos=0.01
     - -40
     - corner
     - 13.74
     - at most 50
     - 36.26
     - us
     - schematic
   * - startup_offset
     - fs vos=-0.01
     - 125
     - corner
     - 28.48
     - at most 50
     - 21.52
     - us
     - schematic
   * - startup_offset
     - fs vos=0.01
     - 125
     - corner
     - 33.35
     - at most 50
     - 16.65
     - us
     - schematic
   * - startup_current
     - tt
     - -40
     - corner
     - 7.797e-08
     - at most 1
     - 1
     - %
     - schematic
   * - startup_current
     - tt
     - 27
     - corner
     - 1.565e-05
     - at most 1
     - 1
     - %
     - schematic
   * - startup_current
     - tt
     - 125
     - corner
     - 0.001633
     - at most 1
     - 0.9984
     - %
     - schematic
   * - startup_current
     - ss
     - -40
     - corner
     - 1.729e-08
     - at most 1
     - 1
     - %
     - schematic
   * - startup_current
     - ss
     - 27
     - corner
     - 6.937e-06
     - at most 1
     - 1
     - %
     - schematic
   * - startup_current
     - ss
     - 125
     - corner
     - 0.001056
     - at most 1
     - 0.9989
     - %
     - schematic
   * - startup_current
     - ff
     - -40
     - corner
     - 3.285e-07
     - at most 1
     - 1
     - %
     - schematic
   * - startup_current
     - ff
     - 27
     - corner
     - 3.267e-05
     - at most 1
     - 1
     - %
     - schematic
   * - startup_current
     - ff
     - 125
     - corner
     - 0.002433
     - at most 1
     - 0.9976
     - %
     - schematic
   * - startup_current
     - sf
     - -40
     - corner
     - 3.749e-07
     - at most 1
     - 1
     - %
     - schematic
   * - startup_current
     - sf
     - 27
     - corner
     - 5.272e-05
     - at most 1
     - 0.9999
     - %
     - schematic
   * - startup_current
     - sf
     - 125
     - corner
     - 0.00388
     - at most 1
     - 0.9961
     - %
     - schematic
   * - startup_current
     - fs
     - -40
     - corner
     - 1.471e-08
     - at most 1
     - 1
     - %
     - schematic
   * - startup_current
     - fs
     - 27
     - corner
     - 3.927e-06
     - at most 1
     - 1
     - %
     - schematic
   * - startup_current
     - fs
     - 125
     - corner
     - 0.0006391
     - at most 1
     - 0.9994
     - %
     - schematic
   * - vccd_loss
     - tt
     - -40
     - corner
     - 1.042
     - at most 20
     - 18.96
     - us
     - schematic
   * - vccd_loss
     - tt
     - 125
     - corner
     - 1.437
     - at most 20
     - 18.56
     - us
     - schematic
   * - vccd_loss
     - ss
     - -40
     - corner
     - 1.076
     - at most 20
     - 18.92
     - us
     - schematic
   * - vccd_loss
     - ss
     - 125
     - corner
     - 1.395
     - at most 20
     - 18.6
     - us
     - schematic
   * - vccd_loss
     - ff
     - -40
     - corner
     - 1.185
     - at most 20
     - 18.82
     - us
     - schematic
   * - vccd_loss
     - ff
     - 125
     - corner
     - 1.335
     - at most 20
     - 18.67
     - us
     - schematic
   * - vccd_loss
     - sf
     - -40
     - corner
     - 1.324
     - at most 20
     - 18.68
     - us
     - schematic
   * - vccd_loss
     - sf
     - 125
     - corner
     - 1.454
     - at most 20
     - 18.55
     - us
     - schematic
   * - vccd_loss
     - fs
     - -40
     - corner
     - 1.042
     - at most 20
     - 18.96
     - us
     - schematic
   * - vccd_loss
     - fs
     - 125
     - corner
     - 1.065
     - at most 20
     - 18.94
     - us
     - schematic
   * - vccd_loss_disabled_idd
     - tt
     - 125
     - corner
     - 0.1571
     - at most 1
     - 0.8429
     - uA
     - schematic
   * - vccd_loss_disabled_idd
     - ss
     - 125
     - corner
     - 0.1093
     - at most 1
     - 0.8907
     - uA
     - schematic
   * - vccd_loss_disabled_idd
     - ff
     - 125
     - corner
     - 0.2175
     - at most 1
     - 0.7825
     - uA
     - schematic
   * - vccd_loss_disabled_idd
     - sf
     - 125
     - corner
     - 0.1218
     - at most 1
     - 0.8782
     - uA
     - schematic
   * - vccd_loss_disabled_idd
     - fs
     - 125
     - corner
     - 0.2025
     - at most 1
     - 0.7975
     - uA
     - schematic
   * - vccd_loss_disabled_vref
     - tt
     - 125
     - corner
     - 9.464e-05
     - at most 50
     - 50
     - mV
     - schematic
   * - vccd_loss_disabled_vref
     - ss
     - 125
     - corner
     - 9.723e-05
     - at most 50
     - 50
     - mV
     - schematic
   * - vccd_loss_disabled_vref
     - ff
     - 125
     - corner
     - 9.278e-05
     - at most 50
     - 50
     - mV
     - schematic
   * - vccd_loss_disabled_vref
     - sf
     - 125
     - corner
     - 8.824e-05
     - at most 50
     - 50
     - mV
     - schematic
   * - vccd_loss_disabled_vref
     - fs
     - 125
     - corner
     - 0.0001013
     - at most 50
     - 50
     - mV
     - schematic
   * - vccd_absent_powerup_idd
     - tt
     - -40
     - corner
     - 0.1908
     - at most 1
     - 0.8092
     - uA
     - schematic
   * - vccd_absent_powerup_idd
     - tt
     - 125
     - corner
     - 0.1461
     - at most 1
     - 0.8539
     - uA
     - schematic
   * - vccd_absent_powerup_idd
     - ss
     - -40
     - corner
     - 0.1831
     - at most 1
     - 0.8169
     - uA
     - schematic
   * - vccd_absent_powerup_idd
     - ss
     - 125
     - corner
     - 0.1365
     - at most 1
     - 0.8635
     - uA
     - schematic
   * - vccd_absent_powerup_idd
     - ff
     - -40
     - corner
     - 0.1998
     - at most 1
     - 0.8002
     - uA
     - schematic
   * - vccd_absent_powerup_idd
     - ff
     - 125
     - corner
     - 0.157
     - at most 1
     - 0.843
     - uA
     - schematic
   * - vccd_absent_powerup_idd
     - sf
     - -40
     - corner
     - 0.1957
     - at most 1
     - 0.8043
     - uA
     - schematic
   * - vccd_absent_powerup_idd
     - sf
     - 125
     - corner
     - 0.1421
     - at most 1
     - 0.8579
     - uA
     - schematic
   * - vccd_absent_powerup_idd
     - fs
     - -40
     - corner
     - 0.1888
     - at most 1
     - 0.8112
     - uA
     - schematic
   * - vccd_absent_powerup_idd
     - fs
     - 125
     - corner
     - 0.1508
     - at most 1
     - 0.8492
     - uA
     - schematic
   * - vccd_absent_powerup_vref
     - tt
     - -40
     - corner
     - 0.5264
     - at most 50
     - 49.47
     - mV
     - schematic
   * - vccd_absent_powerup_vref
     - tt
     - 125
     - corner
     - 0.437
     - at most 50
     - 49.56
     - mV
     - schematic
   * - vccd_absent_powerup_vref
     - ss
     - -40
     - corner
     - 0.5252
     - at most 50
     - 49.47
     - mV
     - schematic
   * - vccd_absent_powerup_vref
     - ss
     - 125
     - corner
     - 0.4326
     - at most 50
     - 49.57
     - mV
     - schematic
   * - vccd_absent_powerup_vref
     - ff
     - -40
     - corner
     - 0.5123
     - at most 50
     - 49.49
     - mV
     - schematic
   * - vccd_absent_powerup_vref
     - ff
     - 125
     - corner
     - 0.4331
     - at most 50
     - 49.57
     - mV
     - schematic
   * - vccd_absent_powerup_vref
     - sf
     - -40
     - corner
     - 0.5029
     - at most 50
     - 49.5
     - mV
     - schematic
   * - vccd_absent_powerup_vref
     - sf
     - 125
     - corner
     - 0.4083
     - at most 50
     - 49.59
     - mV
     - schematic
   * - vccd_absent_powerup_vref
     - fs
     - -40
     - corner
     - 0.5421
     - at most 50
     - 49.46
     - mV
     - schematic
   * - vccd_absent_powerup_vref
     - fs
     - 125
     - corner
     - 0.464
     - at most 50
     - 49.54
     - mV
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
into 1.0 V, and reads VREF at -40, 27 and 125 C in one run, so the three
VREF figures of a sample share one draw of the kit's mismatch.
``signoff`` runs it with 40 fixed seeds at each of the five corners, and the
rows mc_sigma_m40c, mc_sigma_27c and mc_sigma_125c take sigma over mean of
the 40 values.

The run is one DC temperature sweep on the 5 C grid of the tc bench,
continued from point to point as in Section 10, so only its first point is
solved from nothing. VREF at -40 and 125 C are points of the grid, and VREF
at 27 C comes from the parabola through 20, 25 and 30 C, which lay within
0.1 uV of an operating point solved at 27 C. A 1 C grid lands on all three
temperatures, but took more Newton iterations than the three operating
points of the earlier bench, and the 5 C grid half as many.

Every point of the sweep is held to the enabled, conducting state of the
tc bench: VREF within 20 % of 0.6 V and at least half of VT ln 8 across
R3. A point outside is solved again by an operating point at gmin = 1e-15;
inside, the sweep goes on from the next point at that gmin, at most five
times a sample, and still outside, the sample stops there with
conducting = 0, because a sweep of a block that is off falls back to a
transient operating point at every point and takes minutes at gmin =
1e-15. A sample left outside keeps its VREF in the statistics, and the own
row mc_conducting requires 1 in every sample. A block whose samples all sat
in one wrong state could otherwise pass the sigma rows on a small spread.
In rare samples gmin stepping from nothing blew up in the
voltage-dependent xhigh_po bodies (case MC1 of "Yucca Bandgap Design
Review"), so the bench sets a shunt of 1e14 ohm from every node to ground,
which moved VREF by under 0.1 uV on the three samples tried (case MC1). A
sample that fails to simulate is voided by ``signoff`` and fails its rows.

5.2 Figures
-----------

The figures below are sigma over mean of the 40 samples of each corner in
the MC run of Section 2. Every sample of every corner printed
conducting = 1. One of the 600 points (ff, sample 25, 125 C) was solved a
second time and landed in the conducting state. The bench by continuation
in the continuation run ("Yucca Bandgap Design Review", Section 1) reads
the same figures to the digits given, and every figure within 0.0004 % of
VREF of those of ``signoff run`` on a clean clone of commit fe32867, the
bench before continuation; no point of its 200 samples lay outside the
conducting state.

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

6 Start-up
==========

6.1 Benches
-----------

The startup bench ramps VDDA from 0 V in 10 us with VCCD present and EN
asserted and runs the transient to 100 us. settle_us runs from the end of
the ramp until VREF stays within 1 % of the enabled operating point of the
same corner and temperature to the end of the run, which the bench solves
first from the node set of the conducting state (once more with gmin at
1e-15 when the first solution lies outside it). The bench prints 100 unless
that point's VREF lies within 20 % of 0.6 V with at least half of VT ln 8
across R3, and 100 when VREF at 100 us lies more than 1 % from it ("Yucca
Bandgap Design Review", cases R1 and D2). The crossing of the 1 % band is
interpolated between time points. The transient runs at reltol = 1e-4,
because at the default the settle moved by up to 0.7 us with the first
step alone, with 1 fF from every node to ground, without which the steps
shrank to picoseconds while VDDA was under about 0.3 V at 125 C (case W2
of the review). It steps at 0.25 us at most; one that ends
with VREF more than 1 % above its operating point is run once more at
0.1 us (case S2 of the review), and the bench prints how many transients
it ran. In the benches that ramp VDDA the IBIAS load is held at 1.0 V at
full supply and at the same share of VDDA below it (case S5).

The startup_offset bench is the same with the core and the amplifier split
and a source of 10 mV, of either sign, between VY and the amplifier's
non-inverting input, run at -40 C, where the review's failing case lies,
and at 125 C, where the start-up settles slowest. A positive vos holds VY
10 mV under VX, nearer the diodes-off band.

At 0.25 us steps the bench read 31.13 us at fs, 125 C. Probes of drafts of
the bench, with the IBIAS load at 1.0 V from the start, read 30.70 us there
at 0.1 us steps without the interpolation, and 30.72 and 30.10 us at 0.5
and 1 us steps with it.

6.2 Figures
-----------

settle_us of the start-up run, in us, against the limit of 50 us. Every run
took one transient. The benches as shortened since (case W2 of the review)
read within 0.31 us of these at every point of startup_settle in the
continuation run, and within 0.49 us at every point of startup_offset but
fs, 125 C, -10 mV, which reads 28.48 us where the table gives 24.85 us; the
earlier deck itself reads 28.40 us there at reltol = 1e-4.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup, -40 C
     - startup, 27 C
     - startup, 125 C
     - startup_offset, -40 C, -10 mV
     - startup_offset, -40 C, +10 mV
     - startup_offset, 125 C, -10 mV
     - startup_offset, 125 C, +10 mV
   * - tt
     - 10.02
     - 15.34
     - 22.23
     - 6.67
     - 11.79
     - 20.57
     - 24.29
   * - ss
     - 9.92
     - 10.96
     - 23.49
     - 10.04
     - 9.87
     - 21.36
     - 25.81
   * - ff
     - 9.59
     - 14.42
     - 21.92
     - 8.66
     - 10.84
     - 20.25
     - 23.84
   * - sf
     - 11.71
     - 13.39
     - 20.76
     - 10.05
     - 13.30
     - 18.93
     - 22.87
   * - fs
     - 12.26
     - 16.64
     - 31.13
     - 10.84
     - 13.76
     - 24.85
     - 33.25

The start-up settles slowest at 125 C and at fs. With 10 mV at the input
the reference point moves by about 10 % (VREF 0.547 to 0.550 V at +10 mV,
0.664 to 0.667 V at -10 mV), inside the 20 % window, and the drop across R3
stays above its floor at -40 C (31.5 to 31.6 mV at +10 mV against
20.9 mV).

6.3 Mismatch
------------

``make startup_mc`` ran the startup bench with 40 fixed-seed mismatch
samples at ss and fs, -40 C ("Yucca Bandgap Design Review", finding R1) on
the tree of commit b1476ee (8 cores). Every sample settled in one
transient: 9.82 to 10.20 us at ss (sigma 0.08 us) and 11.92 to 12.55 us at
fs (sigma 0.16 us), with reference points from 0.600 to 0.616 V and drops
across R3 from 41.0 to 43.1 mV. The kit's mismatch models leave the PNP's
ngspice set and the threshold of pfet_g5v0d10v5 in libs.tech/ngspice out,
so this spread is optimistic, as is that of Section 5.

6.4 Start-up current
--------------------

The iq bench prints the drain current of the start-up pull-down MSU at the
operating point (startup_na) and the emitter current of Q1 (ptat_ua), which
equals the PTAT current with VX at VY and R1 equal to R2. The own row
startup_current bounds their ratio at 1 % at every corner and temperature.
The start-up run read at most 0.0039 % (102 pA against 2.63 uA, sf,
125 C). Held against the drop across R3 over R3 from the kit's equations
(a 2.85 x 3.8 um unit of 2677.7 ohm of body and two heads of 44.77 ohm at
25 C, whose tc1 and tc2 ngspice applies, ten units), the PTAT current at
tt is 1.9675 uA at 27 C and 2.631 uA at 125 C, where the bench reads
1.9681 and 2.632 uA.

6.5 Sizing of the start-up
--------------------------

The issue that ordered the bench named fs, 3.6 V, 125 C as a point where an
earlier transient probe had stopped with "timestep too small" (case T3 of
the review). That point was run first, on the start-up of commit de41ce2 (MSU
1/20 um) and on the new one (2/2 um), with the VDDA ramp
and with EN stepped at 10 us: no run stopped, and the old size settled in
89.2 and 94.4 us, the new one in 30.7 and 32.7 us (probes of drafts of the
bench at 0.1 us steps, case S1 of the review). The old pull-down released
the loop at about half its current, before the amplifier's sink bias had
charged, and the amplifier then left GATE floating for about 45 us.

7 Enable and VCCD
=================

Three benches hold the VCCD-present detector of the level shifter
("Yucca Bandgap Design Review", findings R5 and D1).

vccd_loss runs an enabled block at its operating point until VCCD and EN
ramp to 0 V from 10 to 11 us. off_us runs from the start of the ramp until
the VDDA current stays under 1 uA and VREF under 50 mV to the end of the
50 us transient; the bench prints 50 when the block is not enabled and
conducting before the ramp or has not turned off by 50 us. The finding
names ss at -40 C and ff at 125 C; the row vccd_loss runs both
temperatures at every corner.

vccd_loss_disabled runs a disabled block that loses VCCD at 10 us for
50 us at 125 C, and then solves its operating point with VCCD at 0 V,
which stands for the block held there, so that leakage that would lift
EN_HV in time shows in its current, VREF and EN_HV. It prints the greatest
VDDA current and VREF over both.

vccd_absent_powerup holds VCCD and EN at 0 V while VDDA rises. A 100 us
ramp gives the current at every level with about 0.15 uA of charging
current; a 10 us ramp run to 30 us gives the current from 1 us after its
end, and its charging current during the ramp (1.2 to 3.1 uA, about 4 pF of
the block) is printed apart and not judged; the operating point at full
VDDA then stands for the block held there. The current is read as its
mean over each 1 us, because at 125 C and VDDA near 15 mV the solver rings
by tens of uA for tens of ps on floating nodes (case S3 of the review).
The rows run at -40 C, where the detector's pull-up is weakest, and at
125 C, where leakage is greatest.

Figures of the start-up run follow. The benches as shortened since (case W2
of the review) read the same vccd_loss and vccd_loss_disabled figures to
the digits given in the continuation run, and the vccd_absent_powerup
figures within 1.5 % but the current at ff, 125 C (0.157 against
0.166 uA, where the earlier deck reads 0.155 uA at reltol = 1e-4) and VREF
at ss, -40 C (0.525 against 0.507 mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - vccd_loss, -40 C (us)
     - vccd_loss, 125 C (us)
     - vccd_loss_disabled, 125 C, IDD (uA)
     - vccd_absent_powerup, -40 C, IDD (uA)
     - vccd_absent_powerup, 125 C, IDD (uA)
     - vccd_absent_powerup, -40 C, VREF (mV)
     - vccd_absent_powerup, 125 C, VREF (mV)
   * - tt
     - 1.04
     - 1.44
     - 0.157
     - 0.190
     - 0.145
     - 0.524
     - 0.439
   * - ss
     - 1.08
     - 1.40
     - 0.109
     - 0.183
     - 0.135
     - 0.507
     - 0.432
   * - ff
     - 1.18
     - 1.33
     - 0.217
     - 0.199
     - 0.166
     - 0.506
     - 0.436
   * - sf
     - 1.32
     - 1.45
     - 0.122
     - 0.195
     - 0.141
     - 0.496
     - 0.409
   * - fs
     - 1.04
     - 1.06
     - 0.202
     - 0.188
     - 0.149
     - 0.543
     - 0.463

The limits are 20 us, 1 uA and 50 mV. VREF of the disabled block that
loses VCCD stays under 0.11 uV. In vccd_absent_powerup the greatest current
is the 100 us ramp's, nearly all of it charging current, and after the 10 us
ramp the block draws at most 0.041 uA (sf, 125 C). EN_HV rises to at most
0.80 V during the ramp (fs, -40 C) and falls back to 0 V.

8 Level shifter
===============

The shifter bench steps EN on the whole block, so that the shifter drives
the gates it drives in use, rising at 100 ns and falling at 1.1 us, each in
100 ps, and ends 100 ns after the fall, at steps of 20 ns at most. It times
both outputs on both edges, from EN at 50 % of VCCD to the
output at 50 % of VDDA, and delay_ns is the worst of the four. The slower
output of each edge is the one whose latch node a PMOS load pulls up.
Figures of the start-up run, in ns, against the stretch limit of 5 ns. The
shortened bench reads them to within 0.001 ns in the continuation run.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 2.11
     - 2.50
     - 3.04
   * - ss
     - 2.78
     - 3.27
     - 3.85
   * - ff
     - 1.67
     - 2.01
     - 2.46
   * - sf
     - 2.38
     - 2.77
     - 3.27
   * - fs
     - 1.99
     - 2.41
     - 2.95

The locked fs corner (3.6 V, VCCD 1.62 V) at -40 C, the hardest point for
the pull-downs, switches in 1.99 ns. The loads were 0.42/8 um before this
issue, with 5.10 ns at tt, -40 C (probe, case S4 of the review).

9 Corner crossings
==================

The corner crossings of the plan ("Yucca Bandgap Architecture", Section 13)
were run once outside CI by ``make crossings`` on the tree of commit
ba921f2 (8 cores). signoff/crossings.toml adds them as corners to the
block's configuration, for ``signoff sim`` only: x_slow_cold is ss with
high passives at 3.0 V, VCCD 1.62 V and -40 C; x_fast_hot_low is ff with
high passives at 3.0 V, VCCD 1.62 V and 125 C; x_ss_low_passives is ss with
low passives at 3.0 V and VCCD 1.62 V, and x_ff_high_passives ff with high
passives at 3.6 V and VCCD 1.98 V, both at -40, 27 and 125 C; x_shifter_fs
is the locked fs corner (3.6 V, VCCD 1.62 V) at -40 C. Each ran the iq,
amp, loop, startup, shifter and vccd_loss benches at its temperatures and
the tc bench over -40 to 125 C; x_shifter_fs ran the shifter bench only.
supply_current and amp_bias_ratio keep the supplies of their own rows
(3.3 V, and 3.0 and 3.6 V). The table gives the worst figure of each row
over the temperatures run; build/crossings/summary.txt holds every line.

.. list-table::
   :header-rows: 1

   * - Row
     - x_slow_cold
     - x_fast_hot_low
     - x_ss_low_passives
     - x_ff_high_passives
     - Limit
   * - tc_ppm (ppm/C)
     - 34.76
     - 34.16
     - 32.08
     - 33.94
     - at most 60
   * - supply_current (uA)
     - 20.39
     - 20.28
     - 27.29
     - 20.57
     - at most 30
   * - mirror_saturation (mV)
     - 250.3
     - 573.2
     - 163.1
     - 843.3
     - at least 50
   * - startup_current (%)
     - 1.7e-8
     - 0.0029
     - 0.00078
     - 0.0033
     - at most 1
   * - amp_bias_ratio (%)
     - 2.15
     - 1.02
     - 1.54
     - 2.71
     - at most 10
   * - phase_margin (deg)
     - 70.50
     - 74.29
     - 71.16
     - 70.50
     - at least 60
   * - startup_settle (us)
     - 9.92
     - 23.79
     - 14.95
     - 24.65
     - at most 50
   * - vccd_loss (us)
     - 1.08
     - 1.43
     - 1.31
     - 1.42
     - at most 20
   * - amplifier_gain (dB, stretch)
     - 87.06
     - 92.68
     - 69.71
     - 94.81
     - at least 70
   * - shifter_delay (ns, stretch)
     - 2.78
     - 3.10
     - 3.86
     - 2.46
     - at most 5

At x_shifter_fs the shifter's delay is 1.99 ns, the slower latch node of
the EN rising edge; the pull-downs flip the latch there as at every other
point.

One figure breaks its row: the stretch row amplifier_gain reads 69.71 dB at
x_ss_low_passives and -40 C. The low passives raise every current of the
slow devices, GATE sits lower, and the NMOS cascode MCB comes nearer to
triode ("Yucca Bandgap Design Review", case MC5). The row is a stretch row,
and its fix, a VCN of its own, changes the amplifier's bias, which the
study takes up with the other amplifier sizes. It stands in signoff/pending
with its figure.

10 Temperature coefficient
==========================

The tc bench solves VREF on a 5 C grid from -40 to 125 C by two DC
temperature sweeps, one up from -40 C and one down from 125 C, at reltol =
1e-7, vntol = 1e-9 and abstol = 1e-13. Under signoff's ngbehavior=hsa
ngspice solves every point of a sweep from nothing by gmin stepping, but it
reads its compatibility flags again with every circuit, so the bench reads
a one-line circuit with ngbehavior unset and returns to the bench with
setcirc, after which each point starts from the one before ("Yucca Bandgap
Design Review", case P3). The first point of each sweep is solved
beforehand by an operating point and held to the conducting state (VREF
within 0.48 to 0.72 V, at least half of VT ln 8 across R3), once more at
gmin = 1e-15 if it lies outside, and the run quits with status 3, which
voids it, if it still does. Every point of both sweeps is held to the same
state: a point outside is solved again at gmin = 1e-15 and then at 0.01 C
above its temperature, and a point outside after both gives a figure of
1000. The sweep down must agree with the sweep up within 1 uV at every
point, or the figure is 1000, because a second branch or a fold of the
solution shows only there. VREF at 27 C comes from the parabola through 20,
25 and 30 C, and an extreme inside the grid from the vertex of the
parabola through it and its neighbours. The box-method figure is the spread
over VREF at 27 C times 165 C. The bench prints the greatest difference of
the two sweeps (sweep_split_uv), its second solutions, and, through the
post script ``python -m yucca.characterise sweeps``, the points after the
first of each sweep that ngspice solved from nothing again (fallbacks_up
and fallbacks_down). It writes the grid of the sweep up to tc_points.txt.

The kit's two model sets differ in one respect that matters here. The
combined set, which signoff simulates, carries the xhigh_po body's tc1 and
tc2 on a .model that ngspice-45 drops for a resistor whose value is an
expression of its own voltage, so its resistors are nearly flat over
temperature. libs.tech/ngspice writes the same coefficients on the instance
line, where they apply, as in silicon. The row tc_ppm_resistor_tc runs the
same deck on the same netlist on that set, through the command bench
``python -m yucca.characterise deck benches/tc.sp --models ngspice --seed``,
with the process section, the resistor and capacitor corner files, the
supply, VCCD, temperature and seed of signoff's own header for that
corner. A full solve on that set takes about 16 s and can fail, so the
command first solves the circuit on the combined set at -40 and 125 C and
gives each sweep a node set of that solution (the nodes that the combined
set's xhigh_po units hold inside are ignored, with a warning each). The
sweep up runs on the bench's circuit seeded at -40 C, and the sweep down
on a copy seeded at 125 C, which the deck loads itself. Seeded, no point of
either sweep is solved from nothing, so every full solve in a sweep counts
as a fallback.

The figures of both rows at the five corners are listed below, from the tc
and tc_resistor_tc runs of ``make tc_study`` (tree of commit 56bde53, 8
cores). The continuation run read the same figures to the digits given.

.. list-table::
   :header-rows: 1

   * - Corner
     - tc_ppm, combined set (ppm/C)
     - tc_ppm_resistor_tc, libs.tech/ngspice (ppm/C)
     - Sweeps apart, combined and ngspice (uV)
     - Fallbacks up and down, combined
     - Limit
   * - tt
     - 33.29
     - 18.96
     - 0.028, 0.028
     - 0, 2
     - at most 60
   * - ss
     - 34.72
     - 29.52
     - 0.027, 0.025
     - 0, 0
     - at most 60
   * - ff
     - 31.61
     - 17.93
     - 0.028, 0.027
     - 2, 2
     - at most 60
   * - sf
     - 31.63
     - 18.95
     - 0.027, 0.026
     - 2, 2
     - at most 60
   * - fs
     - 34.05
     - 18.97
     - 0.028, 0.028
     - 0, 2
     - at most 60

No point of either set needed a second solution, and the seeded sweeps on
libs.tech/ngspice fell back to a full solve at no point. On the combined
set a sweep that starts at 15 C or above falls back to a full solve at its
second and third points, whatever its step (down to 50 uC in a probe), so
the sweep down counts two at four corners; at ff and sf the sweep up
counts two as well, at its first steps. A fallback is a solve from
nothing, as the whole bench was before, and costs about a second.

At tt, with the body's coefficient applied, VREF peaks at 47.6 C and lies
1.91 mV lower at -40 C and 1.28 mV lower at 125 C. On the combined set it
peaks at 12.5 C and lies 0.88 mV lower at -40 C and 3.35 mV lower at 125 C.
R2 / R3 = 9.6 was chosen as the best ratio with the coefficient applied,
where the combined set's best is 9.8 (design/sizing.toml), so both rows
hold with margin. The ss corner, with its high passives, reads highest on
libs.tech/ngspice.

A second simulation at the design review, with the kit's plain process
sections on libs.tech/ngspice, read 18.95 ppm/C at tt, where the row reads
18.96 ppm/C at the same process section, supply and passives. At ss and
ff the locked corners also carry the high and low passives (Section 11), so
the review's 31.34 and 20.10 ppm/C are not the same points.

The bench is held against two other solves of the same circuit in
``make tc_study``: every point of the grid solved alone from nothing, as
the earlier bench solved its points (``--pointwise``), and the bench with
its tolerances divided by ten (``--tighten 10``). The point-by-point solve
retries a point outside the conducting state at gmin = 1e-15 and then at
0.01 C above and below it, because on libs.tech/ngspice a full solve can
fail or end on a transient from zero far outside it. The table below gives
each solve's figure and the greatest difference of VREF at a grid point
between the bench and the point-by-point solve. The earlier bench,
on seven points with its extremes solved again, is set beside it from
``signoff run signoff/bandgap.toml`` on a clean clone of commit fe32867.

.. list-table::
   :header-rows: 1

   * - Model set
     - Corner
     - Bench (ppm/C)
     - Tolerances divided by ten
     - Point by point
     - VREF against point by point (uV)
     - Earlier bench
   * - combined
     - tt
     - 33.29250
     - 33.29231
     - 33.29231
     - 0.028
     - 33.29148
   * - combined
     - ss
     - 34.72297
     - 34.72278
     - 34.72278
     - 0.027
     - 34.72220
   * - combined
     - ff
     - 31.60963
     - 31.60945
     - 31.60945
     - 0.028
     - 31.60879
   * - combined
     - sf
     - 31.62949
     - 31.62930
     - 31.62930
     - 0.027
     - 31.62911
   * - combined
     - fs
     - 34.04939
     - 34.04921
     - 34.04921
     - 0.028
     - 34.04856
   * - libs.tech/ngspice
     - tt
     - 18.96466
     - 18.96466
     - 18.96466
     - 0.316
     - 18.96430
   * - libs.tech/ngspice
     - ss
     - 29.51690
     - 29.51690
     - 29.51690
     - 0.025
     - 29.51677
   * - libs.tech/ngspice
     - ff
     - 17.93196
     - 17.93179
     - not solved at 105 and 125 C
     - 0.342 at the other 32 points
     - 17.93171
   * - libs.tech/ngspice
     - sf
     - 18.94944
     - 18.94944
     - 18.94944
     - 0.026
     - 18.94908
   * - libs.tech/ngspice
     - fs
     - 18.97216
     - 18.97216
     - not ended within 120 minutes
     - not ended
     - 18.97182

On libs.tech/ngspice at ff every attempt at 105 and 125 C failed or ended
outside the conducting state, and at fs the point-by-point run had not
ended after the study's limit of 120 minutes, so neither gives a TC. At ff
the other 32 points lie within 0.342 uV of the bench.

The point-by-point comparison also runs in CI at tt on the combined set
(tests/test_bandgap_benches.py), with the limits of the study: VREF within
1 uV at every grid point and the TC within 0.01 ppm/C. A tightening by ten
moves no figure by more than 0.0002 ppm/C, and the earlier bench lies
within 0.0011 ppm/C of the new one at every corner on both sets.

Under ``signoff sim ... -j 1``, each corner's run pinned to a core of its
own with the other four beside it (tree of commit 56bde53), a run of tc
took 8.9, 7.2, 13.8, 12.4 and 11.2 s at tt, ss, ff, sf and fs, and a run
of tc_resistor_tc, seed run included, 11.0, 11.9, 12.5, 11.4 and 12.2 s
("Yucca Bandgap Design Review", cases H5 and P3). The earlier bench took
8.7 to 13.6 s and 58 to 154 s the same way. A full solve costs about a
second on the combined set, so the fallbacks at ff and sf set the longest
runs.

11 What each corner carries
===========================

Each locked corner adds more to the netlist than its process section. The
files and parameters below are those of signoff's header for each corner,
read from the run folders of the tc study; the combined set's parameter
files (continuous/parameters_fet, _res and _cap) follow the same corner.
For the g5v0d10v5 devices, sf is slow PMOS with fast NMOS and fs slow NMOS
with fast PMOS, each skewed twice as far as ss and ff, and the PNP has only
three process models, so sf and fs use its typical one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process section
     - Resistor and capacitor files
     - Parameter files
     - VDDA (V)
     - VCCD (V)
   * - tt
     - corners/tt.spice
     - res_typical__cap_typical
     - parameters_fet_tt, _res_nom, _cap_nom
     - 3.3
     - 1.8
   * - ss
     - corners/ss.spice
     - res_high__cap_high
     - parameters_fet_ss, _res_high, _cap_high
     - 3.0
     - 1.62
   * - ff
     - corners/ff.spice
     - res_low__cap_low
     - parameters_fet_ff, _res_low, _cap_low
     - 3.6
     - 1.98
   * - sf
     - corners/sf.spice
     - res_typical__cap_typical
     - parameters_fet_sf, _res_nom, _cap_nom
     - 3.0
     - 1.8
   * - fs
     - corners/fs.spice
     - res_typical__cap_typical
     - parameters_fet_fs, _res_nom, _cap_nom
     - 3.6
     - 1.62

Rows with an ``at`` of their own replace the corner's VDDA or temperature
(supply_current runs at 3.3 V, amp_bias_ratio at 3.0 and 3.6 V). Because ss
and ff move the passives with the transistors, a figure there is not that
of the kit's plain ss or ff section: the iq bench read 26.68 and 19.81 uA at
the locked ff and ss corners against 22.81 and 22.67 uA on the plain
sections ("Design Review of the Yucca Bandgap Plan", Section 9, H4). The
corner crossings of Section 9 put the passives against the transistors.

12 Not run
==========

No layout exists, so every extracted item is open, and the sigma figures
leave out the wiring and gradients across the die. The amp, iq and sens
benches read device currents and sensitivities by their schematic names,
which the extracted netlist renumbers. The resistor body's temperature
coefficient is absent from every figure but tc_ppm_resistor_tc, because
the combined model set loses it under ngspice-45 (Section 10); the
start-up, loop and mismatch benches were not run on libs.tech/ngspice. The
mismatch figures hold only what the kit's combined models
vary (Section 5.6). The Monte Carlo ran at the five locked corners only,
not at the corner crossings, and the start-up's at ss and fs, -40 C only.
The crossings ran on the benches of Section 9 only, not on psrr, line, mc
or the VCCD-absent and disabled benches. No bench steps EN on a powered
block to time the enable itself; the probes of Section 6.5 did at fs,
125 C only.
