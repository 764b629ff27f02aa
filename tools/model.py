"""Model parameters from block simulations, and the model against the transistors."""

import math
import os
import resource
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

# The sink sweep runs from the top down: an operating point near 0 V needs ngspice's slow
# transient fallback, one at 2.5 V does not.
SWEEP_TOP = 2.5
SWEEP_BOTTOM = 0.02
SWEEP_STEP = 0.02
SWEEP_MATCH_V = 1e-3

# Points where the model is compared with the transistors, which the fit must not use
CHECK_TRIMS = (0, 31)
CHECK_SINKS = (0.3, 1.0)

# Trim bit 4 toggled from code 16 lands on code 0, so its step is taken with bit 2 set
TRIM_HELPER_BIT = 2

PINS = [f"t{bit}" for bit in range(5)] + [f"ms{bit}" for bit in range(3)] + [
    f"n{bit}" for bit in range(4)]
SEGMENT_S = 15e-6
AVERAGE_S = 2e-6
EDGE_S = 10e-9

# Switch resistances, each switch carrying about full scale into a node held at 1.5 V
SWITCH_TEST_A = trim.FULL_SCALE_A
SWITCH_ON_DROP_V = 0.2
SWITCH_START_S = 1e-6
SWITCH_SETTLE_S = 100e-6

# The bridge bench's tolerances, with which the operating point of IDLE converges at every corner
SWITCH_OPTIONS = "abstol=1e-13 chgtol=1e-16 itl1=1000"

# One cathodic phase as the pulse bench drives it: a 1 MHz clock, the bridge moving half a clock
# away from each phase edge, the charge taken from one clock before the phase to the middle of
# the interphase. The supplies come up in the datasheet's order, VDDL first and VDD over 100 us,
# and the channel idles while the gate rails settle. With both supplies ramped over 2 us, or a
# time step above 100 ns, the run stops with a time step too small on iref.
CLOCK_S = 1e-6
RAMP_S = 2e-6
VDD_START_S = 10e-6
VDD_RAMP_S = 100e-6
IDLE_S = 130e-6
PHASE_MAX_STEP_S = 100e-9
ARM_CLOCKS = 16
PHASE_CLOCKS = 50
INTERPHASE_CLOCKS = 10
PHASE_MCODE = 7
PHASE_NCODE = 15
PHASE_R_LOAD = 10e3
PHASE_C_DL = 10e-9
BRIDGE_PINS = ("hs1", "hs2", "ls1", "ls2", "sd", "dump")


def levels(code, ncode, mcode):
    """High (True) or low for each control pin."""
    bits = [code >> bit & 1 for bit in range(5)] + [mcode >> bit & 1 for bit in range(3)]
    bits += [ncode >> bit & 1 for bit in range(4)]
    return dict(zip(PINS, (bool(bit) for bit in bits)))


def trim_pairs():
    """The two trim codes, without and with the bit, that measure each bit's step."""
    pairs = {}
    for bit in range(trim.TRIM_BITS):
        low, high = NOMINAL_TRIM & ~(1 << bit), NOMINAL_TRIM | (1 << bit)
        if low in CHECK_TRIMS or high in CHECK_TRIMS:
            low, high = low | (1 << TRIM_HELPER_BIT), high | (1 << TRIM_HELPER_BIT)
        pairs[bit] = (low, high)
    return pairs


def schedule():
    """The codes that the walk holds, one segment each, as (name, trim code, n, m).

    The trim codes of trim_pairs at full scale, then the compared trim codes, the n-DAC bits at
    m 7, the m-DAC bits at n 15, and one n unit with one m unit. Bits 0 and 1 of each DAC are
    also measured together, which gives the leakage of the units switched off. The n-DAC bits
    run down from bit 3: a step from n = 15 straight to n = 1 stops the current for about 8 us
    at slow, and the segment ends before it has settled.
    """
    steps = [("full_scale", NOMINAL_TRIM, 15, 7)]
    codes = sorted({code for pair in trim_pairs().values() for code in pair} - {NOMINAL_TRIM},
                   key=lambda code: (code < NOMINAL_TRIM, code))
    steps += [(f"trim_{code}", code, 15, 7) for code in codes]
    steps += [(f"trim_check_{code}", code, 15, 7) for code in CHECK_TRIMS]
    steps += [(f"n_bit_{bit}", NOMINAL_TRIM, 1 << bit, 7) for bit in reversed(range(4))]
    steps += [("n_pair", NOMINAL_TRIM, 3, 7), ("unit", NOMINAL_TRIM, 1, 1)]
    steps += [(f"m_bit_{bit}", NOMINAL_TRIM, 15, 1 << bit) for bit in range(3)]
    steps += [("m_pair", NOMINAL_TRIM, 15, 3)]
    steps += [("full_scale_again", NOMINAL_TRIM, 15, 7)]
    return steps


