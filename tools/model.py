"""Model parameters from block simulations, and the model against the transistors."""

import math
import os
import subprocess
import sys
from pathlib import Path

import trim

ROOT = Path(__file__).resolve().parent.parent
CHARACTERISATION_SINK = 1.5
NOMINAL_TRIM = 16
IREF_A = 1e-6
ROUT_SINKS = (0.5, 2.5)
SATURATION_DROOP = 0.01
COMPLIANCE_TOP = 0.5


PINS = [f"t{bit}" for bit in range(5)] + [f"ms{bit}" for bit in range(3)] + [
    f"n{bit}" for bit in range(4)]
SEGMENT_S = 15e-6
AVERAGE_S = 2e-6
EDGE_S = 10e-9


def levels(code, ncode, mcode):
    """High (True) or low for each control pin."""
    bits = [code >> bit & 1 for bit in range(5)] + [mcode >> bit & 1 for bit in range(3)]
    bits += [ncode >> bit & 1 for bit in range(4)]
    return dict(zip(PINS, (bool(bit) for bit in bits)))


def schedule():
    """The codes that the walk holds, one segment each, as (name, trim code, n, m).

    Each bit is measured alone: the trim bits toggled from code 16 at full scale, the n-DAC bits
    at m 7, the m-DAC bits at n 15, and one n unit with one m unit. Bits 0 and 1 of each DAC are
    also measured together, which gives the leakage of the units switched off.
    """
    steps = [("full_scale", NOMINAL_TRIM, 15, 7)]
    steps += [(f"trim_bit_{bit}", NOMINAL_TRIM ^ (1 << bit), 15, 7) for bit in range(5)]
    steps += [(f"n_bit_{bit}", NOMINAL_TRIM, 1 << bit, 7) for bit in range(4)]
    steps += [("n_pair", NOMINAL_TRIM, 3, 7), ("unit", NOMINAL_TRIM, 1, 1)]
    steps += [(f"m_bit_{bit}", NOMINAL_TRIM, 15, 1 << bit) for bit in range(3)]
    steps += [("m_pair", NOMINAL_TRIM, 15, 3)]
    steps += [("full_scale_again", NOMINAL_TRIM, 15, 7)]
    return steps


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def pin_sources(steps):
    """A PWL source for each control pin that walks through the schedule with real edges."""
    lines = []
    for pin in PINS:
        points = []
        for index, (_, code, ncode, mcode) in enumerate(steps):
            level = "{vddl}" if levels(code, ncode, mcode)[pin] else "0"
            start = index * SEGMENT_S
            points += [(start + (EDGE_S if index else 0.0), level), (start + SEGMENT_S, level)]
        lines += [f"R{pin} {pin} {pin}_drive 1k", f"V{pin} {pin}_drive 0 {pwl(points)}"]
    return lines


def circuit(steps, phase_source):
    """The current sink with its gate rails, each control pin on its own source through 1 kOhm."""
    lines = [
        f".include {ROOT / 'analog' / 'isink.spice'}",
        f".include {ROOT / 'analog' / 'core.spice'}",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Iref iref 0 1u",
        "Rref iref 0 10G",
        "Ren en vddl 1k",
        "Rphase phase phase_drive 1k",
        phase_source,
    ]
    lines += pin_sources(steps)
    lines += [
        "Xdut iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vgh vdd vddl 0 isink",
        "Xrails vgh vgl vbd ib_rail vdd 0 gate_rails",
        f"Vsink sink 0 {CHARACTERISATION_SINK}",
    ]
    return lines


def deck(title, header, netlist, body, control):
    """A whole deck: the corner's header and cells, the circuit, the analyses."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}"] + body
    lines += [
        ".nodeset v(vgh)=2.7 v(xdut.vf)=2.7 v(vgl)={vdd-2.2}",
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 1u 400u 0",
    ]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path):
    """Rows of numbers that wrdata wrote; fail on an empty or garbled file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError as error:
            raise trim.MeasurementError(f"{path}: unreadable line {line!r}") from error
    if not rows:
        raise trim.MeasurementError(f"{path}: no data")
    return rows


def saturation_voltage(sweep, current_at_char, lam):
    """Lowest sink voltage at which the current stays within 1 % of its output-resistance line.

    sweep holds (sink voltage, current) pairs in any order.
    """
    points = sorted(sweep)
    lowest = None
    for voltage, current in reversed(points):
        line = current_at_char * (1.0 + lam * (voltage - CHARACTERISATION_SINK))
        if current < (1.0 - SATURATION_DROOP) * line:
            if lowest is None:
                raise trim.MeasurementError("the current is off its line at the top of the sweep")
            return lowest
        lowest = voltage
    raise trim.MeasurementError("the current never leaves its line in the sweep")


