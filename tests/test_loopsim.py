import math
import os

import numpy as np
import pytest

from radphase.loopsim import BandTable, Controls, Drift, Loop, LoopParams, Taps, TapTable, guard_taps

CASES = os.path.join(os.path.dirname(__file__), "cases")
TAPS = Taps(mid=0.9, fast=1.1, slow=0.7)


def flat(f_hz):
    return BandTable([0.6, 1.2], [[f_hz, f_hz]] * 8)


def test_preset_settles_with_the_tap_time_constant():
    loop = Loop(flat(800e6), TAPS, LoopParams(c1_f=40e-12, r_tap_ohm=10e3))
    loop.run(2.4e-6, [], Controls(preset_en=True, preset_tap=0))
    assert loop.drop == pytest.approx(0.9 * (1 - math.exp(-6)), abs=2e-4)
    loop.run(2.4e-6 + 0.4e-6, [], Controls(preset_en=True, preset_tap=1))
    start = 0.9 * (1 - math.exp(-6))
    assert loop.drop == pytest.approx(1.1 + (start - 1.1) * math.exp(-1), abs=2e-4)


def test_fb_is_the_ring_divided_by_n():
    for nsel, edges in ((4, 50), (0, 100)):
        loop = Loop(flat(800e6), TAPS)
        fb = loop.run(1e-6, [], Controls(bias_en=True, preset_en=True, nsel=nsel))
        assert sum(level for _, level in fb) == edges
        rising = [t for t, level in fb if level]
        assert np.diff(rising) == pytest.approx(edges and 1e-6 / edges)


def test_ring_stops_without_bias():
    loop = Loop(flat(800e6), TAPS)
    assert loop.run(1e-6, [], Controls(bias_en=False, preset_en=True)) == []


def test_main_pump_raises_vdd_minus_vctrl_when_ref_leads():
    loop = Loop(flat(800e6), TAPS, LoopParams(pump_a=1.77e-6, c1_f=40e-12), drop=0.9)
    loop.run(1e-6, [0.0], Controls(bias_en=False, pump_en=True))
    assert loop.detector == 1
    assert loop.drop - 0.9 == pytest.approx(1.77e-6 / 40e-12 * 1e-6, rel=1e-6)


def test_proportional_steps_follow_the_detector():
    loop = Loop(flat(800e6), TAPS, LoopParams(prop_up_hz=181e6, prop_down_hz=63e6), drop=0.9)
    controls = Controls(bias_en=True, pump_en=True)
    loop.detector = 1
    assert loop.ring_hz(controls) == pytest.approx(981e6)
    loop.detector = -1
    assert loop.ring_hz(controls) == pytest.approx(737e6)
    controls.pump_en = False
    assert loop.ring_hz(controls) == pytest.approx(800e6)


def test_loop_pulls_in_and_aligns_fb_with_ref():
    table = BandTable.linear(800e6, 2e9, 0.9, [0.6, 1.2])
    loop = Loop(table, TAPS, drop=0.95)
    controls = Controls(bias_en=True, pump_en=True, nsel=4)
    fb = []
    for k in range(1000):
        fb += loop.run((k + 1) * 20e-9, [k * 20e-9], controls)
    assert loop.drop == pytest.approx(0.9, abs=1e-3)
    rising = np.array([t for t, level in fb if level and t > 18e-6])
    error = rising - np.round(rising / 20e-9) * 20e-9
    assert np.max(np.abs(error)) < 50e-12


@pytest.mark.parametrize("lag", [89.3e-12, -89.3e-12])
def test_switching_charge_holds_fb_at_its_static_phase_error(lag):
    # the charge that the pumps leave at each ref edge is balanced only by a lag of fb
    table = BandTable.linear(800e6, 2e9, 0.9, [0.6, 1.2])
    loop = Loop(table, TAPS, LoopParams(lag_s=lag), drop=0.95)
    controls = Controls(bias_en=True, pump_en=True, nsel=4)
    fb = []
    for k in range(1000):
        fb += loop.run((k + 1) * 20e-9, [k * 20e-9], controls)
    rising = np.array([t for t, level in fb if level and t > 18e-6])
    error = rising - np.round(rising / 20e-9) * 20e-9
    assert np.mean(error) == pytest.approx(lag, abs=10e-12)
    assert np.all(np.sign(error) == np.sign(lag))


def test_switching_charge_is_left_at_each_ref_edge_with_the_pumps_enabled():
    loop = Loop(flat(800e6), TAPS, LoopParams(pump_a=9.7e-6, c1_f=40e-12, lag_s=89.3e-12), drop=0.9)
    without = Loop(flat(800e6), TAPS, LoopParams(pump_a=9.7e-6, c1_f=40e-12), drop=0.9)
    for each in (loop, without):
        each.run(1e-6, [0.2e-6, 0.4e-6], Controls(bias_en=True))
        assert each.drop == 0.9
        # then with the ring stopped the detector stays up from the first ref edge on
        each.run(2e-6, [1.2e-6, 1.4e-6], Controls(bias_en=False, pump_en=True))
        assert each.detector == 1
    assert without.drop - loop.drop == pytest.approx(2 * 9.7e-6 * 89.3e-12 / 40e-12, rel=1e-9)


