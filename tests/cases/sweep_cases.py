# ----------------------------------------------------------------------------
# sweep_cases.py  Temperature sweeps for the box-method TC
# ----------------------------------------------------------------------------

LOW          = -40
HIGH         = 140
REFERENCE_AT = 27


def bowed(spread, reference=1.0, low=LOW, high=HIGH):
    """A 1 C sweep whose least value, the reference, is at 27 C."""
    temperatures = list(range(low, high + 1))
    farthest = max(REFERENCE_AT - low, high - REFERENCE_AT)
    values = [reference + spread * ((t - REFERENCE_AT) / farthest) ** 2 for t in temperatures]
    return temperatures, values


def at_tc(tc_ppm, reference=1.0):
    return bowed(tc_ppm * 1e-6 * reference * (HIGH - LOW), reference)


def write_sweep(path, temperatures, values, before="", after="\n"):
    """Pairs in the form ngspice wrdata writes, with optional blank padding."""
    lines = [f"{t: .15e} {v: .15e} \n" for t, v in zip(temperatures, values)]
    path.write_text(before + "".join(lines) + after)
    return path
