<!-- ------------------------------------------------------------------------
     README.md  yucca bandgap reference for SKY130
     ------------------------------------------------------------------------ -->

# yucca-bandgap

## 1. Block

yucca_bandgap is a current-mode bandgap reference for SKY130 mixed-signal
chips, after "A low-voltage, low-power current-mode bandgap reference"
(Section 3). It runs from a 3.0 to 3.6 V analog rail (VDDA), is enabled from
the 1.8 V core domain (VCCD) through a level shifter, and delivers VREF near
0.6 V, decoupled by a MIM capacitor, together with a mirrored bias current
(IBIAS). VREF is the current of M4 in R4, unbuffered, so its DC source
resistance is that of R4, and it must drive only a high-impedance input such
as a gate or a buffer. At power-up and at each rise of EN, VREF can rise for
a few microseconds to several times its final value before it settles, so
whatever it drives must withstand that. Every device is a thick-oxide
g5v0d10v5 transistor, a pnp_05v5_W3p40L3p40 unit, an xhigh_po resistor or a
cap_mim_m3_1 capacitor. The layout is drawn by the Python primitives in
yucca/primitives, which write Magic Tcl, so the next block can be drawn the
same way.

So far the primitive library is built: guard rings, PNP and resistor arrays,
MOS rows, matched pairs and current mirrors of g5v0d10v5 devices, MIM
capacitor arrays, and via stacks and wires from li to met4, each catalogued at
the block's size and at one more. Its datasheet is doc/primitives.rst. The
four cells of the block have schematics, rendered from one sizing file
(design/sizing.toml) through Jinja2 templates, and the tc, iq, psrr, line,
amp, loop, mc, startup, startup_offset, vccd_loss, vccd_loss_disabled,
vccd_absent_powerup and shifter benches hold them at the five corners
(doc/schematic.rst). The tc deck runs a second time, as the command bench
tc_resistor_tc, on the kit's libs.tech/ngspice models: the combined set that
signoff simulates loses the xhigh_po body's temperature coefficient under
ngspice-45, and libs.tech/ngspice applies it. The tc, mc and line benches
solve one point of their sweep from nothing and reach the others by
continuation from the point before, and the transient benches end once
their figures are decided.
The mc bench runs 40 mismatch samples at each corner, and the sens bench
gives the sensitivity of VREF to each matched group, from which
`python -m yucca.characterise mismatch` predicts the spread. The block has
no layout yet, and every part still missing is listed in signoff/pending.

## 2. Tools

The tools below must be on PATH, and the environment variable PDK_ROOT must
name the folder that holds the sky130A kit.

| Tool      | Used for |
|-----------|----------|
| Magic     | runs the generated Tcl, writes .mag and GDS, extracts for LVS |
| netgen    | LVS |
| KLayout   | DRC, and the klayout.db layout checks (the Python module is installed into the venv) |
| ngspice   | the benches |
| signoff   | the sign-off command |
| Python 3.11 or later, with venv | the primitives, the netlist renderer (Jinja2, pinned in pyproject.toml), the loop figures and Bode plot (matplotlib, pinned), the build and the tests |

`signoff` is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which is not a sign-off.

## 3. Commands

Both commands do all of the set-up on a fresh machine, including the venv in
.venv with the pinned packages of pyproject.toml.

| Command       | Does |
|---------------|------|
| `make signoff` | builds every layout and netlist from source and runs `signoff run` on every configuration in signoff/ |
| `make test`    | runs pytest, the layout checks of yucca/checks and the same sign-off, faults included |

Other targets are `make layouts`, `make netlists`, `make checks`,
`make pending`, `make bode`, which redraws the loop's Bode plot of
doc/schematic.rst, `make mc500`, which runs the mc bench with 500
samples at tt and ss and writes the spread against its prediction into
doc/schematic.rst, `make crossings`, which runs the corner crossings of
signoff/crossings.toml on the iq, amp, loop, startup, shifter, vccd_loss
and tc benches into build/crossings, `make startup_mc`, which runs the
startup bench with 40 mismatch samples at ss and fs, -40 C, and
`make tc_study`, which runs both tc benches beside every point of their grid
solved alone from nothing and with their tolerances tightened by ten, at
every corner, into build/tc_study. None of these is part of
`make test`. .ci/run
installs the system packages it needs, runs `make test` and prints
signoff/pending.

