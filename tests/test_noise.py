import dataclasses
import math

import numpy as np
import pytest

from radphase import blocks, model, noise
from radphase.loopbench import BenchError

F0 = 800e6
PERIOD = 1.0 / F0


def ring_isf(x):
    return 0.15 + 0.8 * np.sin(x + 0.4) - 0.2 * np.cos(2 * x)


def kicked_edges(gamma, charge, q_max, kicks=20, cycles=4, lead=3, disturb=3e-12, drift=0.0):
    """Rising edges of a noiseless ring kicked once every `cycles` periods at evenly spread phases.

    drift makes the period settle from (1 + drift) PERIOD towards PERIOD over about 50 cycles.
    """
    phases = 2 * math.pi * (np.arange(kicks) + 0.37) / kicks
    count = lead + cycles * kicks + cycles
    periods = PERIOD * (1 + drift * np.exp(-np.arange(count) / 50.0))
    edges = 2e-9 + np.concatenate([[0.0], np.cumsum(periods[:-1])])
    kick_times = []
    for k in range(kicks):
        # the kick lands at its phase after the edge as already moved by earlier kicks
        time = edges[lead + cycles * k] + phases[k] / (2 * math.pi) * periods[lead + cycles * k]
        kick_times.append(time)
        edges[edges > time] -= gamma(phases[k]) * charge / q_max / (2 * math.pi) * periods[lead + cycles * k]
    # the swing recovers over the first edges after a kick
    for time in kick_times:
        after = np.nonzero(edges > time)[0][:2]
        edges[after] += disturb * np.array([1.0, -0.5])
    return edges, np.array(kick_times), phases


def test_isf_is_recovered_from_phase_shifts():
    q_max = 250e-15
    charge = 2.5e-15
    edges, kick_times, phases = kicked_edges(ring_isf, charge, q_max)
    shifts, found_phases, period = noise.phase_shifts(edges, kick_times, PERIOD * 1.001)
    gamma = noise.isf_samples(shifts, charge, q_max)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found_phases == pytest.approx(phases, abs=1e-9)
    assert gamma == pytest.approx(ring_isf(phases), abs=1e-6)


def test_isf_is_recovered_while_the_period_settles():
    q_max = 250e-15
    charge = 2.5e-15
    edges, kick_times, phases = kicked_edges(ring_isf, charge, q_max, drift=0.01)
    shifts, found_phases, _ = noise.phase_shifts(edges, kick_times, PERIOD)
    gamma = noise.isf_samples(shifts, charge, q_max)
    assert found_phases == pytest.approx(phases, abs=0.01)
    assert gamma == pytest.approx(ring_isf(phases), abs=0.005)
    assert np.mean(gamma) == pytest.approx(np.mean(ring_isf(phases)), abs=0.001)


def test_isf_from_kicks_of_alternating_sign():
    q_max = 250e-15
    charges = 2.5e-15 * (1 - 2 * (np.arange(20) % 2))
    phases = 2 * math.pi * (np.arange(20) + 0.37) / 20
    shifts = ring_isf(phases) * charges / q_max
    assert noise.isf_samples(shifts, charges, q_max) == pytest.approx(ring_isf(phases))


def test_isf_sign_follows_the_charge():
    q_max = 250e-15
    edges, kick_times, phases = kicked_edges(ring_isf, -2.5e-15, q_max)
    shifts, _, _ = noise.phase_shifts(edges, kick_times, PERIOD)
    assert noise.isf_samples(shifts, -2.5e-15, q_max) == pytest.approx(ring_isf(phases), abs=1e-6)
    assert noise.isf_samples(shifts, 2.5e-15, q_max) == pytest.approx(-ring_isf(phases), abs=1e-6)


