"""Phase-noise and jitter model of the loop.

Every figure here is an estimate: ngspice has no periodic noise analysis and
its devices are silent in transient, so the ring's noise is built from its
impulse sensitivity function (charge kicks in one transient) and the device
noise at bias points frozen across the cycle (.noise), after Hajimiri and Lee,
"A general theory of phase noise in electrical oscillators", IEEE JSSC 33(2),
1998.  The pump and bias noise come from .noise at the locked point and are
shaped by the loop of radphase.model.

Spectral densities are single-sided.  L(f) is the single-sideband phase noise
in 1/Hz, and S_phi(f) = 2 L(f) in rad^2/Hz.
"""

import dataclasses
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from radphase import measure, model
from radphase.blocks import (F_REF, BenchError, includes, ngspice_cpu, read_values, ring_start, run_ngspice,
                             side_by_side, vco_body)

JITTER_BAND = (10e3, 25e6)
ACCUMULATED_CYCLES = 200
CURVE_BAND = (1e3, 400e6)
CURVE_POINTS = 241
RIPPLE_PP = 10e-3
RIPPLE_BAND = (100e3, 50e6)
RIPPLE_POINTS = 400

# assumed inputs, not simulated: a reference at a flat -150 dBc/Hz and a
# divider adding a flat -150 dBc/Hz at its output, both at the pfd
REFERENCE_DBC = -150.0
DIVIDER_DBC = -150.0

RING_NODES = ("s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n")
KICKS = 20
KICK_CYCLES = 4
KICK_SETTLE = 2
START_CYCLES = 12
TREND_ORDER = 8
ISF_ORDER = 5
# 100 steps a cycle, not the 200 used for transient jitter: the kicks leave
# deterministic shifts, and at tt Gamma_rms and Gamma_dc from 200 steps agree
# within 2 % and 0.002 while the run takes twice as long
STEPS_PER_CYCLE = 100
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 5e-12
FROZEN_POINTS = 12
NOISE_BAND = (1e3, 100e6)
BIAS_BAND = (1e3, 2e9)
SUPPLY_STEP = 0.05
# the supply runs read two periods once the bias lines have stopped ringing after
# start (about 10 ns), at 100 steps a period: at 50 the settled sensitivity read
# 13 % low in band 0 and 26 % low in band 2 against 100 and 200 steps
SUPPLY_SETTLE = 10e-9
SUPPLY_LEAST_EDGE = 3
SUPPLY_WINDOW = 2
SUPPLY_STEPS = 100
BIAS_STEP = 0.01
BIAS_CYCLES = 10
FREQUENCY_STEPS = 50


# impulse sensitivity function

def phase_shifts(edges, kick_times, period, trend=TREND_ORDER):
    """Phase shift (rad, positive when the edges move earlier) that each kick leaves.

    edges are the rising crossings of one node pair, from the first kick's
    segment on.  The edges between kicks share one smooth drift of the period
    (a polynomial of order trend in the cycle count, because the ring is still
    settling slowly) and have an offset each; the first KICK_SETTLE edges after
    every kick are left out while the swing recovers.  Returns the shifts, the
    phase (rad, 0 to 2 pi after a rising edge) of each kick and the mean period.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or kick_times.ndim != 1 or kick_times.size == 0:
        raise BenchError("edges and kick times must be non-empty lists")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kick_times))):
        raise BenchError("an edge or kick time is not finite")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kick_times) <= 0):
        raise BenchError("edges and kick times must be increasing")
    period = float(period)

    spacing = np.diff(edges) / period
    if np.any(np.abs(spacing - 1) > 0.2):
        raise BenchError("edges are not one a period; a kick may have stopped or doubled a cycle")
    cycle = np.arange(edges.size, dtype=float)
    segment = np.searchsorted(kick_times, edges)
    keep = np.ones(edges.size, dtype=bool)
    for kick in kick_times:
        keep[np.nonzero(edges > kick)[0][:KICK_SETTLE]] = False
    counts = np.bincount(segment[keep], minlength=kick_times.size + 1)
    if np.any(counts < 2):
        raise BenchError("fewer than two settled edges between two kicks")

    # least squares: edge = offset[segment] + period * cycle + drift(cycle)
    scale = cycle[-1]
    columns = kick_times.size + 1
    matrix = np.zeros((int(keep.sum()), columns + trend))
    matrix[np.arange(matrix.shape[0]), segment[keep]] = 1.0
    for order in range(1, trend + 1):
        matrix[:, columns + order - 1] = (cycle[keep] / scale) ** order
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    offsets, drift = solution[:columns], solution[columns:]

    def local_period(c):
        return sum(order * drift[order - 1] * (c / scale) ** (order - 1) for order in range(1, trend + 1)) / scale

    previous = np.searchsorted(edges, kick_times) - 1
    if np.any(previous < 0):
        raise BenchError("a kick comes before the first edge")
    periods = local_period(cycle[previous])
    shifts = -2.0 * math.pi * np.diff(offsets) / periods
    phases = 2.0 * math.pi * (kick_times - edges[previous]) / periods
    if np.any(phases < 0) or np.any(phases > 2.0 * math.pi * 1.05):
        raise BenchError("a kick phase falls outside its cycle")
    return shifts, phases, float(np.mean(periods))


def isf_samples(shifts, charges, q_max):
    """Gamma at each kick: the phase shift per charge, normalised to q_max."""
    charges = np.broadcast_to(np.asarray(charges, dtype=float), np.shape(shifts))
    if not np.all(np.isfinite(charges)) or np.any(charges == 0):
        raise BenchError("a kick charge is zero or not finite")
    q_max = measure._positive(q_max, "q_max")
    return np.asarray(shifts, dtype=float) * q_max / charges


def fourier_fit(phases, values, order):
    """Least-squares Fourier series of a periodic function; returns a callable of phase."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * order + 1:
        raise BenchError(f"{phases.size} samples cannot fix a Fourier series of order {order}")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise BenchError("a sample of the periodic function is not finite")

    def basis(x):
        x = np.asarray(x, dtype=float)
        rows = [np.ones_like(x)]
        for n in range(1, order + 1):
            rows += [np.cos(n * x), np.sin(n * x)]
        return np.stack(rows, axis=-1)

    coefficients, *_ = np.linalg.lstsq(basis(phases), values, rcond=None)
    return lambda x: basis(x) @ coefficients


