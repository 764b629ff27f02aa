"""Tests of the model parameter measurement."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model  # noqa: E402
import trim  # noqa: E402

N_WEIGHTS = [1.0, 2.02, 3.97, 8.03]
M_WEIGHTS = [1.0, 1.98, 4.01]
N_OFFSET = 0.01
SINK_LEAK = 5e-8
UNIT_GAIN = 1.0125
TRIM_STEPS = [0.0101, 0.0198, 0.0402, 0.0797, 0.1603]
LAMBDA = 0.02
KNEE = 0.30
SWEEP_KNEE = 0.12


def sink_current(code, ncode, mcode):
    """The block the model describes: a trimmed n·m product of units plus two leakages."""
    gain = 1.0 + sum(((code >> bit & 1) - (model.NOMINAL_TRIM >> bit & 1)) * step
                     for bit, step in enumerate(TRIM_STEPS))
    n_units = N_OFFSET + sum(weight for bit, weight in enumerate(N_WEIGHTS) if ncode >> bit & 1)
    m_units = sum(weight for bit, weight in enumerate(M_WEIGHTS) if mcode >> bit & 1)
    return model.IREF_A * UNIT_GAIN * gain * n_units * m_units + SINK_LEAK


def compliance(full_scale, knee=KNEE, lam=LAMBDA, step=0.01):
    """(voltage, current) from 1.5 V down to 0 V: on the line above the knee, linear below."""
    sweep = []
    for index in range(round(model.CHARACTERISATION_SINK / step) + 1):
        voltage = round(model.CHARACTERISATION_SINK - index * step, 6)
        line = full_scale * (1.0 + lam * (voltage - model.CHARACTERISATION_SINK))
        at_knee = full_scale * (1.0 + lam * (knee - model.CHARACTERISATION_SINK))
        sweep.append((voltage, line if voltage >= knee - 1e-9 else at_knee * voltage / knee))
    return sweep


def sink_sweep(full_scale, knee=SWEEP_KNEE, lam=LAMBDA):
    """The bench's DC sweep: from the top down in its own steps, on the line above the knee."""
    count = round((model.SWEEP_TOP - model.SWEEP_BOTTOM) / model.SWEEP_STEP)
    voltages = [model.SWEEP_TOP - index * model.SWEEP_STEP for index in range(count + 1)]
    at_knee = full_scale * (1.0 + lam * (knee - model.CHARACTERISATION_SINK))
    return [(voltage, full_scale * (1.0 + lam * (voltage - model.CHARACTERISATION_SINK))
             if voltage >= knee - 1e-9 else at_knee * voltage / knee) for voltage in voltages]


SWITCHES = {"r_high": 121.0, "r_low": 96.0, "r_sd": 306.0}


def first_order(tau, start, begin, end, stop, sample=0.1e-9, phase=0.037e-9):
    samples = []
    time = phase
    while time < stop:
        if time < start:
            current = begin
        else:
            current = end + (begin - end) * math.exp(-(time - start) / tau)
        samples.append((time, current))
        time += sample
    return samples


def walk_currents():
    return {name: sink_current(code, ncode, mcode) for name, code, ncode, mcode in model.schedule()}


# DAC weights

def test_dac_weights_known_answer():
    offset, lsb = 3e-9, 6.5e-6
    weights = [1.0, 2.01, 3.98, 8.05]
    bits = [offset + weight * lsb for weight in weights]
    pair = offset + (weights[0] + weights[1]) * lsb
    found, found_offset, found_lsb = model.dac_weights(bits, pair)
    assert found == pytest.approx(weights, rel=1e-9)
    assert found_offset == pytest.approx(offset, rel=1e-6)
    assert found_lsb == pytest.approx(lsb, rel=1e-9)


def test_dac_weights_pair_below_bit_1_fails():
    offset, lsb = 3e-9, 6.5e-6
    bits = [offset + lsb, offset + 2 * lsb, offset + 4 * lsb]
    with pytest.raises(trim.MeasurementError):
        model.dac_weights(bits, offset + 2 * lsb - 1e-9)


def test_dac_weights_no_current_above_offset_fails():
    offset, lsb = 3e-9, 6.5e-6
    bits = [offset, offset + 2 * lsb, offset + 4 * lsb]
    with pytest.raises(trim.MeasurementError):
        model.dac_weights(bits, offset + 2 * lsb)