## 4. Repository

The repository is laid out as follows. Build output goes to build/ and is
never committed, nor are GDS, waveforms or extraction output.

| Path             | Contents |
|------------------|----------|
| yucca/primitives | layout primitives that write Magic Tcl and SPICE |
| yucca/build.py   | Magic batch build of the cells in design/primitives.toml |
| yucca/render.py  | the block's netlists from design/sizing.toml and design/templates |
| yucca/characterise | box-method TC of a sweep, loop gain, phase margin and Bode plot of the loop bench, the mismatch spread predicted from the sens bench, the table of a run's figures with their margins, and bench decks run as command benches on either of the kit's model sets |
| yucca/checks     | layout checks on GDS with klayout.db |
| design           | the catalogue of primitive cells with the checks each must pass, the block's sizing file and netlist templates |
| benches          | ngspice decks |
| signoff          | sign-off configurations, limits copied from the specification, pending list |
| tests            | pytest, cases the tests write in tests/cases, fault patches in tests/faults |
| doc              | design review, datasheet of the primitive library, schematic figures of the block |

## 5. Sign-off status

The primitives are judged by `signoff run signoff/primitives.toml` and the
block by `signoff run signoff/bandgap.toml`. In the run of `make test` of
2026-12-26 by .ci/run on a clean clone of main, neither ended at SIGNOFF
PASS.

The block ends at SIGNOFF OPEN. Its schematic items of tc_ppm,
supply_current, psrr_100hz, phase_margin, mc_sigma_m40c, mc_sigma_27c,
mc_sigma_125c, startup_settle and the own rows mirror_saturation,
amp_bias_ratio, tc_ppm_resistor_tc, mc_conducting, startup_offset,
startup_current, vccd_loss, vccd_loss_disabled_idd, vccd_loss_disabled_vref, vccd_absent_powerup_idd
and vccd_absent_powerup_vref pass at all five corners and every
temperature of their rows, and the stretch row shifter_delay is met there.
The fault pnp_array_1to1 is caught by spec:tc_ppm, the fault
amp_pair_minimum by spec:mc_sigma_27c and the fault startup_gate_vss by
spec:startup_settle. Every extracted item waits for the layout. One corner
crossing, run outside CI, leaves the stretch row amplifier_gain at
69.71 dB, which signoff/pending lists. The kit's combined model set, which
signoff simulates, loses the xhigh_po body's temperature coefficient under
ngspice-45, so tc_ppm is that of nearly flat resistor bodies. The own row
tc_ppm_resistor_tc holds the block to the same limit on libs.tech/ngspice,
which applies the coefficient, and passes on the schematic at all five
corners; the combined set's flat reading stays in signoff/pending as a
miss of the kit. Its bench takes 11.0 to 12.5 s a corner on one core, within
the 15 s that the study's budget allows.

The primitives end at SIGNOFF OPEN. Every cell that holds a device (PNP and
resistor arrays, MOS rows, pairs, mirrors and MIM arrays) passed DRC on the
kit's KLayout and Magic decks, LVS, extraction, its bench rows at tt, ss and
ff, and the layout checks of yucca/checks, and the faults of the layout
checks were caught. The core resistor array is also catalogued at
97:97:10:48 and 97:97:11:48 on three rows, where R1 and R2 take odd counts.
The two lone guard rings and the four lone via stack and wire cells hold no
device, which the sign-off command's LVS refuses, so they
stay open under 'tool:' rows in signoff/pending. The ring check and DRC stand
in for them, and the same ring, via and wire code passes LVS inside the cells
that use it.

## 6. CI time

The time of .ci/run on a clean clone of main with an empty HOME is kept for
every landing below, on this project's machine of 8 cores and pinned to two
of them with taskset.

