# ----------------------------------------------------------------------------
# loop_cases.py  Loop probe files and an ideal loop deck
# ----------------------------------------------------------------------------

import cmath
import math


def decades(start=1e-2, stop=1e9, per_decade=20):
    """The loop bench's frequencies: ac dec 20 10m 1g."""
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def two_pole(a0, p1, p2):
    return lambda f: a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def one_pole(gain, pole):
    return lambda f: gain / (1 + 1j * f / pole)


def notched(loop, centre, q_zero, q_pole=0.5):
    """The loop times a notch at centre, as deep as q_pole / q_zero."""
    def notch(f):
        x = f / centre
        return (1 - x * x + 1j * x / q_zero) / (1 - x * x + 1j * x / q_pole)
    return lambda f: loop(f) * notch(f)


def rotated(loop, degrees):
    return lambda f: loop(f) * cmath.exp(-1j * math.radians(degrees))


def rising(f):
    """Starts at 0.5, rises through unity near 2 Hz and falls through it near 70 kHz."""
    return 0.5 * (1 + 1j * f) / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e4))


def probe_rows(frequencies, loop, ratio=1e-3, hx=one_pole(-0.3, 2e6), hy=one_pole(-0.8, 20e6),
               enabled=1):
    """tv, ti, hx, hy and enabled for a driver of gain A and Zo / Zi = ratio.

    A = T (1 + ratio) gives tv = A + ratio and ti = (A + 1) / ratio, whose
    combination is exactly T, while tv alone reads T (1 + ratio) + ratio.
    """
    rows = []
    for f in frequencies:
        gain = loop(f) * (1 + ratio)
        vectors = [gain + ratio, (gain + 1) / ratio, hx(f), hy(f), complex(enabled)]
        rows.append([f] + vectors)
    return rows


def probe_text(rows):
    """Rows in the form ngspice wrdata writes complex vectors."""
    lines = []
    for f, *vectors in rows:
        lines.append("".join(f" {f:.10e} {v.real: .10e} {v.imag: .10e}" for v in vectors) + " \n")
    return "".join(lines)


def write_probe(path, frequencies, loop, **options):
    path.write_text(probe_text(probe_rows(frequencies, loop, **options)))
    return path


def garbled(case):
    """Text of a good probe file, spoilt in one way."""
    lines = probe_text(probe_rows(decades(), two_pole(1000, 100, 1e6))).splitlines(keepends=True)
    fields = lines[5].split()
    if case == "empty":
        return ""
    if case == "blank":
        return "\n\n"
    if case == "single":
        return lines[0]
    if case == "fourteen":
        fields = fields[:14]
    elif case == "text":
        fields[4] = "one"
    elif case == "nan":
        fields[7] = "nan"
    elif case == "inf":
        fields[2] = "-inf"
    elif case == "mismatch":
        fields[3] = lines[6].split()[0]
    elif case == "half":
        fields[13] = "0.5"
    elif case == "imaginary":
        fields[14] = "1e-12"
    elif case == "varies":
        fields[13] = "0"
    elif case == "gap":
        fields = []
    elif case == "falling":
        lines[5], lines[6] = lines[6], lines[5]
        return "".join(lines)
    elif case == "repeated":
        lines[6] = lines[5]
        return "".join(lines)
    elif case == "zero":
        fields[0::3] = ["0"] * 5
    else:
        raise ValueError(case)
    lines[5] = " ".join(fields) + "\n"
    return "".join(lines)


# ============================================================================
# Ideal loop for ngspice
# ============================================================================

# Two transconductance stages with RC poles at 100 Hz and 1 MHz, a driver of
# 10 kohm output resistance and a 10 kohm load at GATE: T0 = 1000 x 20 x 0.5.
IDEAL_DECK = """* ideal two-stage loop opened by the loop bench's probe
G1 n1 0 gate 0 1m
R1 n1 0 1meg
C1 n1 0 1.59155n
G2 0 n2 n1 0 2m
R2 n2 0 10k
C2 n2 0 15.9155p
E1 drive 0 n2 0 1
RO drive out 10k
RL gate 0 10k

* probe
VPROBE gate out dc 0 ac 0
IPROBE 0 gate dc 0 ac 0

.control
alter VPROBE ac = 1
ac dec 20 10m 1g
let tv = -v(out) / v(gate)
let hx = v(n1) / v(gate)
let hy = v(n2) / v(gate)

alter VPROBE ac = 0
alter IPROBE ac = 1
ac dec 20 10m 1g
let ia = -i(VPROBE)
let ti = -ia / (ia + 1)
let tv = ac1.tv
let hx = ac1.hx
let hy = ac1.hy
let enabled = ti * 0 + 1
wrdata loop_probe.txt tv ti hx hy enabled
.endc
.end
"""


def write_ideal_deck(folder):
    path = folder / "ideal_loop.sp"
    path.write_text(IDEAL_DECK)
    return path
