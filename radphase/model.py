"""Phase-domain model of the self-biased loop.

The loop gain seen at the phase detector is

    G(s) = (1 / N) * (I_cp K_v / (C1 s^2) + df_p / s) * exp(-s T_ref / 2)

where I_cp is the main pump current into C1, K_v the ring gain in Hz/V against
vctrl, and df_p the frequency step in Hz that the proportional pump gives while
it is on (K_vp R I_p, measured directly).  The half-period delay stands for the
sampling of the phase detector.
"""

import math
from dataclasses import dataclass
from typing import Optional

import numpy as np


@dataclass
class LoopParameters:
    n: int
    f_ref: float
    i_cp: float
    k_v: float
    c1: float
    df_prop: float
    # step magnitudes while up and while dn, for the time-domain response; the
    # linear model takes their mean, df_prop
    df_up: Optional[float] = None
    df_dn: Optional[float] = None

    def check(self):
        for name in ("f_ref", "i_cp", "k_v", "c1", "df_prop", "df_up", "df_dn"):
            value = getattr(self, name)
            if value is None and name in ("df_up", "df_dn"):
                continue
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"loop parameter {name} must be positive, got {value}")
        if self.n <= 0:
            raise ValueError(f"divide ratio must be positive, got {self.n}")


def natural_frequency(p):
    """omega_n in rad/s."""
    p.check()
    return math.sqrt(p.i_cp * p.k_v / (p.c1 * p.n))


def damping(p):
    """zeta, the proportional crossover over twice omega_n."""
    return proportional_crossover(p) / (2.0 * natural_frequency(p))


def proportional_crossover(p):
    """omega_c of the proportional path alone, df_p / N in rad/s."""
    p.check()
    return p.df_prop / p.n


def open_loop(p, omega, delay=True):
    s = 1j * np.asarray(omega, dtype=float)
    gain = (p.i_cp * p.k_v / (p.c1 * s**2) + p.df_prop / s) / p.n
    if delay:
        gain = gain * np.exp(-s / (2.0 * p.f_ref))
    return gain


def crossover(p):
    """Unity-gain frequency of the open loop, rad/s, by bisection on |G|."""
    low, high = 1e3, 2.0 * math.pi * p.f_ref
    if abs(open_loop(p, high)) > 1.0:
        raise ValueError("open loop has no crossover below the reference frequency")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(p, middle)) > 1.0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(p):
    """Phase margin in degrees, sampling delay included.

    The phase is summed from its parts rather than read from the complex gain,
    which would wrap to +180 degrees once the delay takes it past -180.
    """
    omega = crossover(p)
    integral = p.i_cp * p.k_v / p.c1
    phase = -math.pi + math.atan2(p.df_prop * omega, integral) - omega / (2.0 * p.f_ref)
    return 180.0 + math.degrees(phase)


def bandwidth(p):
    """Closed-loop -3 dB bandwidth in Hz."""
    omega = np.logspace(3, math.log10(math.pi * p.f_ref), 4000)
    gain = open_loop(p, omega)
    closed = np.abs(gain / (1.0 + gain))
    below = np.nonzero(closed < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        raise ValueError("closed loop does not fall 3 dB below half the reference frequency")
    return omega[below[0]] / (2.0 * math.pi)


def phase_error_response(p, error0, cycles, df_start=0.0):
    """Reference-to-feedback phase error (s) for an initial error, once a reference cycle.

    Discrete-time form of the same loop: the pumps run for the error's duration
    each cycle, the integral path moves the ring frequency for good and the
    proportional path adds its step while it is on, df_up while fb is late and
    df_dn while it is early where they are given.  Positive error is fb late.
    df_start is the ring's offset from N f_ref before the loop acts (Hz).
    """
    p.check()
    t_ref = 1.0 / p.f_ref
    f_out = p.n * p.f_ref
    up = p.df_up if p.df_up is not None else p.df_prop
    down = p.df_dn if p.df_dn is not None else p.df_prop
    error = float(error0)
    df_int = float(df_start)
    errors = []
    for _ in range(cycles):
        errors.append(error)
        df_int += p.i_cp * p.k_v * error / p.c1
        extra_cycles = df_int * t_ref + (up if error > 0 else down) * error
        error -= extra_cycles / f_out
    return np.array(errors)


def summary(p):
    omega_n = natural_frequency(p)
    return {
        "zeta": damping(p),
        "fn_mhz": omega_n / (2.0 * math.pi) / 1e6,
        "crossover_mhz": crossover(p) / (2.0 * math.pi) / 1e6,
        "phase_margin_deg": phase_margin(p),
        "bandwidth_mhz": bandwidth(p) / 1e6,
    }