def fitted_trims():
    """Trim codes whose currents the parameters are taken from."""
    return {code for pair in trim_pairs().values() for code in pair} | {NOMINAL_TRIM}


def check_unfitted(compared_trims, compared_sinks, trims, sinks):
    """Fail if a compared trim code or sink voltage is one the parameters were fitted on."""
    shared = sorted(set(compared_trims) & set(trims))
    shared += [voltage for voltage in compared_sinks
               if any(abs(voltage - fitted) < SWEEP_MATCH_V for fitted in sinks)]
    if shared:
        raise trim.MeasurementError(f"compared points {shared} are also fit points")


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


SWITCH_PATTERNS = {"cath": {"hs2", "ls1"}, "dis": {"hs1", "sd", "dump"}}

# IDLE for each copy, without DUMP where the sink is held at 1.5 V
SWITCH_IDLE = {"cath": {"hs1", "hs2", "sd"}, "dis": {"hs1", "hs2", "sd", "dump"}}

SWITCH_VALUES = {
    "cath": {"vdd_v": "v(vdd)", "ret_v": "v(cath_ret)", "stim_v": "v(cath_stim)",
             "sink_v": "v(hold)", "current_a": "i(vcath_meter)"},
    "dis": {"stim_v": "v(dis_stim)", "ret_v": "v(dis_ret)", "current_a": "i(vdis_meter)"},
}


def switch_circuit():
    """Two copies of the bridge with their controls at DC levels and about full scale through
    the switches under test: HS2 and LS1 as in a cathodic phase (copy cath), and HS1 and SD as
    in DIS (copy dis). Each copy sinks its current into a node held at 1.5 V.

    Both copies start from the operating point of IDLE, which converges where the test patterns
    often do not, and move to their patterns after SWITCH_START_S.
    """
    load = f"{{(vdd-{CHARACTERISATION_SINK})/{SWITCH_TEST_A:g}}}"
    lines = [
        f".include {ROOT / 'analog' / 'switch_array.spice'}",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vddl}",
        f"Vhold hold 0 {CHARACTERISATION_SINK}",
    ]
    sinks = {"cath": "hold", "dis": "dis_sink"}
    for copy, on in SWITCH_PATTERNS.items():
        pins = " ".join(f"{copy}_{pin}" for pin in BRIDGE_PINS)
        lines += [
            f"* {copy}: {', '.join(sorted(on))} on",
            f"X{copy} {sinks[copy]} {copy}_stim {copy}_ret {pins} {copy}_bias {copy}_vgh vdd "
            "vddl 0 switch_array",
            f"I{copy}_bias {copy}_bias 0 1u",
            f"R{copy}_bias {copy}_bias 0 100meg",
            f"V{copy}_meter {copy}_ret {copy}_load 0",
        ]
        for pin in BRIDGE_PINS:
            start, final = pin in SWITCH_IDLE[copy], pin in on
            if start == final:
                lines.append(f"R{copy}_{pin} {copy}_{pin} {'vddl' if final else '0'} 1k")
                continue
            levels = [("{vddl}" if level else "0") for level in (start, final)]
            points = [(0.0, levels[0]), (SWITCH_START_S, levels[0]),
                      (SWITCH_START_S + EDGE_S, levels[1])]
            lines += [f"R{copy}_{pin} {copy}_{pin} {copy}_{pin}_drive 1k",
                      f"V{copy}_{pin} {copy}_{pin}_drive 0 {pwl(points)}"]
    lines += [
        f"Rcath_load cath_load cath_stim {load}",
        f"Rdis_load dis_load hold {load}",
        "Rdis_sink dis_sink 0 100meg",
        ".nodeset v(cath_vgh)=2.7 v(dis_vgh)=2.7 v(xcath.vgl)={vdd-2.2} v(xdis.vgl)={vdd-2.2}",
        ".nodeset v(cath_stim)={vdd} v(cath_ret)={vdd} v(dis_stim)={vdd} v(dis_ret)={vdd}",
    ]
    return lines


