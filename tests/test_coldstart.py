import os

import pytest

from radphase import coldstart
from radphase.loopsim import BandTable, LoopParams, Taps, read_loop

CASES = os.path.join(os.path.dirname(__file__), "cases")
TAPS = Taps(mid=0.9, fast=1.1, slow=0.7)


def bands(mid_mhz):
    """Bands whose frequency is proportional to vdd - vctrl, given at mid-window."""
    return BandTable([0.6, 1.2], [[f * 1e6 * 0.6 / 0.9, f * 1e6 * 1.2 / 0.9] for f in mid_mhz])


def test_waits_come_from_the_rtl():
    steps = coldstart.sequence()
    assert (steps["preset"], steps["settle"], steps["bias"], steps["search"]) == (60, 120, 50, 64)
    # an instance that sets C1_F to 20 pF
    half = coldstart.sequence(c1_f=20e-12)
    assert (half["preset"], half["settle"]) == (30, 60)


def test_unreadable_rtl_fails():
    with pytest.raises(ValueError):
        coldstart.sequence(os.path.join(CASES, "pll_ctrl_garbled.sv"))
    with pytest.raises(OSError):
        coldstart.sequence(os.path.join(CASES, "no_such_file.sv"))


def test_search_keeps_the_lower_band_when_it_is_nearer():
    # at N = 16: band 4 counts 60 and band 3 counts 68; tie goes to band 3, which reaches at the slow tap
    table = bands([1600, 1200, 950, 850, 760, 600, 450, 300])
    assert coldstart.choose_band(table, 16, TAPS) == (3, False)


def test_search_keeps_the_upper_band_when_it_is_nearer():
    # band 3 counts 72, band 4 counts 60, and band 4 reaches 800 MHz at the fast tap
    table = bands([1600, 1200, 950, 900, 760, 600, 450, 300])
    assert coldstart.choose_band(table, 16, TAPS) == (4, False)


def test_band_0_is_counted_when_the_search_ends_there():
    # bands 4, 2 and 1 fail, so band 0 is counted at mid-window (80) against band 1 (56)
    table = bands([1000, 700, 650, 600, 550, 500, 450, 400])
    assert coldstart.choose_band(table, 16, TAPS) == (1, False)


def test_no_band_when_neighbours_each_miss_towards_the_other():
    table = bands([1600, 1300, 1200, 1050, 550, 500, 450, 300])
    assert coldstart.choose_band(table, 16, TAPS)[1] is True


def test_no_band_at_either_end():
    assert coldstart.choose_band(bands([600, 500, 400, 300, 250, 200, 150, 100]), 16, TAPS)[1] is True
    assert coldstart.choose_band(bands([3000, 2800, 2600, 2400, 2200, 2000, 1900, 1800]), 16, TAPS)[1] is True


def test_lock_time_of_a_ring_already_at_n():
    # every band at 800 MHz: reset 1, preset 60, bias 50, four counts of 120 + 64,
    # the return to mid-window 120 and four lock windows of 32 cycles
    table = BandTable([0.6, 1.2], [[800e6, 800e6]] * 8)
    assert coldstart.lock_time(table, 16, TAPS) == pytest.approx(1095 * 0.02, abs=1e-6)


def test_waits_stay_those_of_the_shipped_rtl_when_the_circuit_differs():
    # a loop filter measured at 6.2 kOhm and 20 pF has a time constant of 0.124 us, under a
    # third of the RTL's 0.4 us; pll_ctrl as shipped still waits 60 and 120 cycles, so the lock
    # time stays 1095 cycles, where waits taken from the circuit would give
    # 1 + 19 + 50 + 4 (38 + 64) + 38 + 128 = 644 cycles
    table = BandTable([0.6, 1.2], [[800e6, 800e6]] * 8)
    loop = LoopParams(c1_f=20e-12, r_tap_ohm=6.2e3)
    assert coldstart.ColdStart(table, 16, TAPS, loop).steps == coldstart.sequence()
    assert coldstart.lock_time(table, 16, TAPS, loop) == pytest.approx(1095 * 0.02, abs=1e-6)
    circuit = coldstart.sequence(c1_f=loop.c1_f, r_tap_ohm=loop.r_tap_ohm)
    assert (circuit["preset"], circuit["settle"]) == (19, 38)
    cycles = (1 + circuit["preset"] + circuit["bias"] + 4 * (circuit["settle"] + circuit["search"])
              + circuit["settle"] + circuit["lock_windows"] * circuit["lock_window"])
    assert cycles == 644


def test_a_slower_circuit_than_the_rtl_assumes_is_not_waited_for():
    # with 40 kOhm the tap takes 1.6 us a time constant; the RTL's 2.4 us wait leaves vctrl
    # part way to the fast tap, and the ring there runs slower than the settled tap makes it
    table = BandTable.linear(800e6, 2e9, 0.9, [0.6, 1.2])
    counts = []
    for resistance in (10e3, 40e3):
        run = coldstart.ColdStart(table, 16, TAPS, LoopParams(r_tap_ohm=resistance))
        assert run.steps == coldstart.sequence()
        run.controls.bias_en = True
        counts.append(run.measure(0, coldstart.TAP_FAST))
    # 1.2 GHz at the settled fast tap counts 96; with 40 kOhm the count starts 1.5 time
    # constants after the tap change and ends 0.8 later, 0.93 V below vdd on average, 862 MHz
    assert counts[0] == 96
    assert counts[1] == 69


