"""Largest terminal-pair voltage of every HV device over a transient run."""

import os
import re
import sys
from pathlib import Path

import numpy

HV_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))
ROOT = Path(__file__).resolve().parent.parent
RAW_NAME = "hv.raw"
RAW_PATTERN = "hv*.raw"


class StressError(RuntimeError):
    """The netlist or the waveforms cannot be read."""


def logical_lines(text):
    """Netlist lines with continuations joined and comments and control sections removed."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            in_control = True
            continue
        if line.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Split a netlist into its subcircuits and its top-level instance lines."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    return subckts, top


def hv_devices(subckts, top):
    """Every HV device as (path, model, {terminal: flat net name})."""
    found = []

    def walk(lines, prefix, netmap):
        for words in lines:
            if not words[0].startswith("x"):
                continue
            names = [word for word in words[1:] if "=" not in word]
            model, nodes = names[-1], names[:-1]
            mapped = [netmap(node) for node in nodes]
            path = prefix + words[0]
            if model in HV_DEVICES:
                if len(mapped) != 4:
                    raise StressError(f"{path}: an HV device needs four nets")
                found.append((path, model, dict(zip("dgsb", mapped))))
            elif model in subckts:
                _, ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise StressError(f"{path}: {len(mapped)} nets for {len(ports)} ports of {model}")
                binding = dict(zip(ports, mapped))

                def inner(node, binding=binding, path=path):
                    if node in binding:
                        return binding[node]
                    return "0" if node in ("0", "gnd") else f"{path}.{node}"
                walk(body, path + ".", inner)

    walk(top, "", lambda node: "0" if node in ("0", "gnd") else node)
    return found


def read_raw(path):
    """Read a real-valued binary ngspice raw file as {name: samples}."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) < 3:
                raise StressError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            reading = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise StressError(f"{path}: no variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data")
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points or points < 2:
        raise StressError(f"{path}: {points} points declared, data cut short")
    values = numpy.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    waves = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        waves[match.group(1) if match else name] = values[:, index]
    return waves


def window(waves, start):
    """The waveforms from time start on; fail if the run ends before it."""
    if start <= 0:
        return waves
    times = waves.get("time")
    if times is None:
        raise StressError("no time vector to cut the window from")
    keep = times >= start
    if not keep.any():
        raise StressError(f"the run ends before {start} s")
    return {name: trace[keep] for name, trace in waves.items()}


def seconds(text):
    """A time in seconds from a number with an optional u or m suffix."""
    scale = {"u": 1e-6, "m": 1e-3}.get(text[-1:].lower(), 1.0)
    number = text[:-1] if scale != 1.0 else text
    try:
        return float(number) * scale
    except ValueError as error:
        raise StressError(f"unreadable time {text!r}") from error


def worst_pair(devices, waves):
    """The largest |V(a) - V(b)| over every pair of every device, with its device and pair."""
    zero = None
    best = (-1.0, None, None)
    for path, _, nets in devices:
        for first, second in PAIRS:
            traces = []
            for net in (nets[first], nets[second]):
                if net == "0":
                    if zero is None:
                        zero = numpy.zeros(len(next(iter(waves.values()))))
                    traces.append(zero)
                elif net in waves:
                    traces.append(waves[net])
                else:
                    raise StressError(f"{path}: net {net} is not in the waveforms")
            peak = float(numpy.max(numpy.abs(traces[0] - traces[1])))
            if peak > best[0]:
                best = (peak, path, f"v{first}{second}")
    if best[1] is None:
        raise StressError("no HV device found")
    return best


def inline(path, seen=None):
    """A deck's text with its $ROOT includes inlined; other includes (the kit's) are left out."""
    seen = seen or set()
    text = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            target = ROOT / words[1][len("$ROOT/"):]
            if target.suffix == ".spice" and target.exists() and target not in seen:
                seen.add(target)
                text.append(inline(target, seen))
            continue
        text.append(line)
    return "\n".join(text)


def save_list(deck, extracted=()):
    """The .save lines for every net that an HV device of the deck touches.

    Cells come from analog/; an extracted netlist given after the deck replaces the schematic of
    the cells it defines, so the list names the nets that the extracted run will have.
    """
    texts = [path.read_text() for path in sorted((ROOT / "analog").glob("*.spice"))]
    texts.append(inline(deck))
    texts += [Path(netlist).read_text() for netlist in extracted]
    subckts, top = parse("\n".join(texts))
    nets = sorted({net for _, _, terminals in hv_devices(subckts, top)
                   for net in terminals.values() if net != "0"})
    lines = [f"* Generated by tools/hv_stress.py from {deck}; remade by make build, do not edit"]
    lines += [f".save v({net})" for net in nets]
    return "\n".join(lines) + "\n"


def main(start=0.0):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = (folder / "run.sp").read_text()
    cells = folder / "cells.spice"
    if cells.exists():
        netlist = cells.read_text() + "\n" + netlist
    subckts, top = parse(netlist)
    devices = hv_devices(subckts, top)
    raws = sorted(folder.glob(RAW_PATTERN))
    if not raws:
        raise StressError(f"no {RAW_PATTERN} in {folder}")
    worst = max(worst_pair(devices, window(read_raw(raw), start)) + (raw.name,) for raw in raws)
    peak, path, pair, name = worst
    print(f"HV devices checked: {len(devices)} in {len(raws)} runs from {start * 1e6:g} us, "
          f"worst {pair} of {path} in {name}")
    print(f"hv_vmax = {peak:.4f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) >= 3 and sys.argv[1] == "--save-list":
            print(save_list(sys.argv[2], sys.argv[3:]), end="")
        elif len(sys.argv) == 3 and sys.argv[1] == "--from":
            main(seconds(sys.argv[2]))
        elif len(sys.argv) == 1:
            main()
        else:
            raise StressError("usage: hv_stress.py [--from TIME] | --save-list DECK [NETLIST ...]")
    except (StressError, OSError) as error:
        print(f"hv_stress: {error}", file=sys.stderr)
        sys.exit(1)