def test_isf_fourier_fit_gives_rms_and_mean():
    phases = 2 * math.pi * (np.arange(24) + 0.37) / 24
    fitted = noise.fourier_fit(phases, ring_isf(phases), 6)
    x = np.linspace(0, 2 * math.pi, 1000, endpoint=False)
    assert np.mean(fitted(x)) == pytest.approx(0.15, abs=1e-9)
    assert math.sqrt(np.mean(fitted(x) ** 2)) == pytest.approx(math.sqrt(0.15**2 + 0.8**2 / 2 + 0.2**2 / 2), rel=1e-9)


def test_lost_cycle_and_missing_kicks_fail():
    edges, kick_times, _ = kicked_edges(ring_isf, 2.5e-15, 250e-15)
    with pytest.raises(BenchError):
        noise.phase_shifts(np.delete(edges, 30), kick_times, PERIOD)
    with pytest.raises(BenchError):
        noise.phase_shifts(edges, [], PERIOD)
    with pytest.raises(BenchError):
        noise.phase_shifts(edges, kick_times[::-1], PERIOD)
    garbled = edges.copy()
    garbled[10] = np.nan
    with pytest.raises(BenchError):
        noise.phase_shifts(garbled, kick_times, PERIOD)
    with pytest.raises(BenchError):
        noise.isf_samples([0.01], 0.0, 250e-15)
    with pytest.raises(ValueError):
        noise.isf_samples([0.01], 1e-15, 0.0)


def test_kicks_too_close_fail():
    edges, kick_times, _ = kicked_edges(ring_isf, 2.5e-15, 250e-15, cycles=2)
    with pytest.raises(BenchError):
        noise.phase_shifts(edges, kick_times, PERIOD)


def test_white_noise_through_known_isf_matches_closed_form():
    # Gamma = cos x + 0.5 and S_w(x) = S0 (1 + cos x): the cycle mean of Gamma^2 S_w is 1.25 S0
    density = 4e-24
    q_max = 200e-15
    gamma_rms, _, white_mean, _ = noise.effective_gammas(
        lambda x: np.cos(x) + 0.5, lambda x: density * (1 + np.cos(x)), lambda x: 0 * x
    )
    assert white_mean == pytest.approx(density)
    assert gamma_rms**2 == pytest.approx(1.25, rel=1e-9)
    offset = 1e6
    expected = 1.25 * density / (2 * q_max**2 * (2 * math.pi * offset) ** 2)
    assert noise.white_phase_noise(offset, gamma_rms, white_mean, q_max) == pytest.approx(expected, rel=1e-9)


def test_white_noise_closed_form_against_a_time_domain_walk():
    # phase walk of white current noise through Gamma(x) alpha(x), integrated sample by sample
    rng = np.random.default_rng(7)
    q_max = 100e-15
    density = 1e-22
    steps_per_cycle = 64
    cycles = 400
    runs = 400
    dt = PERIOD / steps_per_cycle
    x = 2 * math.pi * np.arange(steps_per_cycle * cycles) / steps_per_cycle
    weight = ring_isf(x) * np.sqrt(1 + 0.5 * np.cos(x))
    # single-sided density S gives a sample variance of S / (2 dt)
    currents = rng.standard_normal((runs, x.size)) * math.sqrt(density / (2 * dt))
    walk = (currents * weight).sum(axis=1) * dt / q_max
    measured = np.var(walk)

    gamma_rms, _, white_mean, _ = noise.effective_gammas(
        ring_isf, lambda y: density * (1 + 0.5 * np.cos(y)), lambda y: 0 * y
    )
    level = noise.white_phase_noise(1e6, gamma_rms, white_mean, q_max)
    # L = h / (2 f^2) for the walk's phase, whose variance over tau is 2 pi^2 h tau
    h = 2 * level * 1e6**2
    expected = 2 * math.pi**2 * h * cycles * PERIOD
    assert measured == pytest.approx(expected, rel=0.15)


