# ----------------------------------------------------------------------------
# render_cases.py  Edited copies of the sizing file and the catalogue
# ----------------------------------------------------------------------------

import re

from yucca.render import ROOT

SIZING    = ROOT / "design/sizing.toml"
TEMPLATES = ROOT / "design/templates"
CATALOG   = ROOT / "design/primitives.toml"

SPARE = 'MSPARE = {kind = "nfet", w = 1.0, l = 1.0, stack = 1, units = 1}\n'


def original():
    return SIZING.read_text()


def device_line(lines, device):
    found = [number for number, line in enumerate(lines) if line.split(" ", 1)[0] == device]
    assert len(found) == 1, f"{device} is on {len(found)} lines of the sizing file"
    return found[0]


def sized(device, text=None, **changes):
    """The sizing text with some keys of one device set to new TOML values."""
    lines = (text or original()).splitlines(keepends=True)
    number = device_line(lines, device)
    line = lines[number]
    for key, value in changes.items():
        line, count = re.subn(rf"\b{key} = [^,}}]+", f"{key} = {value}", line)
        if not count:
            line = line.replace("}", f", {key} = {value}}}")
    assert line != lines[number]
    lines[number] = line
    return "".join(lines)


def resistors(**changes):
    """The sizing text with keys of the core's resistor array set to new TOML values."""
    return sized("resistors", **changes)


def catalogue_cell(name, **changes):
    """The catalogue text with keys of one cell set to new TOML values."""
    blocks = CATALOG.read_text().split("[[cell]]\n")
    found = [index for index, block in enumerate(blocks) if f'name      = "{name}"\n' in block]
    assert len(found) == 1, f"{name} is in {len(found)} cells of the catalogue"
    block = blocks[found[0]]
    for key, value in changes.items():
        block, count = re.subn(rf"^{key} += .*$", f"{key} = {value}", block, flags=re.M)
        assert count == 1, f"{name} has {count} lines of {key}"
    blocks[found[0]] = block
    return "[[cell]]\n".join(blocks)


def without(device):
    lines = original().splitlines(keepends=True)
    del lines[device_line(lines, device)]
    return "".join(lines)


def with_cell(cell):
    return original() + f"\n[{cell}.devices]\n{SPARE}"


def with_spare():
    # the file ends in the level shifter's device table
    return original() + SPARE


def table_line(table):
    return original().splitlines().index(f"[{table}]") + 1


def garbled_syntax():
    text = original()
    assert "[yucca_error_amp]\n" in text
    return text.replace("[yucca_error_amp]\n", "[yucca_error_amp\n")


def garbled_bytes():
    return b"\xff\xfe" + original().encode()


def write(folder, content):
    """The case as folder/sizing.toml, or its path alone when content is None."""
    path = folder / "sizing.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    return path
