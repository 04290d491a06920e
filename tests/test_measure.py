from pathlib import Path

import numpy as np
import pytest

from radphase import measure

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def uneven_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square(rises, falls, slew=10 * PS, low=0.0, high=1.8):
    # linear edges centred on each time, so the mid-level crossing is exact
    corners = []
    for rise in rises:
        corners += [(rise - slew / 2, low), (rise + slew / 2, high)]
    for fall in falls:
        corners += [(fall - slew / 2, high), (fall + slew / 2, low)]
    corners.sort()
    start = corners[0][0] - slew
    stop = corners[-1][0] + slew
    t = [start] + [time for time, _ in corners] + [stop]
    v = [corners[0][1]] + [value for _, value in corners] + [corners[-1][1]]
    return np.array(t), np.array(v)


def modulated(t, f_carrier, f_ref, low_dbc, high_dbc):
    low = 10 ** (low_dbc / 20)
    high = 10 ** (high_dbc / 20)
    return (np.cos(2 * np.pi * f_carrier * t)
            + low * np.cos(2 * np.pi * (f_carrier - f_ref) * t + 0.3)
            + high * np.cos(2 * np.pi * (f_carrier + f_ref) * t + 1.1))


# read_wrdata

def test_read_ngspice_file():
    # ngspice wrdata of v(in) v(out) i(v1), pulse(0 1.8 1n 50p 50p 4.95n 10n) into 1k and 1p, tran 0.5n 20n
    t, (vin, vout, current) = measure.read_wrdata(CASES / "rc_pulse.txt")
    assert t.size == vin.size == vout.size == current.size == 102
    assert t[0] == 0 and t[-1] == pytest.approx(20 * NS)
    assert vin.max() == pytest.approx(1.8)
    assert current.min() < 0 < vout.max()

    assert measure.crossings(t, vin, 0.9, "rise") == pytest.approx([1.025 * NS, 11.025 * NS], abs=1 * PS)
    assert measure.crossings(t, vin, 0.9, "fall") == pytest.approx([6.025 * NS, 16.025 * NS], abs=1 * PS)

    # rc of 1 ns reaches half swing about ln 2 tau after the input edge
    delay = measure.crossings(t, vout, 0.9, "rise")[0] - 1.025 * NS
    assert delay == pytest.approx(np.log(2) * NS, abs=30 * PS)


def test_read_skips_blank_lines():
    t, (first, second) = measure.read_wrdata(CASES / "blank_lines.txt")
    assert t == pytest.approx([0, 1 * NS, 2 * NS])
    assert first == pytest.approx([0, 0.5, 0.9])
    assert second == pytest.approx([1.0, 1.2, 1.4])


@pytest.mark.parametrize("name", [
    "missing.txt", "empty.txt", "blank.txt", "garbled.txt", "ragged.txt", "one_row.txt",
    "odd_columns.txt", "x_mismatch.txt", "not_finite.txt", "x_backwards.txt",
])
def test_read_rejects(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


def test_read_rejects_directory():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES)


# crossings

def test_crossings_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(t, v, 0.5, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])
    assert measure.crossings(t, v, 1.5) == pytest.approx([0.75, 2.75])


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert measure.crossings(t, v, 1.0, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([3.0])


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 0.5, 0.7], 1.0, "rise"),
    ([0, 1, 2], [0, 2, 3], 1.0, "fall"),
    ([0, 1, 2], [0, 2, 0], 1.0, "up"),
    ([0, 1, 2], [0, 2], 1.0, "rise"),
    ([0, 1, 2], [0, np.nan, 0], 1.0, "rise"),
    ([0, 2, 1], [0, 2, 0], 1.0, "rise"),
    ([0], [0], 1.0, "rise"),
    ([], [], 1.0, "rise"),
    ([0, 1, 2], [0, 2, 0], np.nan, "rise"),
])
def test_crossings_rejects(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


# periods and frequency

def test_periods():
    assert measure.periods([0.0, 1.0, 3.0]) == pytest.approx([1.0, 2.0])
    for edges in ([], [1.0], [0.0, 2.0, 1.0], [0.0, np.inf]):
        with pytest.raises(ValueError):
            measure.periods(edges)


def test_frequency_of_sine():
    t = uneven_grid(40 * NS, 20 * PS)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 425e6 * t + 0.4)
    assert measure.frequency(t, v, 0.9) == pytest.approx(425e6, rel=1e-4)


def test_frequency_needs_two_rises():
    t = np.linspace(0, 1.0 * NS, 200)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.5)


# phase errors and settling