def test_flicker_through_known_isf_matches_closed_form():
    # Gamma = 0.2 + cos x and K(x) = K0 (1 + cos x)^2: Gamma_dc sqrt(K) = 0.7 sqrt(K0), mean K = 1.5 K0
    k0 = 3e-18
    q_max = 200e-15
    _, gamma_dc, _, flicker_mean = noise.effective_gammas(
        lambda x: 0.2 + np.cos(x), lambda x: 1e-24 + 0 * x, lambda x: k0 * (1 + np.cos(x)) ** 2
    )
    assert flicker_mean == pytest.approx(1.5 * k0)
    assert gamma_dc == pytest.approx(0.7 / math.sqrt(1.5), rel=1e-9)
    offset = 100e3
    expected = 0.49 * k0 / offset / (2 * q_max**2 * (2 * math.pi * offset) ** 2)
    assert noise.flicker_phase_noise(offset, gamma_dc, flicker_mean, q_max) == pytest.approx(expected, rel=1e-9)


def test_negative_density_fails():
    with pytest.raises(BenchError):
        noise.effective_gammas(np.cos, lambda x: -1e-24 + 0 * x, lambda x: 0 * x)


def test_white_and_flicker_parts_are_fitted():
    frequency = np.geomspace(1e3, 1e8, 26)
    density = 2e-24 + 5e-18 / frequency
    white, flicker = noise.fit_white_flicker(frequency, density)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert flicker == pytest.approx(5e-18, rel=1e-6)


@pytest.mark.parametrize("density", [
    np.full(26, 1e-24) * np.r_[1, np.ones(25)] * 0,
    np.r_[np.nan, np.full(25, 1e-24)],
    np.r_[-1e-24, np.full(25, 1e-24)],
])
def test_garbled_spectrum_fails(density):
    with pytest.raises(BenchError):
        noise.fit_white_flicker(np.geomspace(1e3, 1e8, 26), density)


def test_short_spectrum_fails():
    with pytest.raises(BenchError):
        noise.fit_white_flicker([1e3, 1e6], [1e-24, 1e-24])


def first_order_curve(h, corner, frequency):
    # white FM h / f^2 in S_phi, high-passed by a first-order loop of corner frequency
    return 0.5 * h / (frequency**2 + corner**2)


def test_integrated_jitter_of_a_first_order_loop():
    h = 2 * 10 ** (-93 / 10) * (1e6) ** 2
    corner = 1.6e6
    frequency = np.geomspace(1e3, 400e6, 241)
    found = noise.integrated_jitter(frequency, first_order_curve(h, corner, frequency), F0)
    low, high = noise.JITTER_BAND
    variance = h / corner * (math.atan(high / corner) - math.atan(low / corner))
    assert found == pytest.approx(math.sqrt(variance) / (2 * math.pi * F0), rel=1e-3)


def test_curve_short_of_the_band_fails():
    frequency = np.geomspace(20e3, 400e6, 100)
    with pytest.raises(BenchError):
        noise.integrated_jitter(frequency, 1e-12 / frequency**2, F0)


def test_period_jitter_of_white_fm():
    h = 2 * 10 ** (-93 / 10) * (1e6) ** 2
    found = noise.accumulated_jitter(lambda f: h / f**2, F0, 1, low=1.0)
    # sigma^2 = kappa^2 T with L = f0^2 kappa^2 / f^2
    kappa2 = h / (2 * F0**2)
    assert found == pytest.approx(math.sqrt(kappa2 * PERIOD), rel=0.01)


def test_accumulated_jitter_grows_as_root_of_cycles_then_saturates_in_loop():
    h = 2 * 10 ** (-93 / 10) * (1e6) ** 2
    one = noise.accumulated_jitter(lambda f: h / f**2, F0, 1, low=1.0)
    hundred = noise.accumulated_jitter(lambda f: h / f**2, F0, 100, low=1.0)
    assert hundred / one == pytest.approx(10.0, rel=0.02)

    corner = 1.6e6
    tau = 200 * PERIOD
    found = noise.accumulated_jitter(lambda f: h / (f**2 + corner**2), F0, 200, low=1.0)
    variance = h * math.pi * (1 - math.exp(-2 * math.pi * corner * tau)) / corner
    assert found == pytest.approx(math.sqrt(variance) / (2 * math.pi * F0), rel=0.01)
    far = noise.accumulated_jitter(lambda f: h / (f**2 + corner**2), F0, 20000, low=1.0)
    assert far == pytest.approx(math.sqrt(h * math.pi / corner) / (2 * math.pi * F0), rel=0.02)