# Parameters from a synthetic block

def test_parameters_give_back_the_block():
    current = walk_currents()
    full_scale = current["full_scale"]
    values = model.parameters(current, sink_sweep(full_scale), (6.4e-9, 5.9e-9), SWITCHES)
    for bit, weight in enumerate(N_WEIGHTS):
        assert values[f"n_weight_{bit}"] == pytest.approx(weight, rel=1e-6)
    for bit, weight in enumerate(M_WEIGHTS):
        assert values[f"m_weight_{bit}"] == pytest.approx(weight, rel=1e-6)
    assert values["sink_leak"] == pytest.approx(SINK_LEAK, rel=1e-4)
    assert values["n_offset"] == pytest.approx(N_OFFSET, rel=1e-4)
    assert values["unit_gain"] == pytest.approx(UNIT_GAIN, rel=1e-6)
    # the sink leakage dilutes each trim step by 5e-4 of full scale
    for bit, step in enumerate(TRIM_STEPS):
        assert values[f"trim_step_{bit}"] == pytest.approx(step, rel=1e-3)
    assert values["lambda"] == pytest.approx(LAMBDA, rel=1e-9)
    assert values["v_sat"] == pytest.approx(SWEEP_KNEE, abs=model.SWEEP_STEP + 1e-3)
    assert (values["tau_on"], values["tau_off"]) == (6.4e-9, 5.9e-9)
    assert {name: values[name] for name in SWITCHES} == SWITCHES


def test_parameters_ignore_the_compared_points():
    current = walk_currents()
    sweep = sink_sweep(current["full_scale"])
    values = model.parameters(current, sweep, (6.4e-9, 5.9e-9), SWITCHES)
    for code in model.CHECK_TRIMS:
        current[f"trim_check_{code}"] *= 1.5
    sweep = [(voltage, amps * 1.5 if any(abs(voltage - check) < 1e-6
                                          for check in model.CHECK_SINKS) else amps)
             for voltage, amps in sweep]
    assert model.parameters(current, sweep, (6.4e-9, 5.9e-9), SWITCHES) == values


def test_parameters_missing_current_fails():
    current = walk_currents()
    del current["m_pair"]
    with pytest.raises(KeyError):
        model.parameters(current, [], (1e-9, 1e-9), SWITCHES)


def test_parameters_missing_switch_fails():
    current = walk_currents()
    with pytest.raises(KeyError):
        model.parameters(current, sink_sweep(current["full_scale"]), (1e-9, 1e-9),
                         {"r_high": 121.0, "r_low": 96.0})


# Trim pairs and compared points

def test_trim_pairs_differ_in_their_bit_alone():
    pairs = model.trim_pairs()
    assert sorted(pairs) == list(range(5))
    for bit, (low, high) in pairs.items():
        assert high ^ low == 1 << bit and high & (1 << bit)


def test_trim_pairs_known_codes():
    assert model.trim_pairs() == {0: (16, 17), 1: (16, 18), 2: (16, 20), 3: (16, 24),
                                  4: (4, 20)}


def test_no_compared_trim_code_is_fitted():
    assert not model.fitted_trims() & set(model.CHECK_TRIMS)
    walked = {code for _, code, _, _ in model.schedule()}
    assert model.fitted_trims() | set(model.CHECK_TRIMS) <= walked


def test_check_unfitted_passes_disjoint_points():
    model.check_unfitted((0, 31), (0.3, 1.0), {4, 16, 17}, (0.5, 2.5))


@pytest.mark.parametrize("trims, sinks", [((0, 31), (0.5,)), ((16,), (0.3,)), ((31, 17), (0.8,))])
def test_check_unfitted_fails_on_a_shared_point(trims, sinks):
    with pytest.raises(trim.MeasurementError):
        model.check_unfitted(trims, (0.3, 1.0) + sinks, {4, 16, 17}, (0.5, 2.5, 0.8))


# Sink sweep

@pytest.mark.parametrize("order", ["descending", "ascending"])
def test_sweep_points_known_answer(order):
    sweep = sink_sweep(105e-6)
    if order == "ascending":
        sweep.reverse()
    found = model.sweep_points(sweep, (0.3, 1.0, 2.5))
    for voltage, amps in found.items():
        assert amps == pytest.approx(105e-6 * (1.0 + LAMBDA * (voltage - 1.5)), rel=1e-12)