def time_constant(samples, start, begin, end):
    """Time from start until the current has gone 63.2 % of the way from begin to end."""
    level = begin + (1.0 - math.exp(-1.0)) * (end - begin)
    rising = end > begin
    previous = None
    for time, current in samples:
        if time < start:
            previous = (time, current)
            continue
        if (current >= level) if rising else (current <= level):
            if previous is None or previous[0] < start:
                return time - start
            fraction = (level - previous[1]) / (current - previous[1])
            return previous[0] + fraction * (time - previous[0]) - start
        previous = (time, current)
    raise trim.MeasurementError("the current never crossed 63 % of its step")


def mean_between(samples, first, last):
    values = [current for time, current in samples if first <= time <= last]
    if not values:
        raise trim.MeasurementError(f"no samples between {first} and {last}")
    return sum(values) / len(values)


def dac_weights(bits, pair):
    """Bit weights in units of bit 0 and the offset that every code carries, from each bit's
    current alone and from bits 0 and 1 together (pair).

    Each current is an offset plus the weights of the bits that are on. Bits 0 and 1 alone count
    the offset twice and together once, which separates it. Code 0 cannot give it, because the
    loop does not regulate at the few nanoamps that leakage alone carries.
    """
    offset = bits[0] + bits[1] - pair
    lsb = bits[0] - offset
    if lsb < 0.5 * bits[0]:
        raise trim.MeasurementError("bit 0 carries less than half its current above the offset")
    return [(current - offset) / lsb for current in bits], offset, lsb


def parameters(current, steps_of_trim, sink_sweep, rout_pair, step):
    """The model's parameters from the block measurements.

    current holds the walk's currents by name (full_scale, n_bit_K and n_pair at m 7, m_bit_K
    and m_pair at n 15, unit at n 1 and m 1). steps_of_trim maps each toggled trim code to its
    current. rout_pair holds the currents at the two sinks of ROUT_SINKS, sink_sweep the
    (voltage, current) pairs of the compliance sweep, and step (tau_on, tau_off).

    Two leakages are told apart. The off units of the m-DAC leak into the sink whatever n is, so
    their offset adds to every code. The off units of the n-DAC leak into the fold, so their
    offset is copied m-fold like a unit.
    """
    m_weights, sink_leak, _ = dac_weights([current[f"m_bit_{bit}"] for bit in range(3)],
                                          current["m_pair"])
    n_bits = [current[f"n_bit_{bit}"] - sink_leak for bit in range(4)]
    n_weights, n_offset, n_lsb = dac_weights(n_bits, current["n_pair"] - sink_leak)
    n_offset_units = n_offset / n_lsb
    unit_scale = (current["unit"] - sink_leak) / ((n_offset_units + 1.0) * m_weights[0])
    values = {"unit_gain": unit_scale / IREF_A, "n_offset": n_offset_units}
    values.update({f"n_weight_{bit}": weight for bit, weight in enumerate(n_weights)})
    values.update({f"m_weight_{bit}": weight for bit, weight in enumerate(m_weights)})
    values["sink_leak"] = sink_leak
    nominal = current["full_scale"]
    for bit in range(trim.TRIM_BITS):
        toggled = NOMINAL_TRIM ^ (1 << bit)
        change = steps_of_trim[toggled] / nominal - 1.0
        values[f"trim_step_{bit}"] = change if toggled > NOMINAL_TRIM else -change
    low, high = rout_pair
    lam = (high - low) / (ROUT_SINKS[1] - ROUT_SINKS[0]) / nominal
    values["lambda"] = lam
    values["v_sat"] = saturation_voltage(sink_sweep, nominal, lam)
    values["tau_on"], values["tau_off"] = step
    return values


def write_parameters(path, values, corner):
    lines = [f"# Junstim model parameters at corner {corner}, written by tools/model.py"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def agreement_pct(model_a, transistors_a):
    """Full-scale disagreement of the model, in percent of the transistors' full scale."""
    if transistors_a <= 0:
        raise trim.MeasurementError("the transistors gave no full-scale current")
    return abs(model_a / transistors_a - 1.0) * 100.0


def run_model(folder, parameter_file, table=False, vdd=3.3):
    """Compile and run the model's static bench; return its output."""
    binary = Path(folder) / "tb_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "model" / "junstim_model.sv"), str(ROOT / "model" / "tb_model.sv")],
                   check=True, capture_output=True, text=True)
    command = ["vvp", "-n", str(binary), f"+junstim_parameters={parameter_file}", f"+vdd={vdd}"]
    if table:
        command.append("+table")
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (Path(folder) / ("model_table.log" if table else "model.log")).write_text(output)
    if result.returncode != 0 or "fatal" in output.lower():
        raise trim.MeasurementError(f"the model stopped: {output.strip()[-300:]}")
    return output


def supply_level(header, name):
    """A supply's value from the corner's header, as .param NAME=VALUE."""
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1].lower() == name:
            return float(words[3])
    raise trim.MeasurementError(f"the header sets no {name}")