LOOP = model.LoopParameters(n=16, f_ref=50e6, i_cp=2e-6, k_v=4.6e9, c1=40e-12, df_prop=160e6)


def hand_loop_gain(f):
    s = 2j * math.pi * f
    return (LOOP.i_cp * LOOP.k_v / (LOOP.c1 * s**2) + LOOP.df_prop / s) / LOOP.n * np.exp(-s / (2 * LOOP.f_ref))


def test_loop_transfers():
    f = np.array([1e3, 1e6, 100e6])
    found = noise.loop_transfers(LOOP, f)
    gain = hand_loop_gain(f)
    assert found["oscillator"] == pytest.approx(1 / (1 + gain))
    assert found["reference"] == pytest.approx(gain / (1 + gain))
    # well inside the loop the main pump's noise sees the whole forward path
    assert abs(found["main_pump"][0]) == pytest.approx(1.0, rel=1e-3)
    assert abs(found["prop_pump"][0]) < 0.01
    assert abs(found["oscillator"][2]) == pytest.approx(1.0, rel=0.05)


def test_pump_noise_inside_the_loop():
    level = noise.pump_phase_noise(1.0, 1e-24, 2e-6, 16)
    assert level == pytest.approx(0.5 * (2 * math.pi * 16 / 2e-6) ** 2 * 1e-24)


def test_supply_jitter_against_closed_form():
    sensitivity = 300e6
    weak = model.LoopParameters(n=16, f_ref=50e6, i_cp=1e-15, k_v=1.0, c1=1.0, df_prop=1e-6)
    found, where = noise.supply_jitter(sensitivity, weak, F0)
    low = noise.RIPPLE_BAND[0]
    assert where == pytest.approx(low)
    assert found == pytest.approx(2 * sensitivity * 5e-3 / low / (2 * math.pi * F0), rel=1e-6)

    found, where = noise.supply_jitter(-sensitivity, LOOP, F0)
    ripple = np.geomspace(*noise.RIPPLE_BAND, noise.RIPPLE_POINTS)
    expected = 2 * sensitivity * 5e-3 / ripple * np.abs(1 / (1 + hand_loop_gain(ripple))) / (2 * math.pi * F0)
    assert found == pytest.approx(expected.max(), rel=1e-9)
    assert where == pytest.approx(ripple[np.argmax(expected)])


WEAK = model.LoopParameters(n=16, f_ref=50e6, i_cp=1e-15, k_v=1.0, c1=1.0, df_prop=1e-6)
WEAK_N8 = model.LoopParameters(n=8, f_ref=50e6, i_cp=1e-15, k_v=1.0, c1=1.0, df_prop=1e-6)


def test_ripple_of_one_band_against_a_hand_figure():
    # 10 mV peak to peak is 5 mV of amplitude: 500 kHz of deviation, 5 rad at 100 kHz,
    # 1.989 ns peak to peak at 800 MHz with no loop to reduce it
    found = noise.ripple_figures({2: {"frequency": 800e6, "k_vdd": -100e6}}, {16: WEAK})
    assert found["supply_jitter_band2_pp_ps"] == pytest.approx(1989.4, rel=1e-4)
    assert found["supply_jitter_pp_ps"] == found["supply_jitter_band2_pp_ps"]
    assert found["supply_worst_band"] == 2
    assert found["supply_worst_mhz"] == pytest.approx(0.1)
    assert found["kvdd_band2_mhz_per_v"] == pytest.approx(-100.0)
    assert found["supply_n_band2"] == 16


