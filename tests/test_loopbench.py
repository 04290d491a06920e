import numpy as np
import pytest

from radphase import blocks, loopbench, model


class Corner:
    vdd = 1.8


def test_state_keeps_every_node_and_sets_vctrl():
    lines = loopbench.read_state("tests/cases/pll_state.ic", 0.9032)
    assert lines == [
        ".ic v(vdd)=1.8",
        ".ic v(ref_source)=0",
        ".ic v(pump_en)=1.2e-05",
        ".ic v(ph0)=1.79",
        ".ic v(fb)=0.0012",
        ".ic v(xpll.vctrl)=0.903200",
        ".ic v(xpll.vbp)=0.90131",
        ".ic v(xpll.xvco.xring.xb0p.bottom0)=-0.341512",
    ]


def test_state_without_vctrl_or_supply_fails(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(".ic v(vdd) = 1.8\n.ic v(xpll.vbp) = 0.9\n")
    with pytest.raises(blocks.BenchError):
        loopbench.read_state(str(path), 0.9)
    path.write_text(".ic v(xpll.vctrl) = 0.9\n.ic v(xpll.vbp) = 0.9\n")
    with pytest.raises(blocks.BenchError):
        loopbench.read_state(str(path), 0.9)


def test_garbled_state_fails(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(".ic v(xpll.vctrl) = 0.9x\n")
    with pytest.raises(blocks.BenchError):
        loopbench.read_state(str(path), 0.9)
    path.write_text(".ic v(vdd) = 1.8\n.ic v(xpll.vctrl) = 0.9\nv(xpll.vbp) = 0.9\n")
    with pytest.raises(blocks.BenchError):
        loopbench.read_state(str(path), 0.9)
    with pytest.raises(OSError):
        loopbench.read_state(str(tmp_path / "missing.ic"), 0.9)


def test_fast_ring_pulls_fb_early():
    # 1 MHz fast at 800 MHz for 200 ns puts fb 250 ps early
    assert loopbench.phase_drift(1e6, 0.0, 200e-9, 800e6) == pytest.approx(-250e-12)
    assert loopbench.phase_drift(-1e6, 0.0, 200e-9, 800e6) == pytest.approx(250e-12)
    # a slope of 1 MHz/us adds half of 1 MHz * 200 ns * 0.2
    assert loopbench.phase_drift(0.0, 1e12, 200e-9, 800e6) == pytest.approx(-25e-12)


def test_reference_rises_at_the_given_times():
    line = loopbench.reference_edges(Corner, [1e-9, 25e-9, 45e-9])[0]
    values = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float)
    time, level = values[0::2], values[1::2]
    assert np.all(np.diff(time) > 0)
    rises = [time[k] + 0.5 * (time[k + 1] - time[k]) for k in range(len(time) - 1)
             if level[k] == 0 and level[k + 1] == 1.8]
    assert rises == pytest.approx([1e-9, 25e-9, 45e-9], abs=1e-15)
    # the first pulse falls before the second edge
    assert time[3] < 25e-9 - 50e-12


def test_behavioural_ring_takes_the_up_gain_on_the_side_up_drives_vbp():
    corner = blocks.Corner(name="tt", header="h", netlist="n", folder=".", vdd=1.8)
    loads = {"c_vbp": 2.6e-13, "c_vbn": 8.6e-13}
    classic = blocks.OperatingPoint(n=16, band=2, vctrl=0.76, frequency=8e8, k_v=1.7e9, df_prop=1.27e8, reach=1e9,
                                    df_up=1.52e8, df_dn=-1.03e8, vbp_offset=0.0, dv_up=-0.0816, dv_dn=0.0946)
    deck = loopbench.settling_deck(corner, classic, loads)
    line = next(text for text in deck.splitlines() if text.startswith("bring "))
    # up lowers vbp: the up gain (1.52e8 / -0.0816) must serve negative deviations
    assert "*-1 > 0 ? -1.86275e+09*" in line
    swapped = blocks.OperatingPoint(**{**classic.__dict__, "dv_up": 0.0816, "dv_dn": -0.0946})
    line = next(text for text in loopbench.settling_deck(corner, swapped, loads).splitlines() if text.startswith("bring "))
    assert "*1 > 0 ? 1.86275e+09*" in line


def test_settling_run_starts_where_the_fitted_ring_runs_at_the_target():
    corner = blocks.Corner(name="ss", header="h", netlist="n", folder=".", vdd=1.71)
    loads = {"c_vbp": 2.6e-13, "c_vbn": 8.6e-13}
    slow = blocks.OperatingPoint(n=16, band=0, vctrl=0.5811, frequency=797.6e6, k_v=1.0e9, df_prop=1e8, reach=9e8,
                                 df_up=1e8, df_dn=-1e8, vbp_offset=0.0, dv_up=-0.08, dv_dn=0.09)
    lines = loopbench.settling_deck(corner, slow, loads).splitlines()
    # 2.4 MHz slow at 1 GHz/V starts 2.4 mV below op.vctrl, where the ring is faster
    assert ".ic v(vctrl)=0.578700 v(slip)=0" in lines
    fast = blocks.OperatingPoint(**{**slow.__dict__, "frequency": 801.0e6})
    assert ".ic v(vctrl)=0.582100 v(slip)=0" in loopbench.settling_deck(corner, fast, loads).splitlines()
    # the fitted ring keeps op.vctrl as its reference point
    bring = next(line for line in lines if line.startswith("bring "))
    assert "(0.581100 - v(vctrl))" in bring


def test_deck_from_a_state_holds_it_through_the_operating_point_and_saves_what_is_read():
    corner = blocks.Corner(name="tt", header="h", netlist="n", folder=".", vdd=1.8)
    deck = loopbench.transistor_deck(corner, 2, 0.9032, 200e-9, "cycles.txt", state="tests/cases/pll_state.ic")
    lines = deck.splitlines()
    tran = next(line for line in lines if line.startswith("tran "))
    assert "uic" not in tran
    assert ".ic v(vdd)=1.8" in lines and ".ic v(xpll.vctrl)=0.903200" in lines
    save = lines.index(next(line for line in lines if line.startswith("save ")))
    assert save < lines.index(tran)
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert lines[save].split()[1:] == written

    corner.netlist = "tests/cases/vco_flat.spice"
    cold = loopbench.transistor_deck(corner, 2, 0.9032, 100e-9, "free.txt", save="state.ic").splitlines()
    assert not next(line for line in cold if line.startswith("tran ")).endswith("uic")
    assert "wrnodev state.ic" in cold
    # the unlabelled net that wrnodev leaves out is saved and added by hand
    assert next(line for line in cold if line.startswith("save ")).endswith(" v(xpll.xvco.a_120_n48#)")
    assert cold.index('echo ".ic v(xpll.xvco.a_120_n48#) = $&last" >> state.ic') > cold.index("wrnodev state.ic")


def test_full_run_lasts_until_the_model_settles_and_then_the_lock_window():
    params = model.LoopParameters(n=16, f_ref=50e6, i_cp=9.6e-6, k_v=1.72e9, c1=40e-12, df_prop=130e6,
                                  df_up=152e6, df_dn=107e6)
    cycles = loopbench.full_cycles(params, -2e-9, floor=2e-12)
    predicted = np.abs(model.phase_error_response(params, -2e-9, cycles))
    settled = cycles - loopbench.SETTLE_CYCLES
    assert np.all(predicted[settled:] < 2e-12)
    assert predicted[settled - 1] >= 2e-12
    # no error at the start: only the lock window
    assert loopbench.full_cycles(params, 0.0) == loopbench.SETTLE_CYCLES


def test_full_run_that_the_model_cannot_settle_fails():
    params = model.LoopParameters(n=16, f_ref=50e6, i_cp=9.6e-6, k_v=1.72e9, c1=40e-12, df_prop=130e6)
    with pytest.raises(loopbench.BenchError):
        loopbench.full_cycles(params, -2e-9, floor=1e-30)


def test_spur_window_is_the_longest_tail_within_the_limit_of_its_mean():
    # a static error of about 120 ps is reached after a lead, as in the spur run at ss
    errors = np.array([-10, 12, 44, 74, 95, 106, 115, 118, 121, 122, 123, 124, 124, 123, 124]) * 1e-12
    assert loopbench.spur_start(errors) == 6
    assert loopbench.spur_start(np.full(9, 30e-12)) == 0


def test_spur_window_too_short_or_unsettled_fails():
    with pytest.raises(loopbench.BenchError):
        loopbench.spur_start(np.array([-10, 12, 44, 74, 95, 106, 115, 118, 121, 122, 123, 124]) * 1e-12)
    with pytest.raises(loopbench.BenchError):
        loopbench.spur_start(np.array([1, 1, 1, 1, 1, 1, 1, 1, 1, 25]) * 1e-12)
    with pytest.raises(loopbench.BenchError):
        loopbench.spur_start(np.array([1, 1, 1, 1, 1, 1, 1, 1, 1, np.nan]) * 1e-12)


def test_spur_is_read_from_the_settled_cycles_alone():
    # 800 MHz square wave, phase-modulated at the reference by 0.02 rad (-40 dBc sidebands)
    # in the window and by 0.3 rad in the three lead cycles before it
    period, n = 20e-9, 16
    ref_edges = 5e-9 + period * np.arange(13)
    errors = np.array([-40, 25, 80] + [103] * 10) * 1e-12
    time = np.arange(0.0, ref_edges[-1] + 2e-9, 20e-12)
    beta = np.where(time < ref_edges[3], 0.3, 0.02)
    ph0 = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * n / period * time + beta * np.sin(2 * np.pi * time / period))))
    figures = loopbench.spur_spectrum(time, ph0, ref_edges, errors, period, n)
    assert figures["lead"] == 3 and figures["cycles"] == 9
    assert figures["window"] == pytest.approx(9 * period)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["deviation"] == pytest.approx(0.0, abs=1e-15)
    assert figures["static_error"] == pytest.approx(103e-12)
    assert figures["max_error"] == pytest.approx(103e-12)