def test_sweep_points_missing_voltage_fails():
    sweep = [(voltage, amps) for voltage, amps in sink_sweep(105e-6) if abs(voltage - 1.0) > 1e-6]
    with pytest.raises(trim.MeasurementError):
        model.sweep_points(sweep, (0.3, 1.0))


def test_sweep_points_repeated_voltage_fails():
    sweep = sink_sweep(105e-6) + [(1.0, 104e-6)]
    with pytest.raises(trim.MeasurementError):
        model.sweep_points(sweep, (1.0,))


def test_compliance_points_stop_below_the_compared_sinks():
    points = model.compliance_points(sink_sweep(105e-6))
    assert points and max(voltage for voltage, _ in points) < min(model.CHECK_SINKS)
    assert min(voltage for voltage, _ in points) == pytest.approx(model.SWEEP_BOTTOM)


# Saturation voltage

@pytest.mark.parametrize("order", ["descending", "ascending"])
def test_saturation_voltage_within_one_step_of_the_knee(order):
    for knee in (0.30, 0.12):
        sweep = compliance(105e-6, knee=knee)
        if order == "ascending":
            sweep.reverse()
        assert model.saturation_voltage(sweep, 105e-6, LAMBDA) == pytest.approx(knee, abs=0.011)


@pytest.mark.parametrize("order", ["descending", "ascending"])
def test_saturation_voltage_is_the_lowest_in_line(order):
    sweep = compliance(105e-6)
    if order == "ascending":
        sweep.reverse()
    assert model.saturation_voltage(sweep, 105e-6, LAMBDA) == pytest.approx(KNEE, abs=1e-9)


def test_saturation_voltage_ignores_an_in_line_point_below_the_knee():
    sweep = compliance(105e-6)
    sweep = [(voltage, 105e-6 * (1.0 + LAMBDA * (voltage - 1.5)) if voltage == 0.1 else current)
             for voltage, current in sweep]
    assert model.saturation_voltage(sweep, 105e-6, LAMBDA) == pytest.approx(KNEE, abs=0.011)


def test_saturation_voltage_follows_the_slope_sign():
    # with the slope's sign wrong the current sits 2 % under the line at 1 V
    sweep = compliance(105e-6, lam=0.02)
    assert model.saturation_voltage(sweep, 105e-6, 0.02) < 0.31
    assert model.saturation_voltage(sweep, 105e-6, -0.02) > 0.5


def test_saturation_voltage_never_leaving_the_line_fails():
    sweep = [(voltage, 105e-6) for voltage in (1.5, 1.0, 0.5, 0.3)]
    with pytest.raises(trim.MeasurementError):
        model.saturation_voltage(sweep, 105e-6, 0.0)


# Time constant

def test_time_constant_rising():
    # 1 ns samples, so the crossing must be interpolated
    samples = first_order(6.4e-9, 500.005e-9, 0.5e-6, 105e-6, 600e-9, sample=1e-9)
    tau = model.time_constant(samples, 500.005e-9, 0.5e-6, 105e-6)
    assert tau == pytest.approx(6.4e-9, rel=0.02)


def test_time_constant_falling():
    samples = first_order(3.1e-9, 200.005e-9, 105e-6, 0.5e-6, 300e-9)
    tau = model.time_constant(samples, 200.005e-9, 105e-6, 0.5e-6)
    assert tau == pytest.approx(3.1e-9, rel=0.02)


def test_time_constant_takes_first_crossing_after_start():
    start = 100.005e-9
    samples = first_order(8e-9, start, 0.0, 100e-6, 200e-9)
    # a spike before the start and a dip after the crossing
    samples = [(time, 90e-6 if abs(time - 50e-9) < 1e-9 else current) for time, current in samples]
    samples = [(time, 10e-6 if abs(time - start - 30e-9) < 1e-9 else current)
               for time, current in samples]
    assert model.time_constant(samples, start, 0.0, 100e-6) == pytest.approx(8e-9, rel=0.02)


def test_time_constant_never_crossing_fails():
    samples = first_order(8e-9, 100e-9, 0.0, 50e-6, 200e-9)
    with pytest.raises(trim.MeasurementError):
        model.time_constant(samples, 100e-9, 0.0, 100e-6)


