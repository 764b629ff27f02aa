"""Device area of each block from its netlist."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rhigh",
           "rppd", "rsil")


class NetlistError(RuntimeError):
    """A device line that the area count cannot read."""


def number(text):
    """A SPICE number with an optional scale letter, in SI units."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuits(text):
    """Each subcircuit's device and instance lines, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            blocks[current].append(words)
    return blocks


def instance_area(words):
    """(MOS gate area, capacitor or resistor body) of one device in um2, or None for an instance.

    A MOS device counts W x L over all its fingers and multipliers; the drawn core shows how much
    larger the real footprint is.
    """
    model = next((word for word in words[1:] if word in DEVICES), None)
    if model is None:
        return None
    values = {}
    for word in words[words.index(model) + 1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            values[name.lower()] = value
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{words[0]}: no w or l")
    area = number(values["w"]) * number(values["l"]) * 1e12 * number(values.get("m", "1"))
    return (area, 0.0) if model.startswith("sg13_") else (0.0, area)


def block_area(name, blocks, memo=None):
    """(MOS gate area, passive area) of a subcircuit and all it instantiates, in um2."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    gates, passives = 0.0, 0.0
    for words in blocks[name]:
        area = instance_area(words)
        if area is None:
            child = next((word for word in reversed(words[1:]) if "=" not in word), None)
            area = block_area(child, blocks, memo) if child in blocks else (0.0, 0.0)
        gates += area[0]
        passives += area[1]
    memo[name] = (gates, passives)
    return memo[name]


def main(argv):
    files = [Path(name) for name in argv[1:]] or sorted((ROOT / "analog").glob("*.spice"))
    blocks = {}
    for path in files:
        blocks.update(subcircuits(path.read_text()))
    print(f"{'block':16} {'MOS gates, um2':>15} {'MIM and resistors, um2':>23}")
    for name in sorted(blocks):
        gates, passives = block_area(name, blocks)
        print(f"{name:16} {gates:15.0f} {passives:23.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (NetlistError, OSError) as error:
        print(f"block_area: {error}", file=sys.stderr)
        sys.exit(1)