def test_restarted_ring_sets_the_reference_period_and_the_next_fb_edge(tmp_path):
    # 795 MHz ring and its fb edge at 15 ns in a 22 ns free run
    time = np.arange(0.0, 22e-9, 10e-12)
    ph0 = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * 795e6 * time)))
    fb = np.where((time > 15e-9) & (time < 25e-9), 1.8, 0.0)
    level = np.ones_like(time)
    columns = [time, 0 * level, time, fb, time, ph0, time, level, time, level]
    np.savetxt(tmp_path / "free.txt", np.column_stack(columns))
    period, first_fb = loopbench.restart_ring(Corner, str(tmp_path / "free.txt"), 22e-9, 16)
    assert period == pytest.approx(16 / 795e6, rel=1e-6)
    assert first_fb == pytest.approx(15e-9 + period - 22e-9, abs=10e-12)


class SlidingRing:
    """Stands in for ngspice on the free runs: a ring whose frequency settles exponentially,
    continued across runs, with fb every 16 ring periods and a state file for each run."""

    def __init__(self, frequency=800e6, start=4.0e6, tau=50e-9):
        self.frequency, self.start, self.tau = frequency, start, tau
        self.elapsed = 0.0
        self.decks = []

    def phase(self, time):
        return self.frequency * time + self.start * self.tau * (1 - np.exp(-time / self.tau))

    def __call__(self, corner, name, body):
        self.decks.append(body)
        stop = float(next(line for line in body.splitlines() if line.startswith("tran ")).split()[2])
        time = np.arange(0.0, stop + 5e-12, 10e-12)
        cycles = self.phase(self.elapsed + time)
        ph0 = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * cycles)))
        fb = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * cycles / 16)))
        level = np.ones_like(time)
        np.savetxt(f"{corner.folder}/{name}.txt",
                   np.column_stack([time, 0 * level, time, fb, time, ph0, time, -level, time, 0.9 * level]))
        with open(f"{corner.folder}/{name}.ic", "w") as handle:
            handle.write(f".ic v(vdd) = 1.8\n.ic v(xpll.vctrl) = 0.9\n.ic v(xpll.xvco.s0p) = {len(self.decks)}\n")
        self.elapsed += stop