| Date       | Landing                              | 8 cores | 2 cores | Sign-off runs (8 / 2 cores) |
|------------|--------------------------------------|---------|---------|-----------------------------|
| 2026-12-25 | primitive library, issue 2           | 15 s    | 16 s    | primitives 5 s / 7 s        |
| 2026-12-25 | MOS, MIM and route primitives, layout checks and their faults | 48 s | 104 s | primitives 28 s / 81 s |
| 2026-12-25 | block schematics from the sizing file, tc and iq benches, issue 7 | 283 s | 588 s | primitives 38 s / 94 s, block 171 s / 420 s |
| 2026-12-25 | psrr, line, amp and loop benches, amplifier resized, issue 8 | 482 s | 1163 s | primitives 46 s / 101 s, block 271 s / 856 s |
| 2026-12-25 | mc bench at five corners, amplifier and core mirror sized for offset, issue 14 | 993 s | 2206 s | primitives 35 s / 78 s, block 492 s / 1626 s |
| 2026-12-26 | start-up, enable, VCCD and shifter benches, issue 15 | 1187 s | 2923 s | primitives 38 s / 80 s, block 940 s / 2537 s |
| 2026-12-26 | review repairs: dummy check along either axis, tc_ppm_resistor_tc, faster tc bench, resistor arrays of any counts, issue 16 | 1326 s | 3159 s | primitives 49 s / 149 s, block 1072 s / 2768 s |
| 2026-12-26 | benches by continuation, transient benches ended once decided, issue 25 | 1224 s | 2474 s | primitives 50 s / 152 s, block 889 s / 1997 s |

In the landing of issue 14, pytest took 446 s on 8 cores and 480 s on 2,
most of it in the block's bench tests, which run one ngspice at a time. The
2-core run was made at commit ac69fd8 and the 8-core run at 871e184, which
differs from it in documents, bench comments and the shared arguments of
the mismatch commands with their tests.

In the landing of issue 15, pytest took 189 s on 8 cores and 281 s on 2,
after the test of the line bench on a disabled block dropped the bench's
tight tolerances (318 s to 12 s), and the block's faults took 465 s of its
940 s on 8 cores and 863 s of its 2537 s on 2. The 2-core run was made at
commit b1476ee and the 8-core run at 872845c, which differs from it in
documents and the comments of design/sizing.toml.

In the landing of issue 16, pytest took 181 s on 8 cores and 213 s on 2,
the primitives' sign-off 149 s on 2 cores, with two more core arrays and a
second off-centroid fault, and the block's faults 512 s of its 1072 s on 8
cores and 873 s of its 2768 s on 2. The
2-core run was made at commit c9d69c0 and the 8-core run at 99e6535, which
differs from it in documents, pending rows, the tests of the second model
set's header and the two new stretch area rows, now held to the same
8000 um2 as the first core array.

In the landing of issue 25, pytest took 261 s on 8 cores and 295 s on
2, with the point-by-point solve of the tc grid and the fallback test on
the tc bench's log, and the block's faults 589 s of its 889 s on 8
cores and 1006 s of its 1997 s on 2. Both runs were made at commit 56bde53.
The 2-core run misses the 35 minutes that this landing was to end within,
and its block's sign-off the 25 minutes, by the margins of Section 6.1;
signoff/pending lists both as yucca:time:ci.

### 6.1 Budget of the block's sign-off

The block's sign-off runs each bench at every corner, every temperature and
supply of its rows and every mismatch sample, and each fault runs its row
once more on the patched copy. The table below is read from the run folders
of the 2-core run of issue 25 (commit 56bde53, pinned to two cores with
nothing else running): each run's time from its first file to its last log,
its slowest and median run, the count of runs and the one-core seconds that
they add up to. signoff runs the rows two runs at a time, and each fault as
a sign-off of its own with one job, the three faults side by side. The
last column gives the one-core seconds of the table of issue 16 (commit
c9d69c0), from one run of each bench at tt times its count.

