"""Event model of the loop around pll_ctrl.

The ring runs at f = F_band(d) + s df_p, where d = vdd - vctrl, F_band is the
band table and s is the state of the tristate phase detector (+1 up, -1 down)
while the pumps are enabled.  With preset_en high, vctrl relaxes to the tap
through the taps' resistance,

    dd/dt = (d_tap - d) / (R_tap C1),

and with the pumps enabled the main pump moves it at

    dd/dt = s I_cp / C1.

The pumps' switching charge leaves I_cp t_lag on C1 at every ref edge while
they are enabled, raising vctrl, so the loop settles with fb t_lag after ref,
its static phase error.

fb is the ring's phase divided by N = 2 (4 + nsel); it rises at every whole
cycle of that phase.  vctrl stays between the rails, and beyond the table the
bands follow their end segments.
"""

import math
from dataclasses import dataclass

import numpy as np

BANDS = 8


@dataclass
class LoopParams:
    pump_a: float = 1.77e-6
    c1_f: float = 40e-12
    prop_up_hz: float = 181e6
    prop_down_hz: float = 63e6
    r_tap_ohm: float = 10e3
    f_ref_hz: float = 50e6
    vdd: float = 1.8
    # static phase error, fb lagging ref, that the pumps' switching charge holds in lock
    lag_s: float = 0.0

    def __post_init__(self):
        for name in ("pump_a", "c1_f", "prop_up_hz", "prop_down_hz", "r_tap_ohm", "f_ref_hz", "vdd"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"loop parameter {name} must be finite and not negative, got {value}")
        if not (math.isfinite(self.lag_s) and abs(self.lag_s) < 0.5 / self.f_ref_hz):
            raise ValueError(f"static phase error must be finite and under half a reference period, got {self.lag_s}")
        for name in ("c1_f", "r_tap_ohm", "f_ref_hz", "vdd"):
            if getattr(self, name) <= 0:
                raise ValueError(f"loop parameter {name} must be positive")

    @property
    def tau_s(self):
        return self.r_tap_ohm * self.c1_f

    @property
    def slew_v_per_s(self):
        return self.pump_a / self.c1_f

    @property
    def lag_step_v(self):
        """Fall of vdd - vctrl at each ref edge from the pumps' switching charge."""
        return self.pump_a * self.lag_s / self.c1_f


@dataclass(frozen=True)
class Taps:
    """Preset taps as vdd - vctrl in volts, at their real voltages."""

    mid: float
    fast: float
    slow: float

    def __post_init__(self):
        if not all(math.isfinite(v) for v in (self.mid, self.fast, self.slow)):
            raise ValueError("tap voltages must be finite")
        if not self.slow < self.mid < self.fast:
            raise ValueError(f"taps must lie slow < mid < fast below vdd, got {self.slow}, {self.mid}, {self.fast}")

    def drop(self, code):
        return {0: self.mid, 1: self.fast, 2: self.slow, 3: self.mid}[code]


def table_lines(path, form):
    """(line number, fields) of each line of a whitespace table; '#' starts a comment."""
    count = len(form.split())
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != count:
                raise ValueError(f"{path}:{number}: expected '{form}', got {line.strip()!r}")
            yield number, fields


class TapTable:
    """Preset taps measured at several supplies, as vdd - vctrl in volts."""

    def __init__(self, supplies, taps):
        if len(supplies) < 2 or len(supplies) != len(taps):
            raise ValueError("a tap table needs the taps at two supplies or more")
        if any(b <= a for a, b in zip(supplies, supplies[1:])):
            raise ValueError("supplies of a tap table must rise")
        self.supplies = list(supplies)
        self.taps = list(taps)

    @classmethod
    def read(cls, path):
        """Lines of 'vdd slow_v mid_v fast_v'; '#' starts a comment."""
        rows = []
        for number, fields in table_lines(path, "vdd slow_v mid_v fast_v"):
            try:
                vdd, slow, mid, fast = (float(field) for field in fields)
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if not math.isfinite(vdd):
                raise ValueError(f"{path}:{number}: supply is not finite")
            rows.append((vdd, Taps(mid=mid, fast=fast, slow=slow)))
        rows.sort(key=lambda row: row[0])
        return cls([row[0] for row in rows], [row[1] for row in rows])

    def at(self, vdd):
        """Taps at vdd, linear between the measured supplies; outside them is an error."""
        if not self.supplies[0] - 1e-9 <= vdd <= self.supplies[-1] + 1e-9:
            raise ValueError(f"supply {vdd} V lies outside the tap table's {self.supplies[0]} to {self.supplies[-1]} V")
        values = {name: float(np.interp(vdd, self.supplies, [getattr(t, name) for t in self.taps]))
                  for name in ("slow", "mid", "fast")}
        return Taps(**values)


LOOP_NAMES = ("pump_a", "c1_f", "prop_up_hz", "prop_down_hz", "r_tap_ohm", "tap_slow_v", "tap_mid_v", "tap_fast_v")


