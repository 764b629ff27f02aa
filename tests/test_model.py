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
    trim_codes = {model.NOMINAL_TRIM ^ (1 << bit): current[f"trim_bit_{bit}"]
                  for bit in range(trim.TRIM_BITS)}
    rout_pair = tuple(full_scale * (1.0 + LAMBDA * (sink - model.CHARACTERISATION_SINK))
                      for sink in model.ROUT_SINKS)
    values = model.parameters(current, trim_codes, compliance(full_scale), rout_pair,
                              (6.4e-9, 5.9e-9))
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
    assert values["v_sat"] == pytest.approx(KNEE, abs=0.011)
    assert (values["tau_on"], values["tau_off"]) == (6.4e-9, 5.9e-9)


def test_parameters_missing_current_fails():
    current = walk_currents()
    del current["m_pair"]
    with pytest.raises(KeyError):
        model.parameters(current, {}, [], (1e-4, 1e-4), (1e-9, 1e-9))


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
    for bit in range(5):
        assert steps[f"trim_bit_{bit}"] == (16 ^ (1 << bit), 15, 7)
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