| Bench | Slowest run (s) | Median run (s) | Runs | Of which faults | One core (s) | Issue 16, one core (s) |
|-------|-----------------|----------------|------|-----------------|--------------|------------------------|
| mc, one sample at three temperatures | 10.2 (ff) | 5.7 | 400 | 200 (amp_pair_minimum) | 2783 | 2480 |
| startup | 18.7 (ff, 125 C) | 15.5 | 30 | 15 (startup_gate_vss) | 533 | 399 |
| startup_offset | 18.1 (tt, 125 C, +10 mV) | 14.4 | 20 | | 276 | 1084 |
| vccd_absent_powerup | 35.8 (ss, 125 C) | 13.1 | 10 | | 172 | 864 |
| amp | 5.8 (ff, -40 C) | 4.1 | 35 | | 144 | 228 |
| tc | 16.3 (sf) | 10.5 | 10 | 5 (pnp_array_1to1) | 110 | 115 |
| loop | 5.4 (fs, 125 C) | 3.9 | 15 | | 58 | 81 |
| tc_resistor_tc | 12.6 (ff) | 10.9 | 5 | | 57 | 478 |
| psrr | 5.8 (ss, -40 C) | 3.5 | 15 | | 53 | 75 |
| shifter | 3.9 (ff, 27 C) | 3.1 | 15 | | 48 | 129 |
| vccd_loss | 5.1 (ff, 125 C) | 4.8 | 10 | | 46 | 73 |
| iq | 3.1 (fs, -40 C) | 1.8 | 20 | | 38 | 66 |
| line | 4.5 (tt) | 3.8 | 5 | | 17 | 123 |
| vccd_loss_disabled | 3.5 (sf, 125 C) | 2.0 | 5 | | 12 | 19 |

The sum is 4347 s of one core against 6214 s, and the block's sign-off took
1997 s on two cores (990 s of rows and 1006 s of faults) against 2768 s.
The transient benches fell from 2568 to 1087 s of one core, tc_resistor_tc
from 478 to 57 s and line from 123 to 17 s. The earlier times of
startup and startup_offset came from runs at 27 C and at 125 C with
+10 mV, while a startup run at tt and 125 C took 103 to 137 s at the
review, so the table understates the fall of startup.

The aim of 25 minutes (1500 s) for the block and 35 minutes (2100 s) for
.ci/run is not met, nor the 5 minutes for set-up, pytest and the layout
checks, which took about 325 s (the run's 2474 s less the two sign-offs). Half of the block's time is the fault amp_pair_minimum:
signoff runs its 200 mc samples one after another, in 1005 s, while the
other two faults ended after 213 s. The mc bench (Section 5 of the
schematic document) solves its first point from nothing and the others by
continuation, but at ff, sf and fs ngspice falls back to a full solve at
the two points after every full solve, whatever the step or the variable
swept, so a sample there needs 3.0, 2.1 and 1.4 full solves on average
against one at tt and ss. A sample took 2.5 to 6.0 s (median by corner)
in the rows, where three operating points took 4.0 to 6.7 s of user time
in probes of sample 10 at each corner. Probes at ff found no option that removes the two fallbacks:
itl2 from 10 to 1000, gmin 1e-15, nodedamping, oldlimit, spice3 gmin
stepping, an operating point by transient, a second sweep after the first
and a 5 ns transient before it.

The projection below adds the steps of the next issues to the measured
2-core time of this landing, with the same estimates as at issue 16 and a
slowdown of 1.3 on the block's sign-off once its benches run on extracted
netlists, which no run has measured yet.

| Step | Adds on 2 cores (s) |
|------|---------------------|
| measured, landing of issue 25 | 2474 |
| study machinery in CI, issue 17 | about 150 |
| ports and net-based benches, issue 18 | about 60 |
| core layout: DRC, LVS, extraction, issue 19 | about 200 |
| amplifier and shifter layouts, issue 20 | about 150 |
| block benches on extracted netlists (1.3 x) | about 600 |
| projected | about 3630 (61 min) |

The projection lies just over the 60 minutes of CI, and the fault
amp_pair_minimum sets most of the margin: its 200 samples run on one core
whatever the machine.