def final_values(rows, names, span):
    """The mean of each named vector over the last span of a wrdata file, whose rows hold a
    time and a value for each vector in turn."""
    if any(len(row) != 2 * len(names) for row in rows):
        raise trim.MeasurementError(f"expected {2 * len(names)} columns of wrdata")
    end = rows[-1][0]
    tail = [row for row in rows if row[0] >= end - span]
    if len(tail) < 2:
        raise trim.MeasurementError("too few samples at the end of the run")
    return {name: sum(row[2 * index + 1] for row in tail) / len(tail)
            for index, name in enumerate(names)}


def switch_resistances(values):
    """R_high, R_low and R_sd from the switch deck's voltages and currents, by copy.

    Each switch must carry at least half the test current and drop less than SWITCH_ON_DROP_V,
    or it is taken as not on and the measurement fails.
    """
    cath, dis = values["cath"], values["dis"]
    drops = {
        "r_high": (cath["vdd_v"] - cath["ret_v"], cath["current_a"]),
        "r_low": (cath["stim_v"] - cath["sink_v"], cath["current_a"]),
        "r_sd": (dis["stim_v"] - dis["ret_v"], dis["current_a"]),
    }
    resistances = {}
    for name, (drop, current) in drops.items():
        if current < 0.5 * SWITCH_TEST_A:
            raise trim.MeasurementError(f"{name}: {current * 1e6:.3f} uA through the switch")
        if not 0.0 < drop < SWITCH_ON_DROP_V:
            raise trim.MeasurementError(f"{name}: {drop * 1e3:.1f} mV across the switch")
        resistances[name] = drop / current
    return resistances


def phase_events():
    """Control levels of one cathodic-first pulse from IDLE to the middle of the interphase, as
    (time, {pin: level}) with every pin set in the first entry, and the charge window.

    Levels are 0 or 1, and msw and nsw are codes. The bridge patterns are the sequencer's: IDLE
    with both high sides, SD and DUMP on; ARM with HS2 alone; the cathodic phase adds LS1 and
    drops DUMP; the interphase returns to ARM's pattern.
    """
    arm = IDLE_S
    rise = arm + ARM_CLOCKS * CLOCK_S
    fall = rise + PHASE_CLOCKS * CLOCK_S
    half = CLOCK_S / 2
    idle = {"en": 0, "phase": 0, "msw": 0, "nsw": 0, "hs1": 1, "hs2": 1, "ls1": 0, "ls2": 0,
            "sd": 1, "dump": 1}
    events = [
        (0.0, idle),
        (arm, {"en": 1, "nsw": PHASE_NCODE}),
        (arm + half, {"hs1": 0, "sd": 0}),
        (rise - half, {"ls1": 1, "dump": 0}),
        (rise, {"phase": 1, "msw": PHASE_MCODE}),
        (fall, {"phase": 0, "msw": 0}),
        (fall + half, {"ls1": 0, "dump": 1}),
    ]
    window = (rise - CLOCK_S, fall + INTERPHASE_CLOCKS * CLOCK_S / 2)
    return events, window


def pin_waveforms(events):
    """For each analog control pin, its level at t = 0 and its changes as (time, level)."""
    waveforms = {}
    state = {}
    for index, (time, changes) in enumerate(events):
        state.update(changes)
        pins = {"en": state["en"], "phase": state["phase"]}
        pins.update({f"ms{bit}": state["msw"] >> bit & 1 for bit in range(3)})
        pins.update({f"n{bit}": state["nsw"] >> bit & 1 for bit in range(4)})
        pins.update({pin: state[pin] for pin in BRIDGE_PINS})
        for pin, level in pins.items():
            if index == 0:
                waveforms[pin] = (level, [])
            elif level != (waveforms[pin][1][-1][1] if waveforms[pin][1] else waveforms[pin][0]):
                waveforms[pin][1].append((time, level))
    return waveforms


