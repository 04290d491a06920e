import math

import numpy as np
import pytest

from radphase import model


def plan_loop(n=16, **changes):
    values = dict(n=n, f_ref=50e6, i_cp=12.5e-6, k_v=800e6 / 0.45, c1=20e-12, df_prop=0.3 * 800e6)
    values.update(changes)
    return model.LoopParameters(**values)


def test_plan_damping_and_natural_frequency():
    loop = plan_loop()
    omega_n = math.sqrt(12.5e-6 * (800e6 / 0.45) / (20e-12 * 16))
    assert model.natural_frequency(loop) == pytest.approx(omega_n, rel=1e-9)
    assert model.damping(loop) == pytest.approx(0.3 * 800e6 / 16 / (2 * omega_n), rel=1e-9)
    assert model.damping(loop) == pytest.approx(0.90, abs=0.01)


def test_damping_follows_c1_over_a():
    base = model.damping(plan_loop())
    assert model.damping(plan_loop(c1=80e-12)) == pytest.approx(2 * base, rel=1e-9)
    assert model.damping(plan_loop(i_cp=50e-6)) == pytest.approx(base / 2, rel=1e-9)


def test_plan_margin_and_bandwidth():
    summary = model.summary(plan_loop())
    assert summary["phase_margin_deg"] == pytest.approx(64.6, abs=0.5)
    assert summary["bandwidth_mhz"] == pytest.approx(3.65, abs=0.1)
    assert summary["crossover_mhz"] == pytest.approx(2.49, abs=0.05)


def test_sampling_delay_costs_phase():
    loop = plan_loop()
    omega = model.crossover(loop)
    without = 180 + math.degrees(np.angle(model.open_loop(loop, omega, delay=False)))
    assert without - model.phase_margin(loop) == pytest.approx(math.degrees(omega / (2 * 50e6)), rel=1e-6)


def test_weak_damping_has_small_margin():
    assert model.phase_margin(plan_loop(df_prop=0.05 * 800e6)) < 35


def test_phase_error_decays_with_the_right_sign():
    for start in (2e-9, -2e-9):
        errors = model.phase_error_response(plan_loop(), start, 80)
        assert errors[0] == start
        assert np.sign(errors[1]) == np.sign(start)
        assert abs(errors[1]) < abs(start)
        assert abs(errors[-1]) < 1e-3 * abs(start)


def test_first_step_is_the_proportional_correction():
    loop = plan_loop()
    errors = model.phase_error_response(loop, 1e-9, 2)
    step = (loop.i_cp * loop.k_v * 1e-9 / loop.c1 / loop.f_ref + loop.df_prop * 1e-9) / (16 * 50e6)
    assert errors[1] == pytest.approx(1e-9 - step, rel=1e-9)


def test_slow_ring_start_pulls_fb_late_before_the_loop_acts():
    loop = plan_loop()
    errors = model.phase_error_response(loop, 0.0, 3, df_start=-4e6)
    # one cycle of a ring 4 MHz slow: 4e6 * 20 ns cycles late, at 800 MHz
    assert errors[1] == pytest.approx(4e6 * 20e-9 / (16 * 50e6), rel=1e-9)
    fast = model.phase_error_response(loop, 0.0, 3, df_start=4e6)
    assert fast[1] == pytest.approx(-errors[1], rel=1e-9)
    # the integral path ends the offset, so the error still settles
    assert abs(model.phase_error_response(loop, -2e-9, 200, df_start=-4e6)[-1]) < 1e-12


@pytest.mark.parametrize("name", ["f_ref", "i_cp", "k_v", "c1", "df_prop"])
def test_rejects_non_positive_parameters(name):
    with pytest.raises(ValueError):
        model.summary(plan_loop(**{name: 0.0}))
    with pytest.raises(ValueError):
        model.summary(plan_loop(**{name: float("nan")}))


def test_rejects_zero_divide_ratio():
    with pytest.raises(ValueError):
        model.natural_frequency(plan_loop(n=0))


def test_unequal_steps_act_by_the_sign_of_the_error():
    loop = plan_loop(df_up=360e6, df_dn=120e6)
    late = model.phase_error_response(loop, 1e-9, 2)
    early = model.phase_error_response(loop, -1e-9, 2)
    integral = loop.i_cp * loop.k_v * 1e-9 / loop.c1 / loop.f_ref
    assert late[1] == pytest.approx(1e-9 - (integral + 360e6 * 1e-9) / (16 * 50e6), rel=1e-9)
    assert early[1] == pytest.approx(-1e-9 + (integral + 120e6 * 1e-9) / (16 * 50e6), rel=1e-9)
    # the linear figures still rest on the mean step alone
    assert model.phase_margin(loop) == pytest.approx(model.phase_margin(plan_loop()), rel=1e-12)


@pytest.mark.parametrize("name", ["df_up", "df_dn"])
def test_rejects_non_positive_steps(name):
    with pytest.raises(ValueError):
        model.phase_error_response(plan_loop(**{name: -1e6}), 1e-9, 3)
    with pytest.raises(ValueError):
        model.phase_error_response(plan_loop(**{name: float("nan")}), 1e-9, 3)


def test_margin_does_not_wrap_when_the_delay_passes_minus_180():
    # a proportional step of a hundredth leaves the loop a double integrator plus delay
    loop = plan_loop(df_prop=0.003 * 800e6)
    margin = model.phase_margin(loop)
    assert -10 < margin < 5
    omega = model.crossover(loop)
    assert margin == pytest.approx(math.degrees(math.atan2(loop.df_prop * omega, loop.i_cp * loop.k_v / loop.c1))
                                   - math.degrees(omega / (2 * 50e6)), abs=1e-9)