# Averages and agreement

def test_mean_between_known_window():
    samples = [(index * 1e-6, float(index)) for index in range(10)]
    assert model.mean_between(samples, 2e-6, 4e-6) == pytest.approx(3.0)


def test_mean_between_empty_window_fails():
    samples = [(index * 1e-6, float(index)) for index in range(10)]
    with pytest.raises(trim.MeasurementError):
        model.mean_between(samples, 2.1e-6, 2.9e-6)


def test_agreement_pct_both_signs_and_scale():
    assert model.agreement_pct(106.05e-6, 105e-6) == pytest.approx(1.0)
    assert model.agreement_pct(103.95e-6, 105e-6) == pytest.approx(1.0)
    assert model.agreement_pct(210e-6, 105e-6) == pytest.approx(100.0)


def test_agreement_pct_no_transistor_current_fails():
    with pytest.raises(trim.MeasurementError):
        model.agreement_pct(105e-6, 0.0)
    with pytest.raises(trim.MeasurementError):
        model.agreement_pct(105e-6, -105e-6)
    with pytest.raises(trim.MeasurementError):
        model.agreement_pct(105e-6, float("nan"))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_agreement_picks_the_largest(reverse):
    points = [("a", 105.1e-6, 105e-6), ("b", 88e-6, 88.5e-6), ("c", 5.26e-9, 5.25e-9)]
    if reverse:
        points.reverse()
    name, worst = model.worst_agreement(points)
    assert name == "b"
    assert worst == pytest.approx(0.5 / 88.5 * 100)


def test_worst_agreement_without_points_fails():
    with pytest.raises(trim.MeasurementError):
        model.worst_agreement([])


def test_worst_agreement_negative_transistor_value_fails():
    with pytest.raises(trim.MeasurementError):
        model.worst_agreement([("a", 105e-6, 105e-6), ("b", 5.25e-9, -5.25e-9)])


# Switch resistances

def switch_values(high=121.0, low=96.0, short=306.0, current=103.7e-6, discharge=102.2e-6):
    return {
        "cath": {"vdd_v": 3.3, "ret_v": 3.3 - high * current, "stim_v": 1.5 + low * current,
                 "sink_v": 1.5, "current_a": current},
        "dis": {"stim_v": 3.28, "ret_v": 3.28 - short * discharge, "current_a": discharge},
    }


def test_switch_resistances_known_answer():
    found = model.switch_resistances(switch_values())
    assert found == pytest.approx({"r_high": 121.0, "r_low": 96.0, "r_sd": 306.0}, rel=1e-9)


def test_switch_resistances_tell_the_switches_apart():
    found = model.switch_resistances(switch_values(high=50.0, low=200.0, short=400.0))
    assert found == pytest.approx({"r_high": 50.0, "r_low": 200.0, "r_sd": 400.0}, rel=1e-9)


@pytest.mark.parametrize("values", [
    switch_values(current=20e-6),
    switch_values(discharge=-102e-6),
    switch_values(high=-5.0),
    switch_values(short=3000.0),
])
def test_switch_resistances_switch_not_on_fails(values):
    with pytest.raises(trim.MeasurementError):
        model.switch_resistances(values)


def test_switch_resistances_missing_value_fails():
    values = switch_values()
    del values["dis"]["ret_v"]
    with pytest.raises(KeyError):
        model.switch_resistances(values)


def test_switch_circuit_moves_from_idle_to_each_pattern():
    lines = model.switch_circuit()
    assert model.SWITCH_PATTERNS == {"cath": {"hs2", "ls1"}, "dis": {"hs1", "sd", "dump"}}
    for copy, on in model.SWITCH_PATTERNS.items():
        for pin in model.BRIDGE_PINS:
            before = "{vddl}" if pin in model.SWITCH_IDLE[copy] else "0"
            after = "{vddl}" if pin in on else "0"
            source = [line for line in lines if line.startswith(f"V{copy}_{pin} ")]
            if before == after:
                assert not source
                assert f"R{copy}_{pin} {copy}_{pin} {after.strip('{}')} 1k" in lines
                continue
            points = pwl_levels(source[0])
            assert points[0] == (0.0, before) and points[-1][1] == after
            assert points[-1][0] == pytest.approx(model.SWITCH_START_S + model.EDGE_S)