def read_loop(path, vdd, lag_s=0.0):
    """Loop parameters and taps from lines of 'parameter value' in SI units, as the model bench
    measured them; the supply and the static phase error are given."""
    values = {}
    for number, (name, value) in table_lines(path, "parameter value"):
        if name not in LOOP_NAMES or name in values:
            raise ValueError(f"{path}:{number}: {name} is not a loop parameter or is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value!r} is not a number") from None
    missing = [name for name in LOOP_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path} gives no {', '.join(missing)}")
    params = LoopParams(pump_a=values["pump_a"], c1_f=values["c1_f"], prop_up_hz=values["prop_up_hz"],
                        prop_down_hz=values["prop_down_hz"], r_tap_ohm=values["r_tap_ohm"], vdd=vdd, lag_s=lag_s)
    return params, Taps(mid=values["tap_mid_v"], fast=values["tap_fast_v"], slow=values["tap_slow_v"])


class BandTable:
    """Ring frequency in every band against vdd - vctrl, band 0 fastest."""

    def __init__(self, drops_v, freqs_hz):
        drops = np.asarray(drops_v, dtype=float)
        freqs = np.asarray(freqs_hz, dtype=float)
        if drops.ndim != 1 or drops.size < 2:
            raise ValueError("a band table needs at least two control voltages")
        if freqs.shape != (BANDS, drops.size):
            raise ValueError(f"a band table needs {BANDS} bands of {drops.size} points, got {freqs.shape}")
        if not (np.all(np.isfinite(drops)) and np.all(np.isfinite(freqs))):
            raise ValueError("band table holds a value that is not finite")
        if np.any(np.diff(drops) <= 0):
            raise ValueError("control voltages of a band table must rise")
        if np.any(freqs <= 0):
            raise ValueError("band table frequencies must be positive")
        self.drops = drops
        self.freqs = freqs

    @classmethod
    def read(cls, path):
        """Lines of 'band drop_v f_mhz'; '#' starts a comment."""
        points = {}
        for number, fields in table_lines(path, "band drop_v f_mhz"):
            try:
                band, drop, freq = int(fields[0]), float(fields[1]), float(fields[2])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            if not 0 <= band < BANDS:
                raise ValueError(f"{path}:{number}: band {band} out of range")
            points.setdefault(band, {})[drop] = freq * 1e6
        if sorted(points) != list(range(BANDS)):
            raise ValueError(f"{path}: holds bands {sorted(points)}, not 0 to {BANDS - 1}")
        drops = sorted(points[0])
        for band in range(BANDS):
            if sorted(points[band]) != drops:
                raise ValueError(f"{path}: band {band} is not given at the same control voltages as band 0")
        return cls(drops, [[points[band][d] for d in drops] for band in range(BANDS)])

    @classmethod
    def linear(cls, f_mid_hz, kv_hz_per_v, mid_v, drops_v, ratio=1.0):
        """Bands of gain kv about f_mid at mid_v, each band the last divided by ratio."""
        drops = np.asarray(drops_v, dtype=float)
        top = f_mid_hz + kv_hz_per_v * (drops - mid_v)
        return cls(drops, [top / ratio**band for band in range(BANDS)])

    def frequency(self, band, drop):
        """Linear between the points and along the end segments beyond them, never below zero."""
        drops, curve = self.drops, self.freqs[band]
        if drop < drops[0]:
            f = curve[0] + (drop - drops[0]) * (curve[1] - curve[0]) / (drops[1] - drops[0])
        elif drop > drops[-1]:
            f = curve[-1] + (drop - drops[-1]) * (curve[-1] - curve[-2]) / (drops[-1] - drops[-2])
        else:
            f = np.interp(drop, drops, curve)
        return max(float(f), 0.0)

    def drop_for(self, band, f_hz):
        """Control voltage at which a band runs at f, or None outside the table."""
        curve = self.freqs[band]
        if not curve[0] <= f_hz <= curve[-1]:
            return None
        return float(np.interp(f_hz, curve, self.drops))

    def blend(self, other, weight):
        if not np.array_equal(self.drops, other.drops):
            raise ValueError("blended band tables must share their control voltages")
        return BandTable(self.drops, (1.0 - weight) * self.freqs + weight * other.freqs)

    def scaled(self, factor):
        return BandTable(self.drops, self.freqs * factor)