def test_phase_errors_sign_and_size():
    ref = np.arange(10) * 20 * NS
    offsets = np.array([300, -200, 150, -100, 50, -20, 10, 0, 5, -5]) * PS
    errors = measure.phase_errors(ref, ref + offsets)
    assert errors == pytest.approx(offsets, abs=1e-3 * PS)


def test_phase_errors_picks_nearest_edge():
    ref = np.arange(10) * 20 * NS
    assert measure.phase_errors(ref, ref + 8 * NS) == pytest.approx(np.full(10, 8 * NS))
    assert measure.phase_errors(ref, ref + 12 * NS) == pytest.approx(np.full(9, -8 * NS))


def test_phase_errors_skips_ref_outside_fb():
    ref = np.arange(20) * 20 * NS
    fb = ref[5:10] + 100 * PS
    errors = measure.phase_errors(ref, fb)
    assert errors == pytest.approx(np.full(5, 100 * PS))


@pytest.mark.parametrize("ref, fb", [
    ([0.0], [0.0, 20 * NS]),
    ([0.0, 20 * NS], [0.0]),
    ([], []),
    ([0.0, 20 * NS], [1 * NS, 1 * NS]),
    (np.arange(5) * 20 * NS, np.arange(5) * 20 * NS + 500 * NS),
])
def test_phase_errors_rejects(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


@pytest.mark.parametrize("first, second", [(4, -2), (-2, 4), (-4, 2), (2, -4)])
def test_settle_error_both_orders(first, second):
    errors = np.concatenate((np.linspace(2 * NS, 0, 30), np.full(20, 30 * PS)))
    errors[35] += first * PS
    errors[45] += second * PS
    mean_shift = (first + second) / 20
    expected = max(abs(first - mean_shift), abs(second - mean_shift)) * PS
    assert measure.settle_error(errors) == pytest.approx(expected, rel=1e-6)


def test_settle_error_cycles():
    errors = np.zeros(40)
    errors[25] = 10 * PS
    assert measure.settle_error(errors, cycles=10) == pytest.approx(0)
    assert measure.settle_error(errors, cycles=15) == pytest.approx(10 * PS * 14 / 15)


@pytest.mark.parametrize("errors, cycles", [
    (np.zeros(19), 20),
    ([], 20),
    (np.zeros(30), 1),
    (np.zeros(30), 2.5),
    (np.r_[np.zeros(29), np.nan], 20),
])
def test_settle_error_rejects(errors, cycles):
    with pytest.raises(ValueError):
        measure.settle_error(errors, cycles)


# power

def test_average_power_constant():
    t = uneven_grid(100 * NS, 50 * PS)
    current = np.full(t.size, 5e-3)
    assert measure.average_power(t, current, 1.8, 10 * NS, 90 * NS) == pytest.approx(9e-3)


def test_average_power_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    current = np.array([0.0, 2.0, 0.0, 2.0, 0.0]) * 1e-3
    assert measure.average_power(t, current, 1.8, 0.5 * NS, 1.5 * NS) == pytest.approx(2.7e-3)
    assert measure.average_power(t, current, 1.8, 0 * NS, 4 * NS) == pytest.approx(1.8e-3)


def test_average_power_supply_trace():
    t = np.linspace(0, 10 * NS, 1001)
    vdd = np.where(t < 5 * NS, 1.8, 1.7)
    current = np.where(t < 5 * NS, 2e-3, 4e-3)
    assert measure.average_power(t, current, vdd, 1 * NS, 4 * NS) == pytest.approx(3.6e-3)
    assert measure.average_power(t, current, vdd, 6 * NS, 9 * NS) == pytest.approx(6.8e-3)


@pytest.mark.parametrize("current, vdd, start, stop", [
    (-5e-3, 1.8, 1 * NS, 9 * NS),
    (0.0, 1.8, 1 * NS, 9 * NS),
    (5e-3, 1.8, 9 * NS, 1 * NS),
    (5e-3, 1.8, 1 * NS, 11 * NS),
    (5e-3, 1.8, -1 * NS, 9 * NS),
    (5e-3, np.nan, 1 * NS, 9 * NS),
    (5e-3, np.full(7, 1.8), 1 * NS, 9 * NS),
])
def test_average_power_rejects(current, vdd, start, stop):
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(t.size, current), vdd, start, stop)


def test_average_power_rejects_short_current():
    with pytest.raises(ValueError):
        measure.average_power([0, 1, 2], [1, 1], 1.8, 0, 2)


# reference spur

def test_spur_phase_modulated_square():
    f_carrier, f_ref = 800e6, 50e6
    beta = 2 * 10 ** (-40 / 20)
    t = uneven_grid(413 * NS, 25 * PS)
    phase = 2 * np.pi * f_carrier * t + beta * np.sin(2 * np.pi * f_ref * t)
    v = 0.9 + 0.9 * np.tanh(4 * np.sin(phase))
    assert measure.spur_dbc(t, v, f_carrier, f_ref) == pytest.approx(-40, abs=1)