def test_final_values_average_the_end():
    rows = [[time * 1e-6, 3.3, time * 1e-6, 100e-6 + time * 1e-9] for time in range(11)]
    found = model.final_values(rows, ["vdd_v", "current_a"], 2e-6)
    assert found["vdd_v"] == pytest.approx(3.3)
    assert found["current_a"] == pytest.approx(100e-6 + 9e-9)


@pytest.mark.parametrize("rows", [[[0.0, 3.3, 0.0]], [[0.0, 3.3, 0.0, 1e-4]]])
def test_final_values_short_or_garbled_fails(rows):
    with pytest.raises(trim.MeasurementError):
        model.final_values(rows, ["vdd_v", "current_a"], 2e-6)


# Phase charge

def rectangle(current=105e-6, rise=116e-6, fall=166e-6, stop=172e-6, step=0.37e-6):
    samples = []
    time = 0.0
    while time <= stop:
        samples.append((time, current if rise <= time < fall else 0.0))
        time += step
    return samples


def test_phase_charge_known_answer():
    # the edges fall between samples, so the answer holds to one sample of each edge
    charge = model.phase_charge(rectangle(), 115e-6, 171e-6)
    assert charge == pytest.approx(105e-6 * 50e-6, rel=0.01)


def test_phase_charge_interpolates_at_the_window():
    samples = [(0.0, 0.0), (1e-6, 2e-6), (2e-6, 2e-6)]
    assert model.phase_charge(samples, 0.5e-6, 1.5e-6) == pytest.approx(1.75e-12, rel=1e-12)


def test_phase_charge_keeps_the_sign():
    samples = [(time, -current) for time, current in rectangle()]
    assert model.phase_charge(samples, 115e-6, 171e-6) < 0


@pytest.mark.parametrize("window", [(171e-6, 115e-6), (115e-6, 173e-6), (-1e-6, 10e-6)])
def test_phase_charge_bad_window_fails(window):
    with pytest.raises(trim.MeasurementError):
        model.phase_charge(rectangle(), *window)


def test_phase_events_follow_the_sequencer():
    events, (start, end) = model.phase_events()
    times = [time for time, _ in events]
    assert times == sorted(times) and times[0] == 0.0
    assert set(events[0][1]) == {"en", "phase", "msw", "nsw"} | set(model.BRIDGE_PINS)
    when = {}
    for time, changes in events[1:]:
        for pin, level in changes.items():
            when.setdefault((pin, level), time)
    rise, fall = when[("phase", 1)], when[("phase", 0)]
    assert fall - rise == pytest.approx(model.PHASE_CLOCKS * model.CLOCK_S)
    assert rise - when[("en", 1)] == pytest.approx(model.ARM_CLOCKS * model.CLOCK_S)
    # the bridge moves half a clock before the phase starts and half a clock after it ends
    assert rise - when[("ls1", 1)] == pytest.approx(model.CLOCK_S / 2)
    assert when[("ls1", 0)] - fall == pytest.approx(model.CLOCK_S / 2)
    assert when[("dump", 0)] == when[("ls1", 1)]
    assert when[("hs1", 0)] < when[("ls1", 1)] and ("hs2", 0) not in when
    assert start == pytest.approx(rise - model.CLOCK_S)
    assert end == pytest.approx(fall + model.INTERPHASE_CLOCKS * model.CLOCK_S / 2)


def pwl_levels(line):
    words = line[line.index("pwl(") + 4:-1].split()
    return [(float(words[index]), words[index + 1]) for index in range(0, len(words), 2)]


def test_phase_circuit_drives_the_events():
    events, _ = model.phase_events()
    lines = model.phase_circuit(events)
    state = {}
    for index, (time, changes) in enumerate(events):
        state.update(changes)
        middle = (time + events[index + 1][0]) / 2 if index + 1 < len(events) else time + 1e-6
        pins = {"en": state["en"], "phase": state["phase"], "hs1": state["hs1"],
                "hs2": state["hs2"], "ls1": state["ls1"], "ls2": state["ls2"], "sd": state["sd"],
                "dump": state["dump"]}
        pins.update({f"ms{bit}": state["msw"] >> bit & 1 for bit in range(3)})
        pins.update({f"n{bit}": state["nsw"] >> bit & 1 for bit in range(4)})
        for pin, level in pins.items():
            source = [line for line in lines if line.startswith(f"V{pin} ")]
            if not source:
                assert f"R{pin} {pin} {'vddl' if level else '0'} 1k" in lines
                continue
            points = pwl_levels(source[0])
            assert [point for point, _ in points] == sorted(point for point, _ in points)
            if middle > model.RAMP_S:
                value = [value for point, value in points if point <= middle][-1]
                assert value == ("{vddl}" if level else "0"), (pin, index)