def test_acquisition_slews_at_the_pump_rate():
    # every band 300 MHz at mid-window and 2 GHz/V; the up step of 181 MHz holds the count from
    # 619 MHz on, 0.16 V above mid-window, which the main pump reaches at I_cp / C1 = 44 mV/us
    # while up is on, and it is on for between half of the time and all of it; the search ends
    # in band 0, which takes one more count at mid-window before the fast tap
    table = BandTable.linear(800e6, 2e9, 1.15, [0.8, 1.2])
    taps = Taps(mid=0.9, fast=1.18, slow=0.82)
    extra = coldstart.lock_time(table, 16, taps) - (1095 + 184) * 0.02
    slew = (619e6 - 300e6) / 2e9 / 44.25e-3
    assert slew < extra < 2.0 * slew + 0.64


def test_no_band_raises():
    with pytest.raises(ValueError, match="no_band"):
        coldstart.lock_time(bands([600, 500, 400, 300, 250, 200, 150, 100]), 16, TAPS)


def test_band_kept_at_one_end_must_hold_at_the_other():
    # band 3 is kept at 850 MHz mid-window; 30 % slower it needs more than the window's 1.2 V
    table = bands([1600, 1200, 950, 850, 760, 620, 450, 300])
    assert coldstart.temperature_misses(table, table.scaled(0.98), TAPS, TAPS, (0.6, 1.2), ns=(16,)) == []
    misses = coldstart.temperature_misses(table, table.scaled(0.7), TAPS, TAPS, (0.6, 1.2), ns=(16,))
    assert (16, "cold", 3, None) in misses

    # the other way: band 3 kept hot is too fast when 50 % faster cold, band 5 kept cold still holds hot
    misses = coldstart.temperature_misses(table.scaled(1.5), table, TAPS, TAPS, (0.6, 1.2), ns=(16,))
    assert misses == [(16, "hot", 3, None)]


def test_window_edges_in_the_wrong_order_fail():
    table = bands([1600, 1200, 950, 850, 760, 620, 450, 300])
    with pytest.raises(ValueError):
        coldstart.temperature_misses(table, table, TAPS, TAPS, (1.2, 0.6))


def test_rtl_casts_round_as_systemverilog_does():
    assert coldstart._evaluate("int'(2.5)", {}) == 3
    assert coldstart._evaluate("int'(2.4)", {}) == 2
    assert coldstart._evaluate("int'($ceil(A * 2.05))", {"A": 1.0}) == 3
    with pytest.raises(ValueError):
        coldstart._evaluate("B * 2", {"A": 1.0})


def test_lock_is_not_declared_while_the_proportional_step_holds_the_count():
    # band 1 starts 136 MHz slow at N = 16; fb lags by more than half a cycle until the main
    # pump catches up, so a lock declared then would see a count of 31 when fb crosses the
    # falling edge of ref
    table = BandTable.read(os.path.join(CASES, "bands_overlap_first_window.txt"))
    run = coldstart.ColdStart(table, 16, Taps(mid=0.904, fast=1.196, slow=0.612))
    run.run()
    assert run.band == 1
    assert [run.tick(32) for _ in range(30)] == [32] * 30


def measured(corner, supply, lag=None):
    """The osc bench's table and the model bench's loop at a corner, with a static phase error."""
    table = BandTable.read(os.path.join(CASES, f"bands_{corner}.txt"))
    lag = coldstart.STATIC_LAG_S[corner] if lag is None else lag
    params, taps = read_loop(os.path.join(CASES, f"loop_{corner}.txt"), supply, lag)
    return table, params, taps


@pytest.mark.parametrize("lag", [89.3e-12, 30e-12, 0.0, -89.3e-12])
def test_a_fast_start_arms_from_every_start_phase(lag):
    # tt, N = 10 keeps band 2, fast at mid-window; the loop settles with fb lag after ref, and
    # a start whose first lock window counts 31 must arm once fb has been seen before ref
    table, params, taps = measured("tt", 1.8, lag)
    first = []
    for k in range(coldstart.START_PHASES):
        run = coldstart.ColdStart(table, 10, taps, params, phase=k / coldstart.START_PHASES)
        assert run.run() <= 40e-6
        assert run.band == 2 and run.fast_start
        first.append(run.windows[0])
    assert 31 in first


@pytest.mark.parametrize("corner, supply", [("tt", 1.8), ("ss", 1.71), ("ff", 1.89)])
def test_every_start_locks_at_every_corner_and_n(corner, supply):
    table, params, taps = measured(corner, supply)
    for n in (8, 10, 12, 14, 16):
        times = coldstart.lock_times(table, n, taps, params)
        assert None not in times and max(times) <= 40.0, (n, times)


def test_start_phase_outside_one_fb_cycle_fails():
    with pytest.raises(ValueError, match="start phase"):
        coldstart.ColdStart(bands([800] * 8), 16, TAPS, phase=1.0)


def test_a_start_that_misses_is_counted_and_no_band_is_raised():
    # a ring 2.5 % fast at mid-window with no pump current misses every start, since its
    # windows count 32.8 on average; no band stops the sweep
    table = BandTable.linear(820e6, 2e9, 0.9, [0.6, 1.2])
    stuck = LoopParams(pump_a=0.0, prop_up_hz=0.0, prop_down_hz=0.0)
    assert coldstart.lock_times(table, 16, TAPS, stuck, phases=2) == [None, None]
    with pytest.raises(ValueError, match="no_band"):
        coldstart.lock_times(bands([600, 500, 400, 300, 250, 200, 150, 100]), 16, TAPS, phases=2)