def free_corner(tmp_path):
    return blocks.Corner(name="tt", header="h", netlist="tests/cases/vco_flat.spice", folder=str(tmp_path), vdd=1.8)


def free_point(vctrl=0.9):
    return blocks.OperatingPoint(n=16, band=0, vctrl=vctrl, frequency=8e8, k_v=1.7e9, df_prop=1.27e8, reach=1e9,
                                 df_up=1.52e8, df_dn=-1.03e8, vbp_offset=0.0, dv_up=-0.08, dv_dn=0.09)


def window_slope(ring, times):
    """Least-squares slope of the ring's mean frequency over 20 ns windows centred at times."""
    means = [(ring.phase(t + 10e-9) - ring.phase(t - 10e-9)) / 20e-9 for t in times]
    return np.polyfit(times, means, 1)[0]


def test_free_run_continues_until_the_fitted_slope_is_small(tmp_path, monkeypatch):
    # 4 MHz above 800 MHz, settling at 50 ns: the windows after the cold start's first 40 ns
    # within 120 ns of the last are fitted, from 160 ns on and every 40 ns
    ring = SlidingRing(start=4.0e6, tau=50e-9)
    monkeypatch.setattr(loopbench, "run_ngspice", ring)
    found, slope, period, first_fb, length, settled, state, runs = loopbench.start_free(
        free_corner(tmp_path), free_point(), "free")
    for first in (50e-9, 70e-9, 110e-9, 150e-9):
        assert window_slope(ring, first + 20e-9 * np.arange(7 if first > 50e-9 else 6)) < -1e12
    times = 190e-9 + 20e-9 * np.arange(7)
    assert runs == [f"free{k}" for k in range(6)]
    assert settled
    assert length == pytest.approx(320e-9)
    assert slope == pytest.approx(window_slope(ring, times), rel=0.05)
    assert -1e12 < slope < -0.1e12
    assert found == pytest.approx(800e6 + 4.0e6 * np.exp(-310e-9 / 50e-9), abs=5e3)
    assert period == pytest.approx(16 / found)
    assert state == str(tmp_path / "free5.ic")
    # the next fb edge after the end of the last run, counted from the restart
    fb_phase = ring.phase(320e-9) / 16
    assert first_fb == pytest.approx((np.ceil(fb_phase) - fb_phase) * period, abs=20e-12)

    # each run after the first starts from the state the one before it saved, held through an operating point
    assert all("uic" not in line for deck in ring.decks for line in deck.splitlines() if line.startswith("tran "))
    for k, deck in enumerate(ring.decks[1:], 1):
        lines = deck.splitlines()
        assert f".ic v(xpll.xvco.s0p)={k}" in lines
        assert f"wrnodev free{k}.ic" in lines
        assert ".options klu" in lines


