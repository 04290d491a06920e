import math
import warnings
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")
PHASES = 8


def _trace(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"t and {name} must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but {name} has {v.size}")
    if t.size < 2:
        raise ValueError(f"a trace needs at least 2 points, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"t or {name} holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    return t, v


def _edges(edges, name, minimum=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if edges.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds a non-finite value")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value}")
    return value


def read_wrdata(path):
    """Read a wrdata file into (t, [y1, y2, ...]), one x column before every y column."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # an empty file only warns in loadtxt, and the row count below rejects it
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {str(error).split(';')[0]}") from None

    rows, columns = data.shape
    if rows < 2:
        raise ValueError(f"{path}: {rows} data rows, at least 2 are needed")
    if columns % 2:
        raise ValueError(f"{path}: {columns} columns, expected x y pairs")
    if not np.all(np.isfinite(data)):
        row = np.argwhere(~np.isfinite(data))[0][0]
        raise ValueError(f"{path}: non-finite entry in data row {row + 1}")

    t = data[:, 0]
    if np.any(data[:, 0::2] != t[:, None]):
        raise ValueError(f"{path}: the x columns differ from each other")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: x is not strictly increasing")
    return t, [data[:, column] for column in range(1, columns, 2)]


def crossings(t, v, level, edge="rise"):
    """Times (s) where v crosses level, linearly interpolated."""
    t, v = _trace(t, v)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")

    # a sample exactly at level counts as high, so rises and falls alternate
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    if change.size == 0:
        raise ValueError(f"no {edge} crossing of {level}")

    before = v[change] - level
    after = v[change + 1] - level
    fraction = before / (before - after)
    return t[change] + fraction * (t[change + 1] - t[change])


def periods(edges):
    """Intervals (s) between successive edges."""
    return np.diff(_edges(edges, "edges"))


def frequency(t, v, level):
    """Mean frequency (Hz) from the rising edges of v."""
    return float(1.0 / np.mean(periods(crossings(t, v, level, "rise"))))


def phase_errors(ref_edges, fb_edges):
    """Nearest fb edge minus each ref edge (s), positive when fb lags.

    Ref edges more than half an fb period outside the fb record have no partner
    and are left out.
    """
    ref = _edges(ref_edges, "ref_edges")
    fb = _edges(fb_edges, "fb_edges")

    half = 0.5 * np.mean(np.diff(fb))
    ref = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]
    if ref.size < 2:
        raise ValueError("fewer than 2 ref edges overlap the fb edges")

    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    late = fb[after] - ref
    early = fb[after - 1] - ref
    return np.where(np.abs(early) <= np.abs(late), early, late)


def settle_error(errors, cycles=20):
    """Peak deviation (s) of the last cycles phase errors from their mean."""
    errors = np.asarray(errors, dtype=float)
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be an integer of at least 2, got {cycles}")
    if errors.ndim != 1 or errors.size < cycles:
        raise ValueError(f"need at least {cycles} phase errors, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold a non-finite value")

    tail = errors[-int(cycles):]
    return float(np.max(np.abs(tail - np.mean(tail))))


def average_power(t, current, vdd, start, stop):
    """Mean supply power (W) over [start, stop], with current drawn from the supply positive."""
    t, current = _trace(t, current, "current")
    vdd = np.asarray(vdd, dtype=float)
    if vdd.ndim and vdd.shape != t.shape:
        raise ValueError(f"vdd has {vdd.size} points but t has {t.size}")
    if not np.all(np.isfinite(vdd)):
        raise ValueError("vdd holds a non-finite value")
    start, stop = float(start), float(stop)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"[{start}, {stop}] must lie inside [{t[0]}, {t[-1]}] with start < stop")

    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    power = np.interp(grid, t, vdd * current)
    mean = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)) / (stop - start)

    # ngspice counts a supply's own current into its positive node, so i(vdd) must be negated
    if mean <= 0:
        raise ValueError(f"mean power {mean} W is not positive; pass the current drawn from the supply")
    return float(mean)


def spur_dbc(t, v, f_carrier, f_ref):
    """Larger reference sideband at f_carrier +- f_ref, in dBc, from the last whole reference periods."""
    t, v = _trace(t, v)
    f_carrier = _positive(f_carrier, "f_carrier")
    f_ref = _positive(f_ref, "f_ref")
    if f_ref >= f_carrier:
        raise ValueError("f_ref must be below f_carrier")

    # the small offset keeps a record of exactly whole periods from rounding down one
    cycles = math.floor((t[-1] - t[0]) * f_ref + 1e-6)
    if cycles < 8:
        raise ValueError(f"{cycles} reference periods in the record, at least 8 are needed")
    span = cycles / f_ref
    start = t[-1] - span
    if np.count_nonzero(t >= start) < 8 * f_carrier * span:
        raise ValueError("fewer than 8 samples per carrier period")

    # resample at 64 points a carrier period or more, because the square's high harmonics
    # fold back onto the sidebands on a coarse grid
    count = max(np.count_nonzero(t >= start), math.ceil(64 * f_carrier * span))
    uniform = start + np.arange(count) * (span / count)
    samples = np.interp(uniform, t, v)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    samples = (samples - np.mean(samples)) * window
    power = np.abs(np.fft.rfft(samples)) ** 2

    # sum the Hann main lobe, so a carrier slightly off the bin grid still counts whole
    def tone(frequency):
        centre = round(frequency * span)
        return np.sum(power[max(centre - 2, 0):centre + 3])

    carrier = tone(f_carrier)
    sideband = max(tone(f_carrier - f_ref), tone(f_carrier + f_ref))
    if carrier <= 0 or sideband >= carrier:
        raise ValueError(f"no carrier at {f_carrier} Hz stands above its sidebands")
    if sideband <= 0:
        raise ValueError("no energy at either sideband")
    return float(10 * np.log10(sideband / carrier))


def duty_cycle(t, v, level):
    """Smallest and largest duty cycle (percent) over the whole cycles of v, rise to rise."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError("a duty cycle needs at least 2 rising edges")

    # crossings alternate, so the first fall after each rise lies before the next rise
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    duty = 100 * high / np.diff(rises)
    return float(np.min(duty)), float(np.max(duty))


def spacing_error(edge_lists, period):
    """Largest deviation (s) of an adjacent-phase spacing from period / 8, ph7 to ph0 included."""
    if len(edge_lists) != PHASES:
        raise ValueError(f"expected {PHASES} edge lists, got {len(edge_lists)}")
    period = _positive(period, "period")
    phases = [_edges(edges, f"phase {index} edges") for index, edges in enumerate(edge_lists)]
    for index, edges in enumerate(phases):
        if abs(np.mean(np.diff(edges)) / period - 1) > 0.05:
            raise ValueError(f"phase {index} does not run at the given period")

    worst = 0.0
    for index in range(PHASES):
        edges, following = phases[index], phases[(index + 1) % PHASES]
        next_edge = np.searchsorted(following, edges, side="right")
        paired = next_edge < following.size
        if not np.any(paired):
            raise ValueError(f"phase {index} has no edge followed by phase {(index + 1) % PHASES}")
        spacing = following[next_edge[paired]] - edges[paired]
        worst = max(worst, float(np.max(np.abs(spacing - period / PHASES))))
    return worst