def phase_circuit(events):
    """The current sink and the bridge from a supply ramp, each control on a PWL source
    through 1 kOhm, with the electrode as in the pulse bench."""
    lines = [
        f".include {ROOT / 'analog' / 'isink.spice'}",
        f".include {ROOT / 'analog' / 'core.spice'}",
        f".include {ROOT / 'analog' / 'switch_array.spice'}",
        f"Vdd vdd 0 pwl(0 0 {VDD_START_S:.6g} 0 {VDD_START_S + VDD_RAMP_S:.6g} {{vdd}})",
        f"Vddl vddl 0 pwl(0 0 {RAMP_S:.6g} {{vddl}})",
        "Iref iref 0 1u",
        "Rref iref 0 10G",
    ]
    lines += [f"Rt{bit} t{bit} {'vddl' if NOMINAL_TRIM >> bit & 1 else '0'} 1k"
              for bit in range(trim.TRIM_BITS)]
    for pin, (first, changes) in pin_waveforms(events).items():
        if not changes:
            lines.append(f"R{pin} {pin} {'vddl' if first else '0'} 1k")
            continue
        level = "{vddl}" if first else "0"
        points = [(0.0, "0"), (RAMP_S, level)]
        for time, value in changes:
            points += [(time, level), (time + EDGE_S, "{vddl}" if value else "0")]
            level = points[-1][1]
        lines += [f"R{pin} {pin} {pin}_drive 1k", f"V{pin} {pin}_drive 0 {pwl(points)}"]
    lines += [
        "Xdut iref t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 sink ib_rail vgh vdd vddl 0 "
        "isink",
        "Xsw sink stim ret hs1 hs2 ls1 ls2 sd dump ib_rail vgh vdd vddl 0 switch_array",
        "Vel ret rl 0",
        f"Rl rl dl {PHASE_R_LOAD:g}",
        f"Cdl dl stim {PHASE_C_DL:g}",
        "Rf dl stim 10G",
    ]
    return lines


def schedule_file(path, events, window):
    """The same pulse for the model's bench: its window, then one line of levels per event."""
    lines = [f"window {window[0] * 1e9:.3f} {window[1] * 1e9:.3f}"]
    state = {}
    for time, changes in events:
        state.update(changes)
        levels = " ".join(str(state[name]) for name in ("en", "phase", "msw", "nsw") + BRIDGE_PINS)
        lines.append(f"event {time * 1e9:.3f} {levels}")
    Path(path).write_text("\n".join(lines) + "\n")


def deck(title, header, netlist, body, control, nodeset=None, fallback=True, options=""):
    """A whole deck: the corner's header and cells, the circuit, the analyses."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}"] + body
    if nodeset is None:
        nodeset = [".nodeset v(vgh)=2.7 v(xdut.vf)=2.7 v(vgl)={vdd-2.2}"]
    lines += nodeset + [
        f".options method=gear reltol=1e-4 {options}".rstrip(),
        ".control",
        "set num_threads=1",
    ]
    if fallback:
        lines.append("optran 1 1 1 1u 400u 0")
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


def sweep_points(sweep, voltages):
    """The current at each of the voltages from (voltage, current) pairs in any order; fail if
    the sweep has no point within SWEEP_MATCH_V of one of them."""
    found = {}
    for voltage in voltages:
        near = [current for point, current in sweep if abs(point - voltage) < SWEEP_MATCH_V]
        if len(near) != 1:
            raise trim.MeasurementError(f"the sink sweep has {len(near)} points at {voltage} V")
        found[voltage] = near[0]
    return found


def compliance_points(sweep):
    """The points of the sweep that the saturation voltage is taken from: those below every
    compared sink voltage."""
    top = min(CHECK_SINKS) - SWEEP_MATCH_V
    return [(voltage, current) for voltage, current in sweep if voltage < top]


def trim_current(current, code):
    return current["full_scale" if code == NOMINAL_TRIM else f"trim_{code}"]


def parameters(current, sink_sweep, step, switches):
    """The model's parameters from the block measurements.

    current holds the walk's currents by name (full_scale, trim_K at full scale, n_bit_K and
    n_pair at m 7, m_bit_K and m_pair at n 15, unit at n 1 and m 1). sink_sweep holds the
    (voltage, current) pairs of the DC sweep at full scale, step (tau_on, tau_off), and switches
    the bridge's r_high, r_low and r_sd.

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
    for bit, (low, high) in trim_pairs().items():
        change = trim_current(current, high) - trim_current(current, low)
        values[f"trim_step_{bit}"] = change / nominal
    rout = sweep_points(sink_sweep, ROUT_SINKS)
    lam = (rout[ROUT_SINKS[1]] - rout[ROUT_SINKS[0]]) / (ROUT_SINKS[1] - ROUT_SINKS[0]) / nominal
    values["lambda"] = lam
    values["v_sat"] = saturation_voltage(compliance_points(sink_sweep), nominal, lam)
    values["tau_on"], values["tau_off"] = step
    for name in ("r_high", "r_low", "r_sd"):
        values[name] = switches[name]
    return values