def bench():
    """The signoff command bench: block simulations, parameters, model, agreement."""
    folder, header, netlist = trim.command_run()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    steps = schedule()
    walk_end = len(steps) * SEGMENT_S
    fall = walk_end + 5e-6
    rise = fall + 20e-6
    stop = rise + 20e-6
    phase_source = (f"Vphase phase_drive 0 pwl(0 {{vddl}} {fall:.6g} {{vddl}} "
                    f"{fall + EDGE_S:.6g} 0 {rise:.6g} 0 {rise + EDGE_S:.6g} {{vddl}})")
    control = [
        f"dc Vsink {COMPLIANCE_TOP} 0 -0.01",
        "wrdata compliance.txt -i(vsink)",
        f"dc Vsink {ROUT_SINKS[0]} {ROUT_SINKS[1]} {ROUT_SINKS[1] - ROUT_SINKS[0]}",
        "wrdata rout.txt -i(vsink)",
        f"tran 1u {stop:.6g}",
        "wrdata walk.txt -i(vsink)",
    ]
    print(f"model bench: compliance and output-resistance sweeps, then {len(steps)} codes "
          f"of {SEGMENT_S * 1e6:.0f} us and a phase step in one transient", flush=True)
    trim.simulate(deck("block simulations for the model", header, netlist,
                       circuit(steps, phase_source), control), folder, "blocks")

    # Settled current at the end of each segment
    samples = [(row[0], row[1]) for row in read_columns(folder / "walk.txt")]
    current = {}
    for index, (name, code, ncode, mcode) in enumerate(steps):
        end = (index + 1) * SEGMENT_S
        current[name] = mean_between(samples, end - AVERAGE_S, end)
        print(f"{name}: trim {code:2d} n {ncode:2d} m {mcode}: {current[name] * 1e6:.4f} uA",
              flush=True)
    full_scale = current["full_scale"]
    drift = current["full_scale_again"] / full_scale - 1.0
    print(f"full scale at the end of the walk: {drift * 100:+.4f} %", flush=True)
    trim_codes = {NOMINAL_TRIM ^ (1 << bit): current[f"trim_bit_{bit}"]
                  for bit in range(trim.TRIM_BITS)}
    rout_rows = read_columns(folder / "rout.txt")
    if len(rout_rows) != 2:
        raise trim.MeasurementError(f"rout.txt holds {len(rout_rows)} points, 2 expected")
    rout_pair = (rout_rows[0][1], rout_rows[1][1])
    sink_sweep = [(row[0], row[1]) for row in read_columns(folder / "compliance.txt")]

    # Settling of the phase step
    settled = mean_between(samples, fall - AVERAGE_S, fall)
    off = mean_between(samples, rise - AVERAGE_S, rise)
    final = mean_between(samples, stop - AVERAGE_S, stop)
    tau_off = time_constant(samples, fall + EDGE_S / 2, settled, off)
    tau_on = time_constant(samples, rise + EDGE_S / 2, off, final)
    print(f"phase step: {final * 1e6:.3f} uA, tau on {tau_on * 1e9:.1f} ns, "
          f"tau off {tau_off * 1e9:.1f} ns", flush=True)

    # Parameters and the model
    values = parameters(current, trim_codes, sink_sweep, rout_pair, (tau_on, tau_off))
    parameter_file = folder / "junstim.params"
    write_parameters(parameter_file, values, corner)
    output = run_model(folder, parameter_file, vdd=supply_level(header, "vdd"))
    model_full_scale = trim.read_figure(output, "fs_model_ua") * 1e-6
    print(f"model full scale {model_full_scale * 1e6:.4f} uA, transistors "
          f"{full_scale * 1e6:.4f} uA", flush=True)
    print(f"fs_agree_pct = {agreement_pct(model_full_scale, full_scale):.4f}")
    for name in ("dnl_n_lsb", "dnl_m_lsb", "inl_n_lsb", "inl_m_lsb"):
        print(f"{name} = {trim.read_figure(output, name):.4f}")
    print(f"rout_mohm = {1.0 / (values['lambda'] * full_scale) / 1e6:.3f}")
    print(f"v_sat = {values['v_sat']:.3f}")
    print(f"tau_on_ns = {tau_on * 1e9:.1f}")
    print(f"tau_off_ns = {tau_off * 1e9:.1f}")


def table(parameter_file, output, vdd):
    """Every product and trim code from one corner's parameters, for the linearity record."""
    folder = Path(output).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model: every product and trim code from {parameter_file}", flush=True)
    Path(output).write_text(run_model(folder, Path(parameter_file).resolve(), table=True,
                                      vdd=float(vdd)))


def main(argv):
    if argv[1:] == ["bench"]:
        bench()
        return 0
    if len(argv) == 5 and argv[1] == "table":
        table(*argv[2:])
        return 0
    print("usage: model.py bench | model.py table PARAMETERS OUTPUT VDD", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (trim.MeasurementError, KeyError, subprocess.TimeoutExpired,
            subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