def periodic_interpolation(phases, values):
    """Linear interpolation of samples of a 2 pi periodic function."""
    phases = np.mod(np.asarray(phases, dtype=float), 2.0 * math.pi)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return lambda x: np.interp(np.mod(x, 2.0 * math.pi), phases, values, period=2.0 * math.pi)


# oscillator phase noise

def white_phase_noise(offset, gamma_rms, density, q_max):
    """L(df) of one white current source of single-sided density (A^2/Hz) into a node."""
    offset = np.asarray(offset, dtype=float)
    return gamma_rms**2 * density / (2.0 * q_max**2 * (2.0 * math.pi * offset) ** 2)


def flicker_phase_noise(offset, gamma_dc, flicker, q_max):
    """L(df) of one flicker current source of density flicker / f (A^2/Hz) into a node."""
    offset = np.asarray(offset, dtype=float)
    return gamma_dc**2 * flicker / offset / (2.0 * q_max**2 * (2.0 * math.pi * offset) ** 2)


def effective_gammas(gamma, white, flicker, points=720):
    """Gamma_rms and Gamma_dc of the ring node with its noise modulated over the cycle.

    gamma, white and flicker are callables of the phase.  The white source is
    taken as cyclostationary, so Gamma_rms^2 S_w is the cycle mean of
    Gamma^2 S_w(x).  A flicker source varies slowly, so its current at every
    phase follows sqrt(K(x)) coherently and Gamma_dc sqrt(K) is the cycle mean
    of Gamma sqrt(K(x)).  Both are returned against the cycle means of S_w and K.
    """
    x = np.linspace(0.0, 2.0 * math.pi, points, endpoint=False)
    g = gamma(x)
    w = white(x)
    k = flicker(x)
    if np.any(w < 0) or np.any(k < 0):
        raise BenchError("a noise density is negative")
    white_mean = float(np.mean(w))
    flicker_mean = float(np.mean(k))
    if white_mean <= 0:
        raise BenchError("the node has no white noise, so the frozen .noise runs read nothing")
    gamma_rms = math.sqrt(np.mean(g**2 * w) / white_mean)
    gamma_dc = float(np.mean(g * np.sqrt(k))) / math.sqrt(flicker_mean) if flicker_mean > 0 else 0.0
    return gamma_rms, gamma_dc, white_mean, flicker_mean