@pytest.mark.parametrize("low, high", [(-38, -45), (-45, -41)])
def test_spur_picks_larger_sideband(low, high):
    f_carrier, f_ref = 800e6, 50e6
    t = 3.3 * NS + uneven_grid(427 * NS, 25 * PS, seed=2)
    v = modulated(t, f_carrier, f_ref, low, high)
    assert measure.spur_dbc(t, v, f_carrier, f_ref) == pytest.approx(max(low, high), abs=1)


def test_spur_uses_f_ref():
    f_carrier, f_ref = 800e6, 50e6
    t = uneven_grid(400 * NS, 25 * PS)
    v = modulated(t, f_carrier, f_ref, -60, -60) + 10 ** (-30 / 20) * np.cos(2 * np.pi * 850e6 * t)
    assert measure.spur_dbc(t, v, f_carrier, f_ref) == pytest.approx(-30, abs=1)
    assert measure.spur_dbc(t, v, f_carrier, 25e6) < -50


@pytest.mark.parametrize("stop, step, f_carrier, f_ref", [
    (120 * NS, 25 * PS, 800e6, 50e6),
    (400 * NS, 25 * PS, 400e6, 50e6),
    (400 * NS, 25 * PS, 800e6, 800e6),
    (400 * NS, 25 * PS, 800e6, -50e6),
    (400 * NS, 300 * PS, 800e6, 50e6),
])
def test_spur_rejects(stop, step, f_carrier, f_ref):
    t = uneven_grid(stop, step)
    v = modulated(t, 800e6, 50e6, -40, -40)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, f_carrier, f_ref)


# duty cycle and phase spacing

@pytest.mark.parametrize("duties", [(47, 50, 53), (53, 50, 47), (50, 53, 47)])
def test_duty_cycle_min_max(duties):
    period = 1.25 * NS
    rises = np.arange(len(duties) + 1) * period
    falls = rises[:-1] + np.array(duties) / 100 * period
    t, v = square(rises, falls)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx((47, 53), abs=1e-6)


def test_duty_cycle_of_inverted_phase():
    period = 1.25 * NS
    rises = np.arange(5) * period
    t, v = square(rises, rises[:-1] + 0.45 * period)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx((45, 45))
    low, high = measure.duty_cycle(t, 1.8 - v, 0.9)
    assert low == pytest.approx(55) and high == pytest.approx(55)


def test_duty_cycle_rejects():
    t, v = square([0.0], [0.6 * NS])
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.9)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 2.5)


def phase_edges(period, cycles=6):
    return [np.arange(cycles) * period + index * period / 8 for index in range(8)]


def test_spacing_ideal():
    period = 1.25 * NS
    assert measure.spacing_error(phase_edges(period), period) == pytest.approx(0, abs=1e-3 * PS)


@pytest.mark.parametrize("early, late", [(5, -3), (-3, 5), (-5, 3), (3, -5)])
def test_spacing_largest_deviation(early, late):
    period = 1.25 * NS
    edges = phase_edges(period)
    edges[2] = edges[2] + early * PS
    edges[6] = edges[6] + late * PS
    assert measure.spacing_error(edges, period) == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_spacing_single_cycle_and_wrap():
    period = 1.25 * NS
    edges = phase_edges(period)
    edges[7][4] += 4 * PS
    assert measure.spacing_error(edges, period) == pytest.approx(4 * PS, abs=1e-3 * PS)

    # a ramp of 4/7 ps a phase leaves the whole -4 ps on the ph7 to ph0 spacing
    edges = [edges + index * 4 / 7 * PS for index, edges in enumerate(phase_edges(period))]
    assert measure.spacing_error(edges, period) == pytest.approx(4 * PS, abs=1e-3 * PS)


def test_spacing_swapped_phases():
    period = 1.25 * NS
    edges = phase_edges(period)
    edges[3], edges[4] = edges[4], edges[3]
    assert measure.spacing_error(edges, period) == pytest.approx(0.75 * period)


def test_spacing_rejects():
    period = 1.25 * NS
    with pytest.raises(ValueError):
        measure.spacing_error(phase_edges(period)[:7], period)
    with pytest.raises(ValueError):
        measure.spacing_error(phase_edges(period), 2 * period)
    with pytest.raises(ValueError):
        measure.spacing_error(phase_edges(period), 0)
    edges = phase_edges(period)
    edges[5] = edges[5][:1]
    with pytest.raises(ValueError):
        measure.spacing_error(edges, period)