def test_free_run_of_a_rising_ring_stops_on_the_size_of_its_slope(tmp_path, monkeypatch):
    monkeypatch.setattr(loopbench, "run_ngspice", SlidingRing(start=-4.0e6, tau=50e-9))
    _, slope, _, _, length, settled, _, runs = loopbench.start_free(free_corner(tmp_path), free_point(), "free")
    assert len(runs) == 6 and length == pytest.approx(320e-9) and settled
    assert 0.1e12 < slope < 1e12


def test_free_run_that_keeps_sliding_is_reported(tmp_path, monkeypatch):
    ring = SlidingRing(start=4.0e6, tau=50e-9)
    monkeypatch.setattr(loopbench, "run_ngspice", ring)
    monkeypatch.setattr(loopbench, "FREE_SEGMENTS", 2)
    _, slope, _, _, length, settled, _, runs = loopbench.start_free(free_corner(tmp_path), free_point(), "free")
    assert not settled and len(runs) == 2 and length == pytest.approx(160e-9)
    assert slope == pytest.approx(window_slope(ring, 50e-9 + 20e-9 * np.arange(6)), rel=0.05)


def test_fitted_slope_of_known_windows():
    windows = [(t, 800e6 + 2e12 * t) for t in (50e-9, 70e-9, 90e-9)]
    assert loopbench.fitted_slope(windows) == pytest.approx(2e12)
    assert loopbench.fitted_slope([(t, 800e6 - 3e12 * t) for t, _ in windows]) == pytest.approx(-3e12)
    with pytest.raises(loopbench.BenchError):
        loopbench.fitted_slope(windows[:2])


def test_free_run_windows_of_a_known_ring(tmp_path):
    # 800 MHz ring: every window from 40 ns on reads 800 MHz, the earlier ones are left out
    time = np.arange(0.0, 100e-9, 10e-12)
    ph0 = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * 800e6 * time)))
    fb = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * 50e6 * time)))
    level = np.ones_like(time)
    np.savetxt(tmp_path / "free.txt", np.column_stack([time, 0 * level, time, fb, time, ph0, time, level,
                                                       time, level]))
    found, windows, fb_edges = loopbench.free_run(Corner, str(tmp_path / "free.txt"), 100e-9, 40e-9)
    assert [round(t * 1e9) for t, _ in windows] == [50, 70, 90]
    assert found == pytest.approx(800e6, rel=1e-4)
    assert all(f == pytest.approx(800e6, rel=1e-4) for _, f in windows)
    assert len(fb_edges) == 4


def test_free_run_without_a_ring_fails(tmp_path):
    time = np.arange(0.0, 100e-9, 10e-12)
    level = np.ones_like(time)
    np.savetxt(tmp_path / "free.txt", np.column_stack([time, 0 * level, time, level, time, level, time, level,
                                                       time, level]))
    with pytest.raises(loopbench.BenchError, match="did not run"):
        loopbench.free_run(Corner, str(tmp_path / "free.txt"), 100e-9, 40e-9)


def test_free_ring_far_from_the_target_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loopbench, "run_ngspice", SlidingRing(frequency=750e6, start=0.0))
    with pytest.raises(loopbench.BenchError, match="more than 5 %"):
        loopbench.start_free(free_corner(tmp_path), free_point(), "free")


def test_settling_figures_are_printed_when_the_cycles_fail(monkeypatch, capsys):
    def cycles(corner, op):
        raise loopbench.BenchError("the free ring still slides")

    monkeypatch.setattr(loopbench, "run_settling", lambda corner, op, params: [("settle_error_ps", 1.5)])
    monkeypatch.setattr(loopbench, "run_cycles", cycles)
    with pytest.raises(loopbench.BenchError, match="still slides"):
        loopbench.run_loop(None, {16: (free_point(), None, None)})
    assert "settle_error_ps = 1.5" in capsys.readouterr().out