def test_ripple_follows_sensitivity_and_the_bands_own_frequency():
    base = noise.ripple_figures({0: {"frequency": 800e6, "k_vdd": 100e6}}, {16: LOOP})["supply_jitter_pp_ps"]
    doubled = noise.ripple_figures({0: {"frequency": 800e6, "k_vdd": 200e6}}, {16: LOOP})["supply_jitter_pp_ps"]
    assert doubled == pytest.approx(2 * base, rel=1e-12)
    # the same loop at half the frequency: twice the time for the same phase
    slow = noise.ripple_figures({0: {"frequency": 400e6, "k_vdd": 100e6}}, {16: LOOP})["supply_jitter_pp_ps"]
    assert slow == pytest.approx(2 * base, rel=1e-12)


def test_worst_band_is_found_in_either_order():
    quiet = {"frequency": 700e6, "k_vdd": -80e6}
    loud = {"frequency": 450e6, "k_vdd": -150e6}
    loops = {16: LOOP, 8: dataclasses.replace(LOOP, n=8, k_v=LOOP.k_v / 2, df_prop=LOOP.df_prop / 2)}
    for bands in ({3: quiet, 6: loud}, {6: loud, 3: quiet}):
        found = noise.ripple_figures(bands, loops)
        assert found["supply_worst_band"] == 6
        assert found["supply_jitter_pp_ps"] == found["supply_jitter_band6_pp_ps"]
        assert found["supply_jitter_band6_pp_ps"] > found["supply_jitter_band3_pp_ps"]
        assert (found["supply_n_band3"], found["supply_n_band6"]) == (16, 8)
    for bands in ({3: loud, 6: quiet}, {6: quiet, 3: loud}):
        assert noise.ripple_figures(bands, loops)["supply_worst_band"] == 3
    # equal figures go to the lower band
    assert noise.ripple_figures({5: quiet, 4: quiet}, loops)["supply_worst_band"] == 4


def test_each_band_takes_the_nearest_ratio():
    loops = {16: WEAK, 8: WEAK_N8}
    assert noise.band_loop(732e6, loops).n == 16
    assert noise.band_loop(580e6, loops).n == 16
    assert noise.band_loop(550e6, loops).n == 8
    assert noise.band_loop(302e6, loops).n == 8
    with pytest.raises(BenchError):
        noise.band_loop(500e6, {})


@pytest.mark.parametrize("point", [
    {"frequency": 800e6, "k_vdd": float("nan")},
    {"frequency": 0.0, "k_vdd": -100e6},
    {"frequency": -800e6, "k_vdd": -100e6},
    {"frequency": 800e6},
    {"frequency": "8.0e8x", "k_vdd": -100e6},
    None,
])
def test_garbled_band_sensitivity_fails(point):
    with pytest.raises(BenchError):
        noise.ripple_figures({0: {"frequency": 700e6, "k_vdd": -90e6}, 1: point}, {16: WEAK})


def test_no_band_or_no_loop_fails():
    with pytest.raises(BenchError):
        noise.ripple_figures({}, {16: WEAK})
    with pytest.raises(BenchError):
        noise.ripple_figures({0: {"frequency": 700e6, "k_vdd": -90e6}}, {})


def test_band_sensitivity_from_the_supply_runs():
    values = {"f_b0_up": 731e6, "f_b0_down": 741e6, "f_b1_up": 600e6, "f_b1_down": 606e6}
    found = noise.band_sensitivities(values, [0, 1], {0: 732.6e6, 1: 605.6e6})
    assert found[0]["frequency"] == pytest.approx(736e6)
    assert found[0]["k_vdd"] == pytest.approx(-100e6)
    assert found[1]["k_vdd"] == pytest.approx(-60e6)


@pytest.mark.parametrize("values", [
    {"f_b0_up": 0.0, "f_b0_down": 741e6},
    {"f_b0_up": 731e6, "f_b0_down": -1.0},
    # a harmonic mode, far from the band grid's frequency
    {"f_b0_up": 2.19e9, "f_b0_down": 2.2e9},
])
def test_supply_run_without_a_steady_ring_fails(values):
    with pytest.raises(BenchError):
        noise.band_sensitivities(values, [0], {0: 732.6e6})


