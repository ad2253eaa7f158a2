# ----------------------------------------------------------------------------
# mismatch.py  Mismatch sigma of VREF predicted from sensitivities
# ----------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .tc import SweepError

CELLS = {"core": "yucca_bgr_core", "amp": "yucca_error_amp"}
GLOBAL_FILE = "libs.tech/combined/continuous/models_global.spice"
BJT_FILE = "libs.tech/combined/continuous/models_bjt.spice"
PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
COEFFICIENTS = {
    "nfet": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
    "body": "sw_mm_sky130_fd_pr__res_xhigh_po",
    "head": "sw_mm_sky130_fd_pr__res_generic_po_head",
    "pnp_is": "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is",
}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


@dataclass
class Share:
    group: str        # amplifier, core, resistors or pnp
    name: str         # device or resistor of the sizing file
    size: str         # what one unit is
    sigma: float      # spread of one unit, in the unit below
    sigma_unit: str
    sensitivity: str  # as the bench printed it, with its unit
    share_pct: float  # sigma of VREF over VREF, in %


@dataclass
class Prediction:
    shares: list
    left_out: list
    offset_pct_per_mv: float

    def total(self, group=None):
        return math.sqrt(sum(share.share_pct ** 2 for share in self.shares
                             if group is None or share.group == group))

    @property
    def amp_offset_mv(self):
        return self.total("amplifier") / abs(self.offset_pct_per_mv)


# ============================================================================
# Inputs
# ============================================================================