def guard_taps(cold, hot, slow_edge, fast_edge):
    """Guard taps as vdd - vctrl, placed from band tables at both temperature ends.

    A band holds a target at both temperatures when the target lies between the
    higher of its two slow-edge frequencies and the lower of its two fast-edge
    frequencies.  The slow guard sits where the band's other table reaches the
    first of these, the fast guard where it reaches the second, each taken at
    the band that sets it furthest in, so that a reach check at the guards
    passes only for targets that the band holds at both ends.
    """
    slows, fasts = [], []
    for band in range(BANDS):
        low = max(cold.frequency(band, slow_edge), hot.frequency(band, slow_edge))
        high = min(cold.frequency(band, fast_edge), hot.frequency(band, fast_edge))
        if not low < high:
            raise ValueError(f"band {band} holds no frequency at both temperatures: {low / 1e6:.1f} MHz at the "
                             f"slow edge against {high / 1e6:.1f} MHz at the fast edge")
        slow = [table.drop_for(band, low) for table in (cold, hot)]
        fast = [table.drop_for(band, high) for table in (cold, hot)]
        slows.append(max(d for d in slow if d is not None))
        fasts.append(min(d for d in fast if d is not None))
    slow, fast = max(slows), min(fasts)
    if not slow < fast:
        raise ValueError(f"guard taps cross: slow {slow:.3f} V, fast {fast:.3f} V")
    return slow, fast


@dataclass
class Drift:
    """The band table moves from start to end over [t0, t1], as a part warms or cools."""

    start: BandTable
    end: BandTable
    t0: float
    t1: float

    def weight(self, t):
        if t <= self.t0:
            return 0.0
        if t >= self.t1:
            return 1.0
        return (t - self.t0) / (self.t1 - self.t0)


@dataclass
class Controls:
    band: int = 0
    nsel: int = 4
    bias_en: bool = False
    preset_en: bool = False
    preset_tap: int = 0
    pump_en: bool = False

    @property
    def n(self):
        return 2 * (4 + self.nsel)


class Loop:
    """Phase detector, pumps, loop capacitor and ring around the control logic."""

    def __init__(self, table, taps, params=None, drop=0.0, drift=None, max_step_s=5e-9):
        self.table = table
        self.taps = taps
        self.params = params or LoopParams()
        self.drift = drift
        self.drop = drop
        self.phase = 0.0
        self.detector = 0
        self.t = 0.0
        self.max_step = max_step_s
        self._weight = None
        self._blend = table

    def _table(self, t):
        if self.drift is None:
            return self.table
        weight = self.drift.weight(t)
        if weight != self._weight:
            self._weight = weight
            self._blend = self.drift.start.blend(self.drift.end, weight)
        return self._blend

    def ring_hz(self, controls, drop=None, t=None):
        if not controls.bias_en:
            return 0.0
        drop = self.drop if drop is None else drop
        f = self._table(self.t if t is None else t).frequency(controls.band, drop)
        if controls.pump_en and self.detector > 0:
            f += self.params.prop_up_hz
        elif controls.pump_en and self.detector < 0:
            f -= self.params.prop_down_hz
        return max(f, 0.0)

    def _drop_after(self, controls, h):
        p = self.params
        if controls.preset_en:
            target = self.taps.drop(controls.preset_tap)
            return target + (self.drop - target) * math.exp(-h / p.tau_s)
        if controls.pump_en and self.detector:
            return min(max(self.drop + self.detector * p.slew_v_per_s * h, 0.0), p.vdd)
        return self.drop

    def run(self, t_stop, ref_edges, controls):
        """Advance to t_stop; ref_edges are the phase detector's ref edges in that span.

        Returns the fb edges as (time, level) pairs.
        """
        n = controls.n
        edges = []
        if any(t < self.t - 1e-12 for t in ref_edges):
            raise ValueError("a ref edge lies before the model's present time")
        pending = sorted(max(t, self.t) for t in ref_edges if t < t_stop)
        while self.t < t_stop:
            t_next = min(t_stop, self.t + self.max_step, pending[0] if pending else t_stop)
            h = t_next - self.t
            drop_end = self._drop_after(controls, h)
            f0 = self.ring_hz(controls) / n
            f1 = self.ring_hz(controls, drop_end, t_next) / n
            advance = 0.5 * (f0 + f1) * h
            target = (math.floor(2.0 * self.phase) + 1) / 2.0
            if advance > 0 and self.phase + advance >= target:
                dt = _time_to_phase(target - self.phase, f0, (f1 - f0) / h if h > 0 else 0.0, h)
                self.drop = self._drop_after(controls, dt)
                self.phase = target
                self.t += dt
                rising = abs(target - round(target)) < 1e-9
                edges.append((self.t, 1 if rising else 0))
                if rising:
                    self.detector = max(self.detector - 1, -1)
                continue
            self.drop = drop_end
            self.phase += advance
            self.t = t_next
            if pending and self.t >= pending[0]:
                pending.pop(0)
                self.detector = min(self.detector + 1, 1)
                if controls.pump_en:
                    self.drop = min(max(self.drop - self.params.lag_step_v, 0.0), self.params.vdd)
        return edges


def _time_to_phase(cycles, f0, slope, h):
    """Time at which f0 t + slope t^2 / 2 reaches cycles, within [0, h]."""
    if abs(slope) * h < 1e-9 * max(f0, 1e-30):
        return min(cycles / f0, h)
    root = f0 * f0 + 2.0 * slope * cycles
    t = (-f0 + math.sqrt(max(root, 0.0))) / slope
    return min(max(t, 0.0), h)
