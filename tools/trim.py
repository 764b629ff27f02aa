"""Trim search for the full-scale current."""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FULL_SCALE_A = 105e-6
TRIM_BITS = 5
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VDDL = 1.2

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NODE = re.compile(r"^\s*([a-z][a-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class MeasurementError(RuntimeError):
    """A simulation gave no usable figure."""


def read_figure(text, name):
    """Return the last value printed as 'name = value'; fail if it is missing or not a number."""
    value = None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() == name.lower():
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{name}: unreadable value {match.group(2)!r}") from error
    if value is None:
        raise MeasurementError(f"{name}: not printed")
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasurementError(f"{name}: not finite")
    return value


def error_pct(current_a, target_a=FULL_SCALE_A):
    """Signed full-scale error in percent."""
    return (current_a / target_a - 1.0) * 100.0


def search_code(measure, target_a=FULL_SCALE_A, bits=TRIM_BITS):
    """Binary-search the trim code; the current must rise with the code.

    Settles the bits from the most significant down, keeping each one while the current stays at
    or below the target, then takes whichever of that code and the next is nearer the target
    (the lower one on a tie).
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure(trial) <= target_a:
            code = trial
    if code == (1 << bits) - 1:
        return code
    below = abs(measure(code) - target_a)
    above = abs(measure(code + 1) - target_a)
    return code + 1 if above < below else code


def node_voltages(text, skip=("isink",)):
    """The node voltages that ngspice's 'print all' printed after an operating point.

    Branch currents (names with #), the bench's own figures (skip) and lines the pattern does not
    read are left out.
    """
    nodes = {}
    for line in text.splitlines():
        match = NODE.match(line)
        if match and "#" not in match.group(1) and match.group(1) not in skip:
            nodes[match.group(1)] = float(match.group(2))
    return nodes


def nodeset(guess, card=".nodeset"):
    """.nodeset lines that start the next operating point from an earlier one."""
    items = [f"v({name})={value:.6g}" for name, value in sorted(guess.items())]
    return [f"{card} " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def initial_conditions(guess):
    """.ic lines that start a transient from an earlier operating point."""
    return nodeset(guess, ".ic")


def die_key(header_text, *sources):
    """A key for one die: the header without its temperature, supplies and title, and the sources.

    The corner's models, the mismatch seed and the netlist decide the trim code; the conditions
    the run is judged at do not, because the search always runs at 27 C and 3.3 V.
    """
    digest = hashlib.sha256()
    for line in header_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".temp":
            continue
        if words[0].lower() == ".param" and re.match(r"(vdd|vddl)\s*=", " ".join(words[1:]), re.I):
            continue
        digest.update(line.encode() + b"\n")
    for text in sources:
        digest.update(b"\0" + text.encode())
    return digest.hexdigest()[:20]


def shared_search(folder, key, search):
    """Run search once per key in folder; later callers with the same key read its result.

    The runs of one signoff check work side by side, so the first holds a lock while it searches.
    A result is the trim code with the node voltages of its last operating point.
    """
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result_path.exists():
            result = json.loads(result_path.read_text())
            return result["code"], result["nodes"], True
        code, nodes = search()
        temporary = folder / f"{key}.tmp"
        temporary.write_text(json.dumps({"code": code, "nodes": nodes}))
        temporary.replace(result_path)
        return code, nodes, False


SETTLE_S = 20e-6
AVERAGE_S = 2e-6


def deck(code, header, netlist, temp=None, vdd=None, vddl=None, guess=None, settle=False):
    """A deck of the current sink at full scale with the sink held at 1.5 V.

    guess holds the node voltages of an earlier run. Without settle it is a DC deck whose Newton
    starts near the answer. With settle the guess is the initial state of a short transient at
    the deck's own conditions, and the current is the mean of its last 2 us: from 27 C and 3.3 V,
    Newton alone failed at 0 C and 3.6 V and fell back on a transient operating point from zero,
    about ten times longer. After 20 us the mean lies within 0.002 % of the operating point
    (0.5 % after 10 us, tt at 0 C, 3.6 V and 1.08 V).
    """
    lines = [
        "* full-scale current at one trim code",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'analog' / 'isink.spice'}",
        f".include {ROOT / 'analog' / 'core.spice'}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if vddl is not None:
        lines.append(f".param vddl={vddl}")
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Iref iref 0 1u",
        "Rref iref 0 10G",
    ]
    for bit in range(TRIM_BITS):
        level = "vddl" if code >> bit & 1 else "0"
        lines.append(f"Rt{bit} t{bit} {level} 1k")
    for pin in ("en", "phase", "ms0", "ms1", "ms2", "n0", "n1", "n2", "n3"):
        lines.append(f"R{pin} {pin} vddl 1k")
    lines += [
        "Xdut iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vgh vdd vddl 0 isink",
        "Xrails vgh vgl vbd ib_rail vdd 0 gate_rails",
        "Vsink sink 0 1.5",
    ]
    if settle:
        if not guess:
            raise MeasurementError("a settling run needs the node voltages of an earlier run")
        lines += initial_conditions(guess)
    else:
        lines += nodeset(guess) if guess else [".nodeset v(vgh)=2.7 v(xdut.vf)=2.7 v(vgl)={vdd-2.2}"]
    lines += [".options method=gear reltol=1e-4", ".control", "set num_threads=1"]
    if settle:
        lines += [
            f"tran 10n {SETTLE_S:.6g} 0 200n uic",
            f"meas tran isink_mean avg i(vsink) from={SETTLE_S - AVERAGE_S:.6g} to={SETTLE_S:.6g}",
            "let isink = -isink_mean",
            "print isink",
        ]
    else:
        # the gate rails settle within about 75 us from zero, which bounds a transient fallback
        lines += ["optran 1 1 1 1u 100u 0", "op", "let isink = -i(vsink)", "print isink", "print all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, name):
    """Run one ngspice deck in folder and return its output; fail on any error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise MeasurementError(f"ngspice failed on {name}, see {name}.log")
    return output


def command_run():
    """The run folder, header and netlist that signoff gives a command bench, with the kit's
    .spiceinit in the folder so that ngspice loads the models."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    os.environ["PDK"] = "ihp-sg13g2"
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def bench():
    """The signoff command bench: trim at 27 C and 3.3 V, then measure at the run's corner."""
    folder, header, netlist = command_run()

    guess = {}

    def measure(code):
        text = deck(code, header, netlist, TRIM_TEMP, TRIM_VDD, TRIM_VDDL, guess)
        output = simulate(text, folder, f"trim_{code:02d}")
        current = read_figure(output, "isink")
        guess.update(node_voltages(output))
        print(f"trim code {code:2d}: {current * 1e6:.3f} uA", flush=True)
        return current

    def search():
        return search_code(measure), guess

    # search once per die: every run of one corner and sample shares its code
    sources = [Path(header).read_text(), Path(netlist).read_text(), deck(0, "", "", guess={})]
    sources += [(ROOT / "analog" / name).read_text() for name in ("isink.spice", "core.spice")]
    key = die_key(*sources)
    code, guess, reused = shared_search(folder.parent / "codes", key, search)
    if reused:
        print(f"trim code {code:2d}: found by this die's search at 27 C and 3.3 V in another run")
    final = read_figure(simulate(deck(code, header, netlist, guess=guess, settle=True), folder,
                                 "corner"), "isink")
    print(f"code = {code}")
    print(f"fs_err_pct = {error_pct(final):.4f}")


def main(argv):
    if argv[1:] == ["bench"]:
        bench()
        return 0
    print("usage: trim.py bench", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