def read_figures(path):
    """Every "name = number" line of a run log, once each."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    return parse_figures(text, path)


def parse_figures(text, where):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.groups()
        try:
            value = float(value)
        except ValueError:
            raise SweepError(f"{where}, line {number}: {name} = {found.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{where}, line {number}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise SweepError(f"{where}, line {number}: {name} is printed twice with different values")
        figures[name] = value
    if not figures:
        raise SweepError(f"{where}: no figures")
    return figures


def read_kit(kit):
    """Matching constants of the kit's combined model set."""
    kit = Path(kit)
    constants = {}
    for path in (kit / GLOBAL_FILE, kit / BJT_FILE):
        try:
            text = path.read_text()
        except OSError as error:
            raise SweepError(f"{path}: {error.strerror}") from None
        if path.name == Path(GLOBAL_FILE).name:
            for name, value in re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
                constants[name] = float(value)
        else:
            cell = re.search(rf"^\.subckt\s+{PNP_CELL}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
            scale = cell and re.search(r"mm_is\s*=\s*\{([0-9.eE+-]+)\*" + COEFFICIENTS["pnp_is"], cell.group(0))
            if not scale:
                raise SweepError(f"{path}: no mm_is of {PNP_CELL}")
            constants["pnp_is_scale"] = float(scale.group(1))
    found = {}
    for key, name in COEFFICIENTS.items():
        if name not in constants:
            raise SweepError(f"{kit / GLOBAL_FILE}: no {name}")
        found[key] = constants[name]
    found["pnp_is"] *= constants["pnp_is_scale"]
    return found


def figure(figures, name):
    if name not in figures:
        raise SweepError(f"no {name} among the bench's figures")
    return figures[name]


# ============================================================================
# Prediction
# ============================================================================

def mos_shares(sizing, figures, kit):
    """One share for each device whose segments the bench moved."""
    shares, left_out = [], []
    for prefix, cell in CELLS.items():
        for name, device in sizing[cell]["devices"].items():
            stem = f"sens_{prefix}_{name.lower()}_"
            moved = sorted(key for key in figures if key.startswith(stem))
            if not moved:
                left_out.append(f"{cell}.{name}")
                continue
            expected = [f"{stem}{segment}" for segment in range(1, device["stack"] + 1)]
            if sorted(expected) != moved:
                raise SweepError(f"{cell}.{name}: the bench moved {', '.join(moved)}, "
                                 f"the sizing file has {device['stack']} segments")
            sigma = kit[device["kind"]] / math.sqrt(device["w"] * device["l"]) * 1e3
            squares = sum(figures[key] ** 2 for key in expected) / device["units"]
            sensitivity = ", ".join(f"{figures[key]:.4g}" for key in expected)
            size = f"{device['units']} x {device['w']:g}/{device['l'] * device['stack']:g} um"
            if device["stack"] > 1:
                size += f" ({device['stack']} segments)"
            shares.append(Share("amplifier" if prefix == "amp" else "core", name, size, sigma,
                                "mV a segment", f"{sensitivity} %/mV", math.sqrt(squares) * sigma))
    return shares, left_out


def resistor_shares(sizing, figures, kit):
    table = sizing["yucca_bgr_core"]["resistors"]
    width, length = table["width"], table["length"]
    body_sigma = kit["body"] / math.sqrt(width * length)
    head_sigma = kit["head"] / math.sqrt(width)
    shares = []
    for name, count in table["counts"].items():
        key = name.lower()
        sensitivity = figure(figures, f"sens_core_{key}")
        ohms = figure(figures, f"ohms_core_{key}")
        head = figure(figures, f"head_ohms_core_{key}")
        unit = ohms / count
        body = unit - 2 * head
        if head <= 0 or body <= 0:
            raise SweepError(f"{name}: {ohms:g} ohm over {count} units leaves no body beside "
                             f"two heads of {head:g} ohm")
        relative = math.hypot(body * body_sigma, math.sqrt(2) * head * head_sigma) / unit
        shares.append(Share("resistors", name, f"{count} units of {width:g} x {length:g} um",
                            relative * 100, "% a unit", f"{sensitivity:.4g} %/%",
                            abs(sensitivity) * relative * 100 / math.sqrt(count)))
    return shares


def pnp_shares(sizing, figures, kit):
    units = {"Q1": 1, "Q2": sizing["yucca_bgr_core"]["pnp"]["n"]}
    shares = []
    for name, count in units.items():
        sensitivity = figure(figures, f"sens_core_{name.lower()}")
        size = f"{count} unit" if count == 1 else f"{count} units"
        shares.append(Share("pnp", name, size, kit["pnp_is"] * 100, "% of IS a unit",
                            f"{sensitivity:.4g} %/%",
                            abs(sensitivity) * kit["pnp_is"] * 100 / math.sqrt(count)))
    return shares


def predict(sizing, figures, kit):
    """Every share of sigma(VREF)/VREF, and the devices the bench left out."""
    offset = figure(figures, "offset_pct_per_mv")
    if offset == 0:
        raise SweepError("offset_pct_per_mv is 0, so no offset can be referred to the input")
    shares, left_out = mos_shares(sizing, figures, kit)
    if not any(share.group == "amplifier" for share in shares):
        raise SweepError("the bench moved no device of the amplifier")
    shares += resistor_shares(sizing, figures, kit) + pnp_shares(sizing, figures, kit)
    return Prediction(shares, left_out, offset)


# ============================================================================
# Report
# ============================================================================

GROUP_NAMES = {"amplifier": "amplifier", "core": "core mirror and cascodes",
               "resistors": "resistor strings", "pnp": "PNP units"}


def render(prediction):
    heading = ["Group", "Device", "Units", "Sigma a unit", "Sensitivity", "Share of VREF (%)"]
    body = [[GROUP_NAMES[share.group], share.name, share.size, f"{share.sigma:.3g} {share.sigma_unit}",
             share.sensitivity, f"{share.share_pct:.3f}"] for share in prediction.shares]
    for group, label in GROUP_NAMES.items():
        body.append([label, "all (RSS)", "", "", "", f"{prediction.total(group):.3f}"])
    body.append(["block", "all (RSS)", "", "", "", f"{prediction.total():.3f}"])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for entry in [heading] + body:
        lines.append(f"   * - {entry[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in entry[1:])
    return "\n".join(lines) + "\n"


# ============================================================================
# Monte Carlo against the prediction
# ============================================================================

MC_ROWS = {"mc_sigma_m40c": -40.0, "mc_sigma_27c": 27.0, "mc_sigma_125c": 125.0}
SECTION_BEGIN = ".. mc500 begin"
SECTION_END = ".. mc500 end"


def read_sigmas(values_csv, corner, samples):
    """sigma/mean of every mc row at one corner, from a signoff sim run."""
    path = Path(values_csv)
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    expected = f"{corner}, sigma/mean of {samples} samples"
    sigmas = {}
    for number, record in enumerate(records, start=2):
        name = record.get("row")
        if name not in MC_ROWS:
            continue
        if record.get("where") != expected:
            raise SweepError(f"{path}, line {number}: {name} is {record.get('where')!r}, not {expected!r}")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise SweepError(f"{path}, line {number}: {record.get('value')!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SweepError(f"{path}, line {number}: {name} = {value} is no sigma")
        if name in sigmas:
            raise SweepError(f"{path}, line {number}: {name} is given twice")
        sigmas[name] = value
    missing = sorted(set(MC_ROWS) - set(sigmas))
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    return sigmas


def sens_run(folder, corner, temperature):
    """run.log of the sens bench at one corner and temperature."""
    found = []
    for run in Path(folder).glob(f"{corner}_temp_*"):
        try:
            if float(run.name[len(corner) + 6:]) == temperature:
                found.append(run / "run.log")
        except ValueError:
            continue
    if len(found) != 1:
        raise SweepError(f"{folder}: {len(found)} sens runs at {corner} and {temperature:g} C")
    return found[0]


def write_section(doc, text):
    """Put text between the mc500 markers of a document, in place."""
    path = Path(doc)
    try:
        lines = path.read_text().splitlines(keepends=True)
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    begins = [index for index, line in enumerate(lines) if line.startswith(SECTION_BEGIN)]
    ends = [index for index, line in enumerate(lines) if line.startswith(SECTION_END)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise SweepError(f"{path}: needs one '{SECTION_BEGIN}' line followed by one '{SECTION_END}' line")
    body = text if text.endswith("\n") else text + "\n"
    lines[begins[0] + 1:ends[0]] = ["\n", body, "\n"]
    path.write_text("".join(lines))


def compare(entries, heading):
    """The measured and predicted sigma of each corner and temperature as a table."""
    lines = [heading, "", ".. list-table::", "   :header-rows: 1", ""]
    columns = ["Corner", "Temperature (C)", "Measured sigma/mean (%)", "Predicted (%)",
               "Measured over predicted", "Amplifier offset, predicted (mV)"]
    lines.append(f"   * - {columns[0]}")
    lines.extend(f"     - {column}" for column in columns[1:])
    for corner, temperature, measured, prediction in entries:
        predicted = prediction.total()
        lines.append(f"   * - {corner}")
        lines.extend(f"     - {cell}" for cell in (
            f"{temperature:g}", f"{measured * 100:.3f}", f"{predicted:.3f}",
            f"{measured * 100 / predicted:.3f}", f"{prediction.amp_offset_mv:.3f}"))
    return "\n".join(lines) + "\n"