def fit_white_flicker(frequency, density):
    """Fit density = white + flicker / f by least squares in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size != density.size or frequency.size < 3:
        raise BenchError("a noise spectrum needs at least three points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BenchError("a noise spectrum holds a non-finite value")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise BenchError("a noise spectrum holds a zero or negative value")
    weights = 1.0 / density
    matrix = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) * weights[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


# loop shaping

def loop_transfers(loop, frequency):
    """Closed-loop transfers at frequency (Hz).

    Returns the output's response to the reference (H, times N outside), to
    the oscillator's own phase (1 - H), and the parts of H through the main and
    the proportional path, which a current injected at that pump follows.
    """
    omega = 2.0 * math.pi * np.asarray(frequency, dtype=float)
    gain = model.open_loop(loop, omega)
    integral = model.open_loop(dataclasses.replace(loop, df_prop=0.0), omega, delay=False)
    proportional = model.open_loop(dataclasses.replace(loop, i_cp=0.0), omega, delay=False)
    return {
        "reference": gain / (1.0 + gain),
        "oscillator": 1.0 / (1.0 + gain),
        "main_pump": integral / (1.0 + gain),
        "prop_pump": proportional / (1.0 + gain),
    }


def pump_phase_noise(transfer, density, current, n):
    """L(f) at the output of a pump current noise (A^2/Hz) on a pump of current (A)."""
    return 0.5 * np.abs(transfer) ** 2 * (2.0 * math.pi * n / current) ** 2 * density


def frequency_phase_noise(offset, density):
    """L(f) of a free-running frequency noise of density (Hz^2/Hz)."""
    return 0.5 * density / np.asarray(offset, dtype=float) ** 2


# jitter

def _grid(f0, tau, low):
    top = 20.0 * f0
    step = min(1.0 / (40.0 * tau), f0 / 40.0)
    knee = min(100.0 * step, top)
    return np.unique(np.concatenate([np.geomspace(low, knee, 400), np.arange(knee, top, step)]))


def integrated_jitter(frequency, level, f0, band=JITTER_BAND):
    """rms jitter (s) from L(f) (1/Hz, linear) integrated over band."""
    frequency = np.asarray(frequency, dtype=float)
    level = np.asarray(level, dtype=float)
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise BenchError("the phase-noise curve does not cover the jitter band")
    fine = np.geomspace(band[0], band[1], 4000)
    # log-log interpolation follows the power laws of the curve between its points
    values = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(level)))
    phase_variance = 2.0 * np.trapezoid(values, fine)
    return math.sqrt(phase_variance) / (2.0 * math.pi * f0)


def accumulated_jitter(spectrum, f0, cycles, low=CURVE_BAND[0]):
    """rms jitter (s) of the time between an edge and the edge cycles later.

    spectrum is a callable giving S_phi(f) in rad^2/Hz.  The integral of
    S_phi 4 sin^2(pi f tau) runs to 20 f0, and the tail beyond is added as for
    a 1/f^2 spectrum, where sin^2 averages to one half.
    """
    tau = cycles / f0
    grid = _grid(f0, tau, low)
    density = spectrum(grid)
    variance = np.trapezoid(density * 4.0 * np.sin(math.pi * grid * tau) ** 2, grid)
    variance += 2.0 * density[-1] * grid[-1]
    return math.sqrt(variance) / (2.0 * math.pi * f0)


def supply_jitter(sensitivity, loop, f0, ripple_pp=RIPPLE_PP, band=RIPPLE_BAND, points=RIPPLE_POINTS):
    """Largest peak-to-peak jitter (s) for sinusoidal supply ripple swept over band.

    The ring's frequency follows the supply at sensitivity (Hz/V); its phase
    deviation is that frequency deviation over the ripple frequency, reduced
    by the loop's 1 - H.
    """
    ripple = np.geomspace(band[0], band[1], points)
    shaping = np.abs(loop_transfers(loop, ripple)["oscillator"])
    amplitude = abs(sensitivity) * 0.5 * ripple_pp / ripple * shaping
    deviation = 2.0 * amplitude / (2.0 * math.pi * f0)
    worst = int(np.argmax(deviation))
    return float(deviation[worst]), float(ripple[worst])


def band_loop(frequency, loops):
    """The loop parameters, of those measured, whose N f_ref lies nearest frequency on a log scale.

    K_v and the proportional step both scale with the ring's frequency in a
    self-biased loop, so K_v / N and df_p / N, which set the transfer, change
    little from one ratio to the next, and the nearest measured ratio stands
    for a band's own.
    """
    if not loops:
        raise BenchError("no loop parameters to shape the supply ripple with")
    return min(loops.values(), key=lambda loop: (abs(math.log(frequency / (loop.n * loop.f_ref))), -loop.n))


def ripple_figures(bands, loops):
    """Supply-ripple jitter of every band and the worst of them (model estimate).

    bands maps each band to its ring frequency (Hz) and supply sensitivity
    k_vdd (Hz/V) at the measured point, loops maps N to the loop parameters at
    that ratio.  Each band takes the transfer of band_loop() and its own
    frequency for the conversion to time.
    """
    if not bands:
        raise BenchError("no band has a supply sensitivity")
    out = {}
    worst = None
    for band in sorted(bands):
        point = bands[band]
        try:
            frequency, sensitivity = float(point["frequency"]), float(point["k_vdd"])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"band {band}: garbled supply sensitivity {point!r}") from None
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(sensitivity)):
            raise BenchError(f"band {band}: ring at {frequency} Hz with {sensitivity} Hz/V of supply")
        loop = band_loop(frequency, loops)
        loop.check()
        peak, where = supply_jitter(sensitivity, loop, frequency)
        out[f"supply_jitter_band{band}_pp_ps"] = peak * 1e12
        out[f"kvdd_band{band}_mhz_per_v"] = sensitivity / 1e6
        out[f"f_supply_band{band}_mhz"] = frequency / 1e6
        out[f"supply_n_band{band}"] = loop.n
        if worst is None or peak > worst[0]:
            worst = (peak, where, band)
    out["supply_jitter_pp_ps"] = worst[0] * 1e12
    out["supply_worst_mhz"] = worst[1] / 1e6
    out["supply_worst_band"] = worst[2]
    return out


# decks

def vco_lines(netlist):
    """The vco's body at top level, so that the ring nodes can be driven and probed.

    The body is taken from the netlist that signoff gives, which every deck also
    includes, so the subcircuits of a schematic vco stay defined.
    """
    return [re.sub(r"(?<![\w.#])vss(?![\w.#])", "0", line, flags=re.IGNORECASE) for line in vco_body(netlist)]


def band_sources(corner, band):
    bits = [(band >> k) & 1 for k in (2, 1, 0)]
    return [f"v{name} {name} 0 {bit * corner.vdd}" for name, bit in zip(("b2", "b1", "b0"), bits)]


def oscillator(corner, band, vctrl, bias=True):
    """The ring with its phase buffers, feed inverters and lane loads, as the loop has it.

    The divider behind the feed inverter is left out: it is two stages from the
    ring, and it would cost a third of the run time.
    """
    lines = [
        *vco_lines(corner.netlist),
        f".param vdd={corner.vdd}",
        "vsupply vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.6f}",
        "ven en 0 {vdd}",
        *band_sources(corner, band),
        *[f"clane{k} ph{k} 0 50f" for k in range(8)],
        *pll_wire("cw_vbp"),
        *pll_wire("cw_vbn"),
    ]
    if bias:
        lines.append("xbias vctrl en vbp vbn vdd 0 bias_gen")
    else:
        # bias generator beside the ring, for its operating point only
        lines += [
            "xbias vctrl en bias_vbp bias_vbn vdd 0 bias_gen",
            "vvbp vbp 0 0.9",
            "vvbn vbn 0 0.8",
        ]
    return "\n".join(lines) + "\n"


def pll_lines(prefix):
    # imported here, because the model bench in loopbench imports this module
    from radphase import loopbench
    return loopbench.pll_lines(prefix)


def pll_wire(name):
    return pll_lines(name + " ")


def frequency_lines(label, f_guess, cycles, first):
    """Control lines that run the ring for cycles periods and echo its frequency from rising edge first on."""
    step = 1 / f_guess / FREQUENCY_STEPS
    return [
        f"tran {step:.4e} {cycles / f_guess:.4e} 0 {step:.4e}",
        "let f_run = 0",
        "let t_first = 0",
        "let t_next = 0",
        "let t_last = 0",
        f"meas tran t_first when v(s0p)=v(s0n) rise={first}",
        f"meas tran t_next when v(s0p)=v(s0n) rise={first + 1}",
        "meas tran t_last when v(s0p)=v(s0n) rise=last",
        "if t_next > t_first",
        "  let cycles = floor((t_last - t_first)/(t_next - t_first) + 0.5)",
        "  let f_run = cycles/(t_last - t_first)",
        "end",
        f"echo \"f_{label} = $&f_run\"",
        "destroy all",
    ]


def unbalanced_start(corner):
    # unbalanced start, so the ring never rests at its balanced point
    return f".ic v(s0p)={corner.vdd:.3f} v(s0n)=0.6"


def sensitivity_runs(corner, band, vctrl, f_guess):
    """Ring frequency at vdd +- SUPPLY_STEP with vdd - vctrl held, and its gains on vbp and vbn.

    The supply runs read the same settled edges as the band runs of
    band_supply_deck(), and are compared with each other only.
    """
    supply = supply_deck(corner, [("vdd", band, vctrl, f_guess)])

    held = [
        oscillator(corner, band, vctrl, bias=False),
        unbalanced_start(corner),
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "op",
        "let vbp_op = v(bias_vbp)",
        "let vbn_op = v(bias_vbn)",
        "set vbp_op = \"$&vbp_op\"",
        "set vbn_op = \"$&vbn_op\"",
        "echo \"vbp_op = $vbp_op\"",
        "echo \"vbn_op = $vbn_op\"",
        "destroy all",
    ]
    for label, dvbp, dvbn in (("held", 0, 0), ("vbp_up", BIAS_STEP, 0), ("vbn_up", 0, BIAS_STEP)):
        held += [
            f"let level = $vbp_op + {dvbp}",
            "alter vvbp dc = $&level",
            f"let level = $vbn_op + {dvbn}",
            "alter vvbn dc = $&level",
            *frequency_lines(label, f_guess, BIAS_CYCLES, 4),
        ]
    held.append(".endc")

    # the two decks are independent, so they run side by side where cores are idle
    with ThreadPoolExecutor(side_by_side(2)) as pool:
        supply_run = pool.submit(run_ngspice, corner, "noise_supply", supply, measures_may_fail=True)
        held_run = pool.submit(run_ngspice, corner, "noise_bias_gain", "\n".join(held), measures_may_fail=True)
        found = read_values(supply_run.result(), ["f_vdd_up", "f_vdd_down"])
        found.update(read_values(held_run.result(), ["vbp_op", "vbn_op", "f_held", "f_vbp_up", "f_vbn_up"]))
    for name, value in found.items():
        if name.startswith("f_") and value <= 0:
            raise BenchError(f"the ring found no steady oscillation in the {name[2:]} run")
    return {
        "frequency": 0.5 * (found["f_vdd_up"] + found["f_vdd_down"]),
        "k_vdd": (found["f_vdd_up"] - found["f_vdd_down"]) / (2 * SUPPLY_STEP),
        "k_vbp": (found["f_vbp_up"] - found["f_held"]) / BIAS_STEP,
        "k_vbn": (found["f_vbn_up"] - found["f_held"]) / BIAS_STEP,
        "vbp": found["vbp_op"],
        "vbn": found["vbn_op"],
    }


def edge_lines(label, f_guess, first, last, steps):
    """Control lines that run the ring to half a period past rising edge last and echo its
    frequency from edge first."""
    step = 1 / f_guess / steps
    return [
        f"tran {step:.4e} {(last + 0.5) / f_guess:.4e} 0 {step:.4e}",
        "let f_run = 0",
        "let t_first = 0",
        "let t_last = 0",
        f"meas tran t_first when v(s0p)=v(s0n) rise={first}",
        f"meas tran t_last when v(s0p)=v(s0n) rise={last}",
        "if t_last > t_first",
        f"  let f_run = {last - first}/(t_last - t_first)",
        "end",
        f"echo \"f_{label} = $&f_run\"",
        "destroy all",
    ]


def supply_edges(frequency):
    """First and last rising edge of a band's supply runs: the window opens once SUPPLY_SETTLE
    has passed, and never before edge SUPPLY_LEAST_EDGE."""
    first = max(SUPPLY_LEAST_EDGE, math.ceil(SUPPLY_SETTLE * frequency))
    return first, first + SUPPLY_WINDOW


def supply_deck(corner, points):
    """The ring at each point (label, band, vctrl, frequency), at vdd +- SUPPLY_STEP with vdd -
    vctrl held, echoing f_{label}_up and f_{label}_down.  Both runs of a point start on the
    ring's travelling wave, take SUPPLY_STEPS a period and read the same edges."""
    _, first_band, first_vctrl, _ = points[0]
    lines = [
        oscillator(corner, first_band, first_vctrl),
        ring_start(corner.vdd, first_vctrl, prefix=""),
        ".options method=trap klu noopiter",
        ".control",
        "set num_threads=1",
        "save v(s0p) v(s0n)",
    ]
    for label, band, vctrl, frequency in points:
        bits = [(band >> k) & 1 for k in (2, 1, 0)]
        for direction, step in (("up", SUPPLY_STEP), ("down", -SUPPLY_STEP)):
            level = corner.vdd + step
            lines += [
                f"alter vsupply dc = {level:.5f}",
                f"alter ven dc = {level:.5f}",
                f"alter vctrl dc = {vctrl + step:.6f}",
                *[f"alter v{name} dc = {bit * level:.5f}" for name, bit in zip(("b2", "b1", "b0"), bits)],
                *edge_lines(f"{label}_{direction}", frequency, *supply_edges(frequency), SUPPLY_STEPS),
            ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def band_supply_deck(corner, bands, frequencies):
    """The supply runs of each of bands at mid-window."""
    vctrl = corner.vdd - corner.window["win_mid"]
    return supply_deck(corner, [(f"b{band}", band, vctrl, frequencies[band]) for band in bands])


def band_sensitivities(values, bands, frequencies):
    """Frequency and supply sensitivity of each band from the echoed f_b{band}_up and _down (Hz)."""
    out = {}
    for band in bands:
        up, down = values[f"f_b{band}_up"], values[f"f_b{band}_down"]
        if up <= 0 or down <= 0:
            raise BenchError(f"band {band}: the ring found no steady oscillation in a supply run")
        frequency = 0.5 * (up + down)
        if abs(frequency / frequencies[band] - 1) > 0.05:
            raise BenchError(f"band {band}: the supply runs give {frequency / 1e6:.1f} MHz against "
                             f"{frequencies[band] / 1e6:.1f} MHz at mid-window")
        out[band] = {"frequency": frequency, "k_vdd": (up - down) / (2 * SUPPLY_STEP)}
    return out


def band_sensitivity_runs(corner, table):
    """Supply sensitivity of every band at mid-window, from the band grid's frequencies there,
    and the CPU seconds of its runs.  The faster and the slower half of the bands run in two
    decks, side by side where cores are idle."""
    bands = sorted(table)
    half = (len(bands) + 1) // 2
    groups = {name: group for name, group in (("fast", bands[:half]), ("slow", bands[half:])) if group}
    with ThreadPoolExecutor(side_by_side(len(groups))) as pool:
        runs = {name: pool.submit(run_ngspice, corner, f"supply_bands_{name}", band_supply_deck(corner, group, table),
                                  measures_may_fail=True) for name, group in groups.items()}
        values = {}
        for name, group in groups.items():
            values.update(read_values(runs[name].result(), [f"f_b{band}_{label}" for band in group
                                                             for label in ("up", "down")]))
    cpu = ngspice_cpu(corner, *[f"supply_bands_{name}" for name in groups])
    return band_sensitivities(values, bands, table), cpu


def kick_run(corner, band, vctrl, frequency):
    """One transient with KICKS charge kicks into s0p, one every KICK_CYCLES periods at spread phases.

    The kicks alternate in sign.  Charge of one sign would build up on the
    floating bottom plates of the band bank in band 0 and move the waveform
    over the run.  Returns the waveforms of the ring nodes and bias lines, the
    kick centres and their charges.
    """
    period = 1.0 / frequency
    start = 3e-9
    centres = np.array([start + (START_CYCLES + KICK_CYCLES * k + (k + 0.5) / KICKS) * period for k in range(KICKS)])
    charges = KICK_CHARGE * (1 - 2 * (np.arange(KICKS) % 2))
    points = ["0 0"]
    for centre, charge in zip(centres, charges):
        level = charge / (KICK_WIDTH + KICK_EDGE)
        first = centre - 0.5 * KICK_WIDTH - KICK_EDGE
        points += [f"{first:.9e} 0", f"{first + KICK_EDGE:.9e} {level:.6e}",
                   f"{first + KICK_EDGE + KICK_WIDTH:.9e} {level:.6e}",
                   f"{first + 2 * KICK_EDGE + KICK_WIDTH:.9e} 0"]
    stop = centres[-1] + (KICK_SETTLE + 2) * period
    step = period / STEPS_PER_CYCLE
    signals = " ".join(f"v({node})" for node in RING_NODES + ("vbp", "vbn"))
    body = "\n".join([
        oscillator(corner, band, vctrl),
        unbalanced_start(corner),
        # charge kicks into s0p, a test stimulus outside the circuit
        "ikick 0 s0p pwl(" + " ".join(points) + ")",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        f"save {signals}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata kick_waves.txt {signals}",
        ".endc",
    ])
    run_ngspice(corner, "noise_kicks", body)
    time, waves = measure.read_wrdata(os.path.join(corner.folder, "kick_waves.txt"))
    return time, dict(zip(RING_NODES + ("vbp", "vbn"), waves)), centres, charges


def rising_edges(time, waves):
    return measure.crossings(time, waves["s0p"] - waves["s0n"], 0.0, "rise")


def frozen_points(time, waves, edges, last_kick):
    """Node voltages at FROZEN_POINTS instants spread over the last settled cycle of the kick run."""
    after = edges[edges > last_kick]
    if after.size < KICK_SETTLE + 2:
        raise BenchError("the kick run ends too soon after its last kick")
    begin, end = after[KICK_SETTLE], after[KICK_SETTLE + 1]
    instants = begin + (end - begin) * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    phases = 2.0 * math.pi * np.arange(FROZEN_POINTS) / FROZEN_POINTS
    levels = {name: np.interp(instants, time, wave) for name, wave in waves.items()}
    window = (time >= begin) & (time <= end)
    swing = float(np.ptp(waves["s0p"][window]))
    return phases, levels, swing


def frozen_noise(corner, band, vctrl, levels):
    """Noise current into s0p, and its capacitance, with the ring held at each frozen instant."""
    held = RING_NODES + ("vbp", "vbn")
    lines = [
        oscillator(corner, band, vctrl, bias=False).replace("vvbp vbp 0 0.9\n", "").replace("vvbn vbn 0 0.8\n", ""),
        *[f"vhold_{node} {node} 0 dc {levels[node][0]:.6f} ac 0" for node in held],
        # current into the held node, read as a voltage on one ohm
        "hsense sense 0 vhold_s0p 1",
        ".control",
        "set num_threads=1",
    ]
    for point in range(FROZEN_POINTS):
        lines += [f"alter vhold_{node} dc = {levels[node][point]:.6f}" for node in held]
        lines += [
            "alter vhold_s0p ac = 1",
            "ac lin 1 100meg 100meg",
            "let c_node = abs(imag(i(vhold_s0p)))/(2*3.141592653589793*1e8)",
            f"echo \"c_node{point} = $&c_node\"",
            "destroy all",
            "alter vhold_s0p ac = 0",
            f"noise v(sense) vhold_s0p dec 5 {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}",
            "setplot noise1",
            f"wrdata frozen{point}.txt onoise_spectrum",
            "destroy all",
        ]
    lines.append(".endc")
    text = run_ngspice(corner, "noise_frozen", "\n".join(lines))
    capacitance = read_values(text, [f"c_node{point}" for point in range(FROZEN_POINTS)])
    spectra = [read_spectrum(os.path.join(corner.folder, f"frozen{point}.txt")) for point in range(FROZEN_POINTS)]
    return np.array([capacitance[f"c_node{point}"] for point in range(FROZEN_POINTS)]), spectra


def read_spectrum(path):
    frequency, (density,) = measure.read_wrdata(path)
    return frequency, density**2


def pfd_on_time(corner, f_ref):
    """Equivalent width of the up pulse with ref and fb coincident, the time both pumps conduct in lock."""
    period = 1.0 / f_ref
    body = "\n".join([
        includes(),
        f".param vdd={corner.vdd}",
        "vsupply vdd 0 {vdd}",
        # ref and fb coincident, from 50 ohm with 80 ps edges
        f"vref ref_source 0 pulse(0 {corner.vdd} 2n 80p 80p {period / 2:.4e} {period:.4e})",
        f"vfb fb_source 0 pulse(0 {corner.vdd} 2n 80p 80p {period / 2:.4e} {period:.4e})",
        "rref ref_source ref 50",
        "rfb fb_source fb 50",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "ven en 0 {vdd}",
        f"vctrl vctrl 0 {corner.vdd - corner.window['win_mid']:.4f}",
        "xbias vctrl en vbp vbn vdd 0 bias_gen",
        *pump_instances(),
        *pll_wire("cw_up"), *pll_wire("cw_upb"), *pll_wire("cw_dn"), *pll_wire("cw_dnb"),
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran 2p {2e-9 + 1.5 * period:.4e} 0 20p",
        # area of the up pulse at the second reference edge, past the power-up
        # state, so that a pulse that stays short of vdd/2 still counts
        f"meas tran up_area integ v(up) from={1e-9 + period:.4e} to={2e-9 + 1.5 * period:.4e}",
        f"let on_time = up_area/{corner.vdd}",
        "echo \"on_time = $&on_time\"",
        ".endc",
    ])
    on_time = read_values(run_ngspice(corner, "noise_pfd", body), ["on_time"])["on_time"]
    if not 0 < on_time < 0.5 * period:
        raise BenchError(f"pfd pulse of {on_time * 1e12:.0f} ps with ref and fb coincident")
    return on_time


def pump_instances():
    """Both pumps as pll instantiates them, with enable on en and vss as node 0."""
    lines = []
    for line in pll_lines("xpump_"):
        lines.append(re.sub(r"\bpump_en\b", "en", line))
    if not any(line.startswith("xpump_main ") for line in lines) or not any(line.startswith("xpump_prop ") for line in lines):
        raise BenchError("spice/pll.sp lacks xpump_main or xpump_prop")
    return lines


def pump_noise(corner, vctrl):
    """Output current noise of both pumps in lock (both on and both idle), and their currents.

    vctrl and vbp are held at the locked point, so each pump's short-circuit
    noise is read; vbn is held at the bias generator's level, because its own
    noise belongs to the bias line.
    """
    lines = [
        includes(),
        f".param vdd={corner.vdd}",
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vhold_vctrl vctrl 0 dc {vctrl:.6f} ac 0",
        "xbias vctrl en bias_vbp bias_vbn vdd 0 bias_gen",
        "vhold_vbp vbp 0 dc 0.9 ac 0",
        "vhold_vbn vbn 0 dc 0.8",
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        *pump_instances(),
        "hmain main_sense 0 vhold_vctrl 1",
        "hprop prop_sense 0 vhold_vbp 1",
        ".control",
        "set num_threads=1",
        "op",
        "let vbp_op = v(bias_vbp)",
        "let vbn_op = v(bias_vbn)",
        "set vbp_op = \"$&vbp_op\"",
        "set vbn_op = \"$&vbn_op\"",
        "alter vhold_vbp dc = $vbp_op",
        "alter vhold_vbn dc = $vbn_op",
    ]
    states = {"up": (1, 0), "dn": (0, 1), "on": (1, 1), "idle": (0, 0)}
    for state, (up, dn) in states.items():
        lines += [
            f"alter vup dc = {up * corner.vdd}",
            f"alter vupb dc = {(1 - up) * corner.vdd}",
            f"alter vdn dc = {dn * corner.vdd}",
            f"alter vdnb dc = {(1 - dn) * corner.vdd}",
        ]
        if state in ("up", "dn"):
            lines += [
                "op",
                f"let i_main_{state} = abs(i(vhold_vctrl))",
                f"let i_prop_{state} = abs(i(vhold_vbp))",
                f"echo \"i_main_{state} = $&i_main_{state}\"",
                f"echo \"i_prop_{state} = $&i_prop_{state}\"",
                "destroy all",
            ]
        else:
            for pump, sense, source in (("main", "main_sense", "vhold_vctrl"), ("prop", "prop_sense", "vhold_vbp")):
                lines += [
                    f"noise v({sense}) {source} dec 5 {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}",
                    "setplot noise1",
                    f"wrdata pump_{pump}_{state}.txt onoise_spectrum",
                    "destroy all",
                ]
    lines.append(".endc")
    text = run_ngspice(corner, "noise_pumps", "\n".join(lines))
    values = read_values(text, ["i_main_up", "i_main_dn", "i_prop_up", "i_prop_dn"])
    result = {
        "i_main": 0.5 * (values["i_main_up"] + values["i_main_dn"]),
        "i_prop": 0.5 * (values["i_prop_up"] + values["i_prop_dn"]),
    }
    for pump in ("main", "prop"):
        for state in ("on", "idle"):
            result[f"{pump}_{state}"] = read_spectrum(os.path.join(corner.folder, f"pump_{pump}_{state}.txt"))
    return result


def bias_noise(corner, band, vctrl, k_vbp, k_vbn):
    """Frequency noise (Hz^2/Hz) that the bias generator's noise on vbp and vbn gives the ring."""
    lines = [
        includes("spice/divider.sp"),
        f".param vdd={corner.vdd}",
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vctrl vctrl 0 dc {vctrl:.6f} ac 0",
        *band_sources(corner, band),
        "xbias vctrl en vbp vbn vdd 0 bias_gen",
        "xvco vbp vbn b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd 0 vco",
        "xdivider div_in vdd 0 0 fbout vdd 0 divider",
        *[f"clane{k} ph{k} 0 50f" for k in range(8)],
        *pll_wire("cw_vbp"),
        *pll_wire("cw_vbn"),
        # ring frequency deviation, k_vbp v(vbp) + k_vbn v(vbn), in Hz
        f"efrequency_vbp partial 0 vbp 0 {k_vbp:.5e}",
        f"efrequency_vbn deviation partial vbn 0 {k_vbn:.5e}",
        ".control",
        "set num_threads=1",
        f"noise v(deviation) vctrl dec 5 {BIAS_BAND[0]:.3e} {BIAS_BAND[1]:.3e}",
        "setplot noise1",
        "wrdata bias_deviation.txt onoise_spectrum",
        "destroy all",
        f"noise v(vbp) vctrl dec 5 {BIAS_BAND[0]:.3e} {BIAS_BAND[1]:.3e}",
        "setplot noise1",
        "wrdata bias_vbp.txt onoise_spectrum",
        "destroy all",
        f"noise v(vbn) vctrl dec 5 {BIAS_BAND[0]:.3e} {BIAS_BAND[1]:.3e}",
        "setplot noise1",
        "wrdata bias_vbn.txt onoise_spectrum",
        ".endc",
    ]
    run_ngspice(corner, "noise_bias", "\n".join(lines))
    return {name: read_spectrum(os.path.join(corner.folder, f"bias_{name}.txt")) for name in ("deviation", "vbp", "vbn")}


# the estimate

class Spectrum:
    """A measured density, interpolated in log-log and held flat beyond its ends."""

    def __init__(self, frequency, density):
        self.log_frequency = np.log(np.asarray(frequency, dtype=float))
        self.log_density = np.log(np.asarray(density, dtype=float))

    def __call__(self, frequency):
        return np.exp(np.interp(np.log(frequency), self.log_frequency, self.log_density))


@dataclasses.dataclass
class NoiseModel:
    f0: float
    loop: model.LoopParameters
    gamma_rms: float
    gamma_dc: float
    white: float
    flicker: float
    q_max: float
    nodes: int
    bias_deviation: Spectrum
    main_pump: tuple
    prop_pump: tuple
    i_main: float
    i_prop: float
    reference_dbc: float = REFERENCE_DBC
    divider_dbc: float = DIVIDER_DBC

    def curves(self, frequency):
        """L(f) (1/Hz) at the output, by source."""
        frequency = np.asarray(frequency, dtype=float)
        shaping = loop_transfers(self.loop, frequency)
        oscillator = np.abs(shaping["oscillator"]) ** 2
        ring = self.nodes * (white_phase_noise(frequency, self.gamma_rms, self.white, self.q_max)
                             + flicker_phase_noise(frequency, self.gamma_dc, self.flicker, self.q_max))
        n2 = self.loop.n**2 * np.abs(shaping["reference"]) ** 2
        return {
            "ring": ring * oscillator,
            "bias": frequency_phase_noise(frequency, self.bias_deviation(frequency)) * oscillator,
            "main_pump": pump_phase_noise(shaping["main_pump"], pulsed(frequency, *self.main_pump), self.i_main, self.loop.n),
            "prop_pump": pump_phase_noise(shaping["prop_pump"], pulsed(frequency, *self.prop_pump), self.i_prop, self.loop.n),
            "reference": 10 ** (self.reference_dbc / 10) * n2,
            "divider": 10 ** (self.divider_dbc / 10) * n2,
        }

    def total(self, frequency):
        return sum(self.curves(frequency).values())

    def free_running_ring(self, frequency):
        return self.nodes * (white_phase_noise(frequency, self.gamma_rms, self.white, self.q_max)
                             + flicker_phase_noise(frequency, self.gamma_dc, self.flicker, self.q_max))


def pulsed(frequency, white_on, flicker_on, white_idle, flicker_idle, duty):
    """Mean density of a pump that is on for a fraction duty of each reference cycle.

    White noise switched on and off keeps duty of its density; a flicker
    current, slow against the reference, keeps duty squared.
    """
    return (duty * white_on + duty**2 * flicker_on / frequency
            + (1 - duty) * white_idle + (1 - duty) ** 2 * flicker_idle / frequency)


def figures(noise_model):
    f0 = noise_model.f0
    grid = np.geomspace(*CURVE_BAND, CURVE_POINTS)
    curves = noise_model.curves(grid)
    total = sum(curves.values())
    out = {
        "jitter_rms_ps": integrated_jitter(grid, total, f0) * 1e12,
        "period_jitter_ps": accumulated_jitter(lambda f: 2 * noise_model.total(f), f0, 1) * 1e12,
        "jitter_200_ps": accumulated_jitter(lambda f: 2 * noise_model.total(f), f0, ACCUMULATED_CYCLES) * 1e12,
    }
    for source, curve in curves.items():
        out[f"jitter_{source}_ps"] = integrated_jitter(grid, curve, f0) * 1e12
    out["ring_l_1mhz_dbc"] = 10 * math.log10(float(noise_model.free_running_ring(1e6)))
    return out, grid, curves


def write_curves(path, grid, curves):
    names = list(curves)
    table = np.column_stack([grid] + [10 * np.log10(curves[name]) for name in names]
                            + [10 * np.log10(sum(curves.values()))])
    header = "frequency_hz " + " ".join(names) + " total\nL(f) in dBc/Hz by source (model estimate)"
    np.savetxt(path, table, fmt="%.6e", header=header)


def read_curves(path):
    with open(path) as handle:
        first = handle.readline()
    if not first.startswith("# frequency_hz "):
        raise BenchError(f"{path} is not a phase-noise curves file")
    names = first[2:].split()[1:]
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(names) + 1 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a garbled table")
    return table[:, 0], {name: table[:, k + 1] for k, name in enumerate(names)}


def estimate(corner, band, vctrl, loop):
    """Phase noise and jitter of the locked loop at corner, band and vctrl (model estimate).

    The supply ripple is taken at this point alone.  Returns the figures and
    writes phase_noise.txt in corner.folder.
    """
    loop.check()
    measured = noise_runs(corner, band, vctrl, loop.n * loop.f_ref)
    out = finish(corner, measured, loop)
    supply_pp, supply_worst = supply_jitter(measured["ring"]["k_vdd"], loop, measured["ring"]["frequency"])
    out.update({"supply_jitter_pp_ps": supply_pp * 1e12, "supply_worst_mhz": supply_worst / 1e6})
    return out


def noise_runs(corner, band, vctrl, f_target):
    """The ring's, pumps', pfd's and bias generator's simulations behind the estimate, at
    band and vctrl near f_target.  They need no loop parameters, so the model bench starts
    them as soon as vctrl is known."""
    ring = sensitivity_runs(corner, band, vctrl, f_target)
    frequency = ring["frequency"]
    if abs(frequency / f_target - 1) > 0.05:
        raise BenchError(f"the ring runs at {frequency / 1e6:.1f} MHz at vctrl = {vctrl:.4f} V, "
                         f"not near {f_target / 1e6:.0f} MHz")

    time, waves, centres, charges = kick_run(corner, band, vctrl, frequency)
    edges = rising_edges(time, waves)
    # the start-up cycles are left out, three before the first kick are kept
    edges = edges[edges > centres[0] - 3.2 / frequency]
    shifts, phases, period = phase_shifts(edges, centres, 1.0 / frequency)
    frozen_phases, levels, swing = frozen_points(time, waves, edges, centres[-1])
    capacitance, spectra = frozen_noise(corner, band, vctrl, levels)
    q_max = float(np.mean(capacitance)) * swing
    gamma = isf_samples(shifts, charges, q_max)
    gamma_fit = fourier_fit(phases, gamma, ISF_ORDER)
    parts = np.array([fit_white_flicker(*spectrum) for spectrum in spectra])
    gamma_rms, gamma_dc, white, flicker = effective_gammas(
        gamma_fit, periodic_interpolation(frozen_phases, parts[:, 0]), periodic_interpolation(frozen_phases, parts[:, 1]))

    pumps = pump_noise(corner, vctrl)
    on_time = pfd_on_time(corner, F_REF)
    bias = bias_noise(corner, band, vctrl, ring["k_vbp"], ring["k_vbn"])
    return dict(ring=ring, phases=phases, gamma=gamma, gamma_fit=gamma_fit, gamma_rms=gamma_rms,
                gamma_dc=gamma_dc, white=white, flicker=flicker, q_max=q_max, pumps=pumps,
                on_time=on_time, bias=bias)


def finish(corner, measured, loop):
    """The figures of the estimate from noise_runs()'s simulations and the loop's parameters."""
    loop.check()
    ring, pumps, bias = measured["ring"], measured["pumps"], measured["bias"]
    phases, gamma, gamma_fit = measured["phases"], measured["gamma"], measured["gamma_fit"]
    gamma_rms, gamma_dc, q_max = measured["gamma_rms"], measured["gamma_dc"], measured["q_max"]
    white, flicker, on_time = measured["white"], measured["flicker"], measured["on_time"]
    frequency = ring["frequency"]
    duty = on_time * loop.f_ref

    def pump_parts(name):
        return (*fit_white_flicker(*pumps[f"{name}_on"]), *fit_white_flicker(*pumps[f"{name}_idle"]), duty)

    noise_model = NoiseModel(
        f0=frequency, loop=loop, gamma_rms=gamma_rms, gamma_dc=gamma_dc, white=white, flicker=flicker,
        q_max=q_max, nodes=len(RING_NODES), bias_deviation=Spectrum(*bias["deviation"]),
        main_pump=pump_parts("main"), prop_pump=pump_parts("prop"), i_main=pumps["i_main"], i_prop=pumps["i_prop"])
    out, grid, curves = figures(noise_model)
    write_curves(os.path.join(corner.folder, "phase_noise.txt"), grid, curves)
    np.savetxt(os.path.join(corner.folder, "isf.txt"), np.column_stack([phases, gamma]),
               fmt="%.6e", header="phase_rad gamma (kicks into s0p)")

    out.update({
        "kvdd_mhz_per_v": ring["k_vdd"] / 1e6,
        "kvbp_mhz_per_v": ring["k_vbp"] / 1e6,
        "kvbn_mhz_per_v": ring["k_vbn"] / 1e6,
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "isf_peak": float(np.max(np.abs(gamma))),
        "isf_fit_residual": float(np.sqrt(np.mean((gamma_fit(phases) - gamma) ** 2)) / math.sqrt(np.mean(gamma**2))),
        "q_max_fc": q_max * 1e15,
        "kick_fraction": KICK_CHARGE / q_max,
        "node_white_a2_per_hz": white,
        "node_flicker_a2": flicker,
        "pfd_on_ps": on_time * 1e12,
        "i_main_ua": pumps["i_main"] * 1e6,
        "i_prop_ua": pumps["i_prop"] * 1e6,
        "f_ring_mhz": frequency / 1e6,
    })
    for name, value in out.items():
        if not math.isfinite(value):
            raise BenchError(f"the noise model gave {name} = {value}")
    return out


def main(argv):
    """Development bench: the model bench's measurements at N = 16, then the estimate."""
    from radphase import blocks, loopbench
    if len(argv) != 1:
        print("usage: python3 -m radphase.noise", file=sys.stderr)
        return 2
    try:
        corner = blocks.corner_from_environment()
        _, _, results = loopbench.run_model(corner, (16,), whole_grid=False)
        op, params, _ = results[16]
        for name, value in estimate(corner, op.band, op.vctrl, params).items():
            loopbench.print_figure(name, value)
    except (BenchError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