def test_schedule_file_lists_the_window_and_every_event(tmp_path):
    events, window = model.phase_events()
    path = tmp_path / "schedule.txt"
    model.schedule_file(path, events, window)
    lines = path.read_text().splitlines()
    assert lines[0] == f"window {window[0] * 1e9:.3f} {window[1] * 1e9:.3f}"
    assert len(lines) == len(events) + 1
    first = lines[1].split()
    assert first[:2] == ["event", "0.000"] and first[2:] == ["0", "0", "0", "0", "1", "1", "0",
                                                            "0", "1", "1"]
    during = [line.split() for line in lines[1:] if line.split()[3] == "1"]
    assert during and during[0][2:] == ["1", "1", "7", "15", "0", "1", "1", "0", "0", "0"]


# Files

def test_read_columns_known_rows(tmp_path):
    path = tmp_path / "walk.txt"
    path.write_text(" 0.000000e+00  1.050000e-04 \n\n 1.000000e-06  5.000000e-07 \n")
    assert model.read_columns(path) == [[0.0, 105e-6], [1e-6, 0.5e-6]]


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_read_columns_empty_file_fails(tmp_path, text):
    path = tmp_path / "walk.txt"
    path.write_text(text)
    with pytest.raises(trim.MeasurementError):
        model.read_columns(path)


def test_read_columns_unreadable_line_fails(tmp_path):
    path = tmp_path / "walk.txt"
    path.write_text(" 0.0 1.05e-04\n 1.0e-06 1.05e-0x4\n")
    with pytest.raises(trim.MeasurementError):
        model.read_columns(path)