def write_parameters(path, values, corner):
    lines = [f"# Junstim model parameters at corner {corner}, written by tools/model.py"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def agreement_pct(model_value, transistor_value):
    """Disagreement of the model, in percent of the transistors' value, which must be positive."""
    if not transistor_value > 0:
        raise trim.MeasurementError("the transistors gave no positive value")
    return abs(model_value / transistor_value - 1.0) * 100.0


def worst_agreement(points):
    """The name and figure of the largest disagreement among (name, model, transistors)."""
    if not points:
        raise trim.MeasurementError("no compared points")
    figures = [(agreement_pct(model_value, transistor_value), name)
               for name, model_value, transistor_value in points]
    worst = max(figures)
    return worst[1], worst[0]


def point_figure(kind, value=None):
    """The figure name of a compared point: agree_trim_0_pct, agree_sink_300mv_pct and the like."""
    if kind == "full_scale":
        return "fs_agree_pct"
    if kind == "phase":
        return "agree_phase_pct"
    if kind == "trim":
        return f"agree_trim_{value}_pct"
    if kind == "sink":
        return f"agree_sink_{round(value * 1000)}mv_pct"
    raise ValueError(f"no compared point of kind {kind}")


def phase_charge(samples, start, end):
    """Charge of (time, current) samples from start to end, trapezoidal, with the current
    interpolated at both ends."""
    def at(time):
        for (time_a, current_a), (time_b, current_b) in zip(samples, samples[1:]):
            if time_a <= time <= time_b:
                if time_b == time_a:
                    return current_a
                return current_a + (current_b - current_a) * (time - time_a) / (time_b - time_a)
        raise trim.MeasurementError(f"no samples around {time * 1e6:.3f} us")

    if not start < end:
        raise trim.MeasurementError("the charge window is empty")
    points = [(start, at(start))]
    points += [(time, current) for time, current in samples if start < time < end]
    points.append((end, at(end)))
    return sum((time_b - time_a) * (current_a + current_b) / 2.0
               for (time_a, current_a), (time_b, current_b) in zip(points, points[1:]))


def run_model(folder, parameter_file, table=False, vdd=3.3, phase_schedule=None):
    """Compile and run the model's static bench; return its output.

    The binary and the log are named after the parameter file, because make linearity runs the
    three corners side by side in one folder.
    """
    stem = Path(parameter_file).stem
    binary = Path(folder) / f"tb_model_{stem}.vvp"
    overrides = {"TRIM_LOW": min(CHECK_TRIMS), "TRIM_HIGH": max(CHECK_TRIMS),
                 "SINK_LOW": min(CHECK_SINKS), "SINK_HIGH": max(CHECK_SINKS),
                 "PHASE_R_LOAD": PHASE_R_LOAD, "PHASE_C_DL": PHASE_C_DL}
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                   + [f"-Ptb_model.{name}={value!r}" for name, value in overrides.items()]
                   + [str(ROOT / "model" / "junstim_model.sv"),
                      str(ROOT / "model" / "tb_model.sv")],
                   check=True, capture_output=True, text=True)
    command = ["vvp", "-n", str(binary), f"+junstim_parameters={parameter_file}", f"+vdd={vdd}"]
    if table:
        command.append("+table")
    if phase_schedule:
        command.append(f"+phase_schedule={phase_schedule}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (Path(folder) / (f"model_table_{stem}.log" if table else "model.log")).write_text(output)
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


def blocks_run(folder, header, netlist):
    """The current sink alone: the DC sweep of the sink at full scale, then the code walk and a
    phase step in one transient. Returns the walk's currents, the sweep and the time constants."""
    steps = schedule()
    walk_end = len(steps) * SEGMENT_S
    fall = walk_end + 5e-6
    rise = fall + 10e-6
    stop = rise + 10e-6
    phase_source = (f"Vphase phase_drive 0 pwl(0 {{vddl}} {fall:.6g} {{vddl}} "
                    f"{fall + EDGE_S:.6g} 0 {rise:.6g} 0 {rise + EDGE_S:.6g} {{vddl}})")
    control = [
        f"dc Vsink {SWEEP_TOP} {SWEEP_BOTTOM} {-SWEEP_STEP}",
        "wrdata sweep.txt -i(vsink)",
        f"tran 1u {stop:.6g}",
        "wrdata walk.txt -i(vsink)",
    ]
    print(f"model bench: sink sweep from {SWEEP_TOP} to {SWEEP_BOTTOM} V, then {len(steps)} "
          f"codes of {SEGMENT_S * 1e6:.0f} us and a phase step in one transient", flush=True)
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
    drift = current["full_scale_again"] / current["full_scale"] - 1.0
    print(f"full scale at the end of the walk: {drift * 100:+.4f} %", flush=True)
    sweep = [(row[0], row[1]) for row in read_columns(folder / "sweep.txt")]

    # Settling of the phase step
    settled = mean_between(samples, fall - AVERAGE_S, fall)
    off = mean_between(samples, rise - AVERAGE_S, rise)
    final = mean_between(samples, stop - AVERAGE_S, stop)
    tau_off = time_constant(samples, fall + EDGE_S / 2, settled, off)
    tau_on = time_constant(samples, rise + EDGE_S / 2, off, final)
    print(f"phase step: {final * 1e6:.3f} uA, tau on {tau_on * 1e9:.1f} ns, "
          f"tau off {tau_off * 1e9:.1f} ns", flush=True)
    return current, sweep, (tau_on, tau_off)


def switch_run(folder, header, netlist):
    """The bridge's switch resistances with its controls at DC levels."""
    print(f"model bench: switch resistances of the bridge, controls held for "
          f"{SWITCH_SETTLE_S * 1e6:.0f} us from IDLE", flush=True)
    names = [(copy, name) for copy, vectors in SWITCH_VALUES.items() for name in vectors]
    vectors = " ".join(SWITCH_VALUES[copy][name] for copy, name in names)
    control = [f"tran 50n {SWITCH_START_S + SWITCH_SETTLE_S:.6g} 0 200n",
               f"wrdata switches.txt {vectors}"]
    trim.simulate(deck("switch resistances of the bridge", header, netlist, switch_circuit(),
                       control, nodeset=[], options=SWITCH_OPTIONS), folder, "switches")
    final = final_values(read_columns(folder / "switches.txt"), names, AVERAGE_S)
    values = {copy: {name: final[(copy, name)] for name in vectors}
              for copy, vectors in SWITCH_VALUES.items()}
    resistances = switch_resistances(values)
    print(f"switches: HS2 {resistances['r_high']:.1f} Ohm and LS1 {resistances['r_low']:.1f} Ohm "
          f"at {values['cath']['current_a'] * 1e6:.2f} uA into {CHARACTERISATION_SINK} V, SD "
          f"{resistances['r_sd']:.1f} Ohm at {values['dis']['current_a'] * 1e6:.2f} uA",
          flush=True)
    return resistances


def phase_run(folder, header, netlist, events, window):
    """Charge of one full-scale cathodic phase through the bridge, from the transistors."""
    stop = window[1]
    print(f"model bench: one {PHASE_CLOCKS} us cathodic phase into {PHASE_R_LOAD / 1e3:g} kOhm + "
          f"{PHASE_C_DL * 1e9:g} nF through the bridge, ARM at {IDLE_S * 1e6:.0f} us after "
          "power-up", flush=True)
    control = ["save i(vel)", f"tran 50n {stop:.6g} 0 {PHASE_MAX_STEP_S:.6g} uic",
               "wrdata phase.txt i(vel)"]
    # With the default trtol of 7 the run stopped (time step too small) at the low side's
    # turn-on in the copy with the n-DAC fault planted; 3 passes it in about 1.5 times the time.
    trim.simulate(deck("one cathodic phase through the bridge", header, netlist,
                       phase_circuit(events), control, nodeset=[], fallback=False,
                       options="trtol=3"),
                  folder, "phase")
    samples = [(row[0], row[1]) for row in read_columns(folder / "phase.txt")]
    return phase_charge(samples, *window)


def bench():
    """The signoff command bench: block simulations, parameters, model, agreement."""
    folder, header, netlist = trim.command_run()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    check_unfitted(CHECK_TRIMS, CHECK_SINKS, fitted_trims(), ROUT_SINKS)

    # Transistors
    current, sweep, step = blocks_run(folder, header, netlist)
    switches = switch_run(folder, header, netlist)
    events, window = phase_events()
    phase_transistors = phase_run(folder, header, netlist, events, window)
    sink_transistors = sweep_points(sweep, CHECK_SINKS)

    # Parameters and the model
    values = parameters(current, sweep, step, switches)
    parameter_file = folder / "junstim.params"
    write_parameters(parameter_file, values, corner)
    schedule_path = folder / "phase_schedule.txt"
    schedule_file(schedule_path, events, window)
    output = run_model(folder, parameter_file, vdd=supply_level(header, "vdd"),
                       phase_schedule=schedule_path)
    model_ua = {name: trim.read_figure(output, f"fs_{name}_model_ua") * 1e-6
                for name in ("trim_low", "trim_high", "sink_low", "sink_high")}
    model_ua["full_scale"] = trim.read_figure(output, "fs_model_ua") * 1e-6
    phase_model = trim.read_figure(output, "q_phase_model_nc") * 1e-9

    # Compared points
    low, high = min(CHECK_SINKS), max(CHECK_SINKS)
    lowest, highest = min(CHECK_TRIMS), max(CHECK_TRIMS)
    points = [
        (f"full scale, trim {NOMINAL_TRIM}, sink {CHARACTERISATION_SINK} V",
         model_ua["full_scale"], current["full_scale"]),
        (f"full scale, trim {lowest}", model_ua["trim_low"], current[f"trim_check_{lowest}"]),
        (f"full scale, trim {highest}", model_ua["trim_high"], current[f"trim_check_{highest}"]),
        (f"full scale, sink {low} V", model_ua["sink_low"], sink_transistors[low]),
        (f"full scale, sink {high} V", model_ua["sink_high"], sink_transistors[high]),
    ]
    figures = [point_figure("full_scale"), point_figure("trim", lowest),
               point_figure("trim", highest), point_figure("sink", low),
               point_figure("sink", high), point_figure("phase")]
    print(f"fit points: trim codes {sorted(fitted_trims())} at full scale, the DAC bits, "
          f"sink {ROUT_SINKS[0]} and {ROUT_SINKS[1]} V for lambda, below {low} V for v_sat, "
          "the phase step into the held sink for tau", flush=True)
    print("compared points, none of them a fit point:", flush=True)
    for name, model_value, transistor_value in points:
        print(f"  {name}: model {model_value * 1e6:.4f} uA, transistors "
              f"{transistor_value * 1e6:.4f} uA, "
              f"{agreement_pct(model_value, transistor_value):.4f} %", flush=True)
    phase_name = (f"phase charge, {PHASE_CLOCKS} us at m {PHASE_MCODE} n {PHASE_NCODE} into "
                  f"{PHASE_R_LOAD / 1e3:g} kOhm + {PHASE_C_DL * 1e9:g} nF through the bridge")
    points.append((phase_name, phase_model, phase_transistors))
    print(f"  {phase_name}: model {phase_model * 1e9:.5f} nC, transistors "
          f"{phase_transistors * 1e9:.5f} nC, "
          f"{agreement_pct(phase_model, phase_transistors):.4f} %", flush=True)
    worst_name, worst = worst_agreement(points)
    print(f"worst agreement: {worst_name}", flush=True)

    # Figures
    for figure, (_, model_value, transistor_value) in zip(figures, points):
        print(f"{figure} = {agreement_pct(model_value, transistor_value):.4f}")
    print(f"worst_agree_pct = {worst:.4f}")
    for name in ("dnl_n_lsb", "dnl_m_lsb", "inl_n_lsb", "inl_m_lsb"):
        print(f"{name} = {trim.read_figure(output, name):.4f}")
    print(f"q_phase_nc = {phase_transistors * 1e9:.5f}")
    print(f"rout_mohm = {1.0 / (values['lambda'] * current['full_scale']) / 1e6:.3f}")
    print(f"v_sat = {values['v_sat']:.3f}")
    print(f"tau_on_ns = {step[0] * 1e9:.1f}")
    print(f"tau_off_ns = {step[1] * 1e9:.1f}")
    for name in ("r_high", "r_low", "r_sd"):
        print(f"{name}_ohm = {values[name]:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model bench: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in ngspice and Icarus",
          flush=True)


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