def test_band_supply_deck_runs_every_band_twice_for_equally_long():
    corner = blocks.Corner(name="tt", header="h", netlist="tests/cases/vco_flat.spice", folder=".", vdd=1.8,
                           window={"win_fast": 1.2, "win_mid": 1.0, "win_slow": 0.8})
    lines = noise.band_supply_deck(corner, [5, 6], {5: 361e6, 6: 328.3e6}).splitlines()
    assert ".options method=trap klu noopiter" in lines and "set num_threads=1" in lines
    assert next(line for line in lines if line.startswith(".ic ")).startswith(".ic v(s0p)=")
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 4
    stops = [float(lines[index].split()[2]) for index in runs]
    assert stops[0] == stops[1] and stops[2] == stops[3]
    # band 6 is b2 and b1 high, at each supply level with vctrl 1 V below it
    block = lines[runs[1] + 1:runs[2]]
    assert "alter vsupply dc = 1.85000" in block and "alter vctrl dc = 0.850000" in block
    assert "alter vb2 dc = 1.85000" in block and "alter vb1 dc = 1.85000" in block and "alter vb0 dc = 0.00000" in block
    assert 'echo "f_b6_up = $&f_run"' in lines[runs[2]:runs[3]]
    assert "meas tran t_first when v(s0p)=v(s0n) rise=4" in block
    assert "meas tran t_last when v(s0p)=v(s0n) rise=6" in block


def supply_corner():
    return blocks.Corner(name="tt", header="h", netlist="tests/cases/vco_flat.spice", folder=".", vdd=1.8,
                         window={"win_fast": 1.2, "win_mid": 1.0, "win_slow": 0.8})


def test_locked_point_supply_runs_take_100_steps_a_period_on_settled_edges():
    lines = noise.supply_deck(supply_corner(), [("vdd", 2, 0.9032, 800e6)]).splitlines()
    assert ".options method=trap klu noopiter" in lines
    assert next(line for line in lines if line.startswith(".ic ")).startswith(".ic v(s0p)=1.8000 v(s0n)=0.9032")
    runs = [line.split() for line in lines if line.startswith("tran ")]
    assert len(runs) == 2
    for _, step, stop, _, limit in runs:
        assert float(step) == pytest.approx(1 / 800e6 / 100, rel=1e-3) and float(limit) == float(step)
        # the window opens 10 ns after start, at edge 8, and the run stops half a period past edge 10
        assert float(stop) == pytest.approx(10.5 / 800e6, rel=1e-3)
    assert "meas tran t_first when v(s0p)=v(s0n) rise=8" in lines
    assert "meas tran t_last when v(s0p)=v(s0n) rise=10" in lines
    assert 'echo "f_vdd_up = $&f_run"' in lines and 'echo "f_vdd_down = $&f_run"' in lines
    # b1 high in band 2, at each supply level with vctrl held 0.8968 V below it
    assert lines.index("alter vsupply dc = 1.85000") < lines.index("alter vctrl dc = 0.953200")
    assert "alter vb1 dc = 1.75000" in lines and "alter vctrl dc = 0.853200" in lines


def test_supply_runs_save_the_ring_nodes_they_read():
    lines = noise.supply_deck(supply_corner(), [("vdd", 2, 0.9, 800e6)]).splitlines()
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    assert saved == ["v(s0p)", "v(s0n)"]
    assert lines.index(next(line for line in lines if line.startswith("save "))) < lines.index(
        next(line for line in lines if line.startswith("tran ")))


def test_kick_run_saves_what_it_writes(monkeypatch):
    decks = []

    def run_ngspice(corner, name, body, measures_may_fail=False):
        decks.append(body)
        raise BenchError("stop here")

    monkeypatch.setattr(noise, "run_ngspice", run_ngspice)
    with pytest.raises(BenchError):
        noise.kick_run(supply_corner(), 2, 0.9, 800e6)
    lines = decks[0].splitlines()
    assert ".options method=trap klu" in lines
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert saved == written and len(written) == len(noise.RING_NODES) + 2