@pytest.mark.parametrize("text", [
    "* corner\n.param vdd=3.6\n.param vddl=1.32\n",
    "* corner\n.PARAM VDDL = 1.32\n.param vdd = 3.6\n",
])
def test_supply_level_tells_vdd_from_vddl(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert model.supply_level(header, "vdd") == pytest.approx(3.6)
    assert model.supply_level(header, "vddl") == pytest.approx(1.32)


def test_supply_level_missing_parameter_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n.param vddl=1.32\n")
    with pytest.raises(trim.MeasurementError):
        model.supply_level(header, "vdd")


# Pins and schedule

def test_levels_known_codes():
    pins = model.levels(0b10110, 0b0101, 0b011)
    assert [pins[f"t{bit}"] for bit in range(5)] == [False, True, True, False, True]
    assert [pins[f"n{bit}"] for bit in range(4)] == [True, False, True, False]
    assert [pins[f"ms{bit}"] for bit in range(3)] == [True, True, False]


def test_schedule_measures_each_bit_alone():
    steps = {name: (code, ncode, mcode) for name, code, ncode, mcode in model.schedule()}
    assert len(steps) == len(model.schedule())
    assert steps["full_scale"] == steps["full_scale_again"] == (16, 15, 7)
    for code in (17, 18, 20, 24, 4):
        assert steps[f"trim_{code}"] == (code, 15, 7)
    for code in (0, 31):
        assert steps[f"trim_check_{code}"] == (code, 15, 7)
    for bit in range(4):
        assert steps[f"n_bit_{bit}"] == (16, 1 << bit, 7)
    for bit in range(3):
        assert steps[f"m_bit_{bit}"] == (16, 15, 1 << bit)
    assert steps["n_pair"] == (16, 3, 7)
    assert steps["m_pair"] == (16, 15, 3)
    assert steps["unit"] == (16, 1, 1)


def test_pin_sources_follow_the_schedule():
    steps = [("a", 0b10110, 0b0101, 0b011), ("b", 0b01001, 0b1010, 0b100), ("c", 31, 15, 7)]
    lines = model.pin_sources(steps)
    assert len(lines) == 2 * len(model.PINS)
    for pin in model.PINS:
        assert f"R{pin} {pin} {pin}_drive 1k" in lines
        source = next(line for line in lines if line.startswith(f"V{pin} "))
        words = source[source.index("pwl(") + 4:-1].split()
        points = [(float(words[index]), words[index + 1]) for index in range(0, len(words), 2)]
        times = [time for time, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times)
        for index, (_, code, ncode, mcode) in enumerate(steps):
            expected = "{vddl}" if model.levels(code, ncode, mcode)[pin] else "0"
            middle = (index + 0.5) * model.SEGMENT_S
            level = [value for time, value in points if time <= middle][-1]
            assert level == expected, (pin, index)


# The model in Icarus

def model_parameters(path, **changes):
    values = {"unit_gain": 1.0, "n_offset": 0.0, "sink_leak": 0.0, "lambda": 0.0, "v_sat": 0.1,
              "tau_on": 5e-9, "tau_off": 5e-9, "r_high": 100.0, "r_low": 100.0, "r_sd": 300.0}
    values.update({f"n_weight_{bit}": float(1 << bit) for bit in range(4)})
    values.update({f"m_weight_{bit}": float(1 << bit) for bit in range(3)})
    values.update({f"trim_step_{bit}": 0.01 * (1 << bit) for bit in range(5)})
    values.update(changes)
    model.write_parameters(path, values, "test")
    return path


def test_model_compared_points_known_answer(tmp_path):
    print("model: static points of an ideal block in Icarus")
    output = model.run_model(tmp_path, model_parameters(tmp_path / "ideal.params", **{
        "lambda": 0.02}))
    figures = {name: trim.read_figure(output, name) for name in (
        "fs_model_ua", "fs_trim_low_model_ua", "fs_trim_high_model_ua", "fs_sink_low_model_ua",
        "fs_sink_high_model_ua")}
    assert figures == pytest.approx({
        "fs_model_ua": 105.0, "fs_trim_low_model_ua": 88.2, "fs_trim_high_model_ua": 120.75,
        "fs_sink_low_model_ua": 105.0 * (1 - 0.02 * 1.2),
        "fs_sink_high_model_ua": 105.0 * (1 - 0.02 * 0.5)}, rel=1e-6)
    with pytest.raises(trim.MeasurementError):
        trim.read_figure(output, "q_phase_model_nc")


def test_model_phase_charge_known_answer(tmp_path):
    print("model: one phase of an ideal block in Icarus")
    events, window = model.phase_events()
    model.schedule_file(tmp_path / "schedule.txt", events, window)
    output = model.run_model(tmp_path, model_parameters(tmp_path / "ideal.params"),
                             phase_schedule=tmp_path / "schedule.txt")
    assert trim.read_figure(output, "q_phase_model_nc") == pytest.approx(5.25, rel=2e-4)


@pytest.mark.parametrize("text", ["", "event 0 1 0 0 0 1 1 0 0 1 1\n",
                                  "window 0 1000\nevent 0 1 0 0 0 1 1 0\n"])
def test_model_garbled_schedule_fails(tmp_path, text):
    (tmp_path / "schedule.txt").write_text(text)
    with pytest.raises(trim.MeasurementError):
        model.run_model(tmp_path, model_parameters(tmp_path / "ideal.params"),
                        phase_schedule=tmp_path / "schedule.txt")


def test_model_without_switch_resistance_fails(tmp_path):
    path = model_parameters(tmp_path / "ideal.params")
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("r_sd")) + "\n")
    with pytest.raises(trim.MeasurementError):
        model.run_model(tmp_path, path)


def test_point_figures_name_each_point_apart():
    names = [model.point_figure("full_scale"), model.point_figure("phase"),
             model.point_figure("trim", 0), model.point_figure("trim", 31),
             model.point_figure("sink", 0.3), model.point_figure("sink", 1.0)]
    assert names == ["fs_agree_pct", "agree_phase_pct", "agree_trim_0_pct", "agree_trim_31_pct",
                     "agree_sink_300mv_pct", "agree_sink_1000mv_pct"]
    for name in names:
        assert trim.FIGURE.match(f"{name} = 0.05")


def test_point_figure_unknown_kind_fails():
    with pytest.raises(ValueError):
        model.point_figure("supply")