@pytest.mark.parametrize("lag", [float("nan"), 10e-9, -10e-9])
def test_static_phase_error_of_half_a_period_or_more_fails(lag):
    with pytest.raises(ValueError, match="static phase error"):
        LoopParams(lag_s=lag)


def test_drift_moves_the_table_over_its_span():
    cold, hot = flat(800e6), flat(700e6)
    loop = Loop(cold, TAPS, drift=Drift(cold, hot, 1e-6, 3e-6), drop=0.9)
    controls = Controls(bias_en=True)
    assert loop.ring_hz(controls, t=0.5e-6) == pytest.approx(800e6)
    assert loop.ring_hz(controls, t=2e-6) == pytest.approx(750e6)
    assert loop.ring_hz(controls, t=4e-6) == pytest.approx(700e6)


def test_band_table_reads_and_inverts():
    table = BandTable.read(os.path.join(CASES, "bands_min_overlap.txt"))
    assert table.freqs.shape == (8, 8)
    f = table.frequency(2, 0.95)
    assert table.drop_for(2, f) == pytest.approx(0.95)
    assert table.drop_for(2, 10 * table.freqs[2, -1]) is None


@pytest.mark.parametrize("name", ["bands_bad_missing_band.txt", "bands_bad_ragged.txt", "bands_bad_text.txt",
                                  "empty.txt", "garbled.txt"])
def test_garbled_band_tables_fail(name):
    with pytest.raises(ValueError):
        BandTable.read(os.path.join(CASES, name))


def test_missing_band_table_fails():
    with pytest.raises(OSError):
        BandTable.read(os.path.join(CASES, "no_such_table.txt"))


def test_taps_in_the_wrong_order_fail():
    with pytest.raises(ValueError):
        Taps(mid=0.9, fast=0.7, slow=1.1)


def test_tap_table_interpolates_between_supplies():
    table = TapTable.read(os.path.join(CASES, "taps_known.txt"))
    assert table.supplies == [1.7, 1.9]
    taps = table.at(1.75)
    assert (taps.slow, taps.mid, taps.fast) == pytest.approx((0.95, 1.0, 1.15))
    assert table.at(1.9).fast == pytest.approx(1.3)


def test_tap_table_outside_its_supplies_fails():
    table = TapTable.read(os.path.join(CASES, "taps_known.txt"))
    with pytest.raises(ValueError):
        table.at(1.95)


@pytest.mark.parametrize("name", ["taps_bad_columns.txt", "taps_bad_order.txt", "taps_bad_text.txt", "empty.txt"])
def test_garbled_tap_table_fails(name):
    with pytest.raises((ValueError, OSError)):
        TapTable.read(os.path.join(CASES, name)).at(1.8)


def test_missing_tap_table_fails():
    with pytest.raises(OSError):
        TapTable.read(os.path.join(CASES, "no_such_taps.txt"))


def test_bands_follow_their_end_segments_beyond_the_table():
    table = BandTable([0.6, 0.9, 1.2], [[100e6, 400e6, 1000e6]] * 8)
    assert table.frequency(0, 1.3) == pytest.approx(1200e6)
    assert table.frequency(0, 0.5) == pytest.approx(0.0, abs=1.0)
    assert table.frequency(0, 0.3) == 0.0


def test_vctrl_stays_between_the_rails():
    loop = Loop(flat(800e6), TAPS, LoopParams(vdd=1.8), drop=1.79)
    loop.run(1e-6, [0.0], Controls(bias_en=False, pump_en=True))
    assert loop.drop == 1.8


def test_ref_edge_in_the_past_fails():
    loop = Loop(flat(800e6), TAPS)
    loop.run(1e-6, [], Controls(bias_en=True))
    with pytest.raises(ValueError):
        loop.run(2e-6, [0.5e-6], Controls(bias_en=True))


def constant_gain(scale):
    return BandTable([0.8, 1.2], [[scale * a * 1.2, scale * a * 1.6] for a in (900e6 / 1.3**k for k in range(8))])


def test_guard_taps_keep_what_both_temperature_ends_hold():
    # the hot table 10 % faster: the cold curve reaches 1.1 x 1.2 A at 0.92 V, the hot curve 1.6 A at 1.6 / 1.1 - 0.4
    slow, fast = guard_taps(constant_gain(1.0), constant_gain(1.1), 0.8, 1.2)
    assert slow == pytest.approx(0.92)
    assert fast == pytest.approx(1.6 / 1.1 - 0.4)
    assert guard_taps(constant_gain(1.1), constant_gain(1.0), 0.8, 1.2) == pytest.approx((slow, fast))


def test_guard_taps_fail_when_a_band_holds_nothing_at_both_ends():
    with pytest.raises(ValueError):
        guard_taps(constant_gain(1.0), constant_gain(1.5), 0.8, 1.2)