def test_supply_window_opens_after_the_settling_time():
    assert noise.supply_edges(733e6) == (8, 8 + noise.SUPPLY_WINDOW)
    assert noise.supply_edges(302e6) == (4, 4 + noise.SUPPLY_WINDOW)
    assert noise.supply_edges(100e6) == (noise.SUPPLY_LEAST_EDGE, noise.SUPPLY_LEAST_EDGE + noise.SUPPLY_WINDOW)


def test_curves_file_round_trip(tmp_path):
    grid = np.geomspace(1e3, 400e6, 11)
    curves = {"ring": 1e-9 / (grid / 1e6) ** 2, "bias": 2e-9 / (grid / 1e6) ** 2}
    path = tmp_path / "phase_noise.txt"
    noise.write_curves(path, grid, curves)
    frequency, read = noise.read_curves(path)
    assert frequency == pytest.approx(grid)
    assert list(read) == ["ring", "bias", "total"]
    assert read["ring"][5] == pytest.approx(10 * math.log10(curves["ring"][5]), abs=1e-5)
    assert read["total"][5] == pytest.approx(10 * math.log10(3 * curves["ring"][5]), abs=1e-5)


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "curves_garbled.txt", "curves_short_row.txt"])
def test_garbled_curves_file_fails(case):
    with pytest.raises((BenchError, ValueError)):
        noise.read_curves(f"tests/cases/{case}")


def test_missing_curves_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise.read_curves(tmp_path / "phase_noise.txt")


def test_pulsed_pump_keeps_duty_of_white_and_duty_squared_of_flicker():
    f = np.array([1e3, 1e8])
    level = noise.pulsed(f, 4e-24, 1e-18, 0.0, 0.0, 0.01)
    assert level == pytest.approx(0.01 * 4e-24 + 1e-4 * 1e-18 / f)
    idle = noise.pulsed(f, 0.0, 0.0, 2e-30, 1e-25, 0.01)
    assert idle == pytest.approx(0.99 * 2e-30 + 0.99**2 * 1e-25 / f)


def test_measured_spectrum_is_interpolated_in_log_log_and_held_at_its_ends():
    spectrum = noise.Spectrum([1e3, 1e5], [1e-16, 1e-20])
    assert spectrum(1e4) == pytest.approx(1e-18)
    assert spectrum(1e7) == pytest.approx(1e-20)
    assert spectrum(10.0) == pytest.approx(1e-16)


def test_silent_node_fails():
    with pytest.raises(BenchError):
        noise.effective_gammas(np.cos, lambda x: 0 * x, lambda x: 0 * x)


def test_vco_body_comes_from_a_flat_netlist_with_vss_as_ground():
    lines = noise.vco_lines("tests/cases/vco_flat.spice")
    assert lines[0] == ("X0 s0p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 "
                        "w=3 l=0.35")
    assert lines[1].split()[1:5] == ["a_120_n48#", "s3n", "xring_xd0_tail", "0"]
    assert "comment" not in lines[1]
    assert lines[3:] == ["C1 a_120_n48# 0 0.4f", "C2 xring_xb0p_bottom0 s0p 12.5f"]


def test_vco_with_other_ports_or_no_end_fails(tmp_path):
    path = tmp_path / "vco.spice"
    path.write_text(".subckt vco vbp vbn b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss\nC0 vbp vss 1f\n.ends\n")
    with pytest.raises(BenchError):
        noise.vco_lines(str(path))
    path.write_text(".subckt vco vbp vbn b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd vss\nC0 vbp vss 1f\n")
    with pytest.raises(BenchError):
        noise.vco_lines(str(path))
    path.write_text(".subckt ring a b\n.ends\n")
    with pytest.raises(BenchError):
        noise.vco_lines(str(path))
