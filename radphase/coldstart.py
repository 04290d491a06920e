"""Cold-start lock time and band choice of pll_ctrl, on the loop model.

The waits are the RTL's own localparams, evaluated from rtl/pll_ctrl.sv with
the parameters that the RTL carries as shipped (C1_F, R_TAP_OHM, F_REF_HZ), as
the flow builds it. The loop's measured C1, tap resistance and pumps set how
vctrl and the ring move, and leave the waits as they are. The band search,
reach check and lock detection follow the RTL's rules cycle by cycle on the
band table of the corner.
"""

import ast
import math
import os
import re

from radphase.loopsim import Controls, Loop, LoopParams

RTL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "pll_ctrl.sv")

TAP_MID, TAP_FAST, TAP_SLOW = 0, 1, 2

_PARAMETER = re.compile(r"\bparameter\s+(?:real|int)\s+(\w+)\s*=\s*([^,;\n)]+)")
_LOCALPARAM = re.compile(r"\blocalparam\s+int\s+(\w+)\s*=\s*([^;]+);")
_OVERRIDES = {"c1_f": "C1_F", "r_tap_ohm": "R_TAP_OHM", "f_ref_hz": "F_REF_HZ"}


def _evaluate(text, names):
    """Value of a localparam expression made of numbers, names, + - * /, int'() and $ceil().

    int'() of a real rounds to the nearest integer, half away from zero, as in SystemVerilog.
    """
    source = text.strip().replace("int'(", "int(").replace("$ceil(", "ceil(")
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot parse RTL expression {text.strip()!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp):
            ops = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                   ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}
            if type(node.op) in ops:
                return ops[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and len(node.args) == 1:
            if node.func.id == "ceil":
                return math.ceil(value(node.args[0]))
            if node.func.id == "int":
                number = value(node.args[0])
                return int(math.copysign(math.floor(abs(number) + 0.5), number))
        raise ValueError(f"cannot evaluate RTL expression {text.strip()!r}")

    return value(tree)


def rtl_parameters(path=RTL, **overrides):
    """Parameters and integer localparams of pll_ctrl, with C1, R_tap or f_ref overridden
    as an instance that sets those parameters would have them."""
    with open(path) as handle:
        text = handle.read()
    names = {}
    for name, expression in _PARAMETER.findall(text):
        names[name] = _evaluate(expression, names)
    for key, value in overrides.items():
        if value is None:
            continue
        if key not in _OVERRIDES:
            raise ValueError(f"unknown override {key}")
        if _OVERRIDES[key] not in names:
            raise ValueError(f"{path} has no parameter {_OVERRIDES[key]}")
        names[_OVERRIDES[key]] = float(value)
    for name, expression in _LOCALPARAM.findall(text):
        try:
            names[name] = _evaluate(expression, names)
        except ValueError:
            continue
    needed = ("PRESET_CYCLES", "SETTLE_CYCLES", "BIAS_CYCLES", "ACQUIRE_CYCLES",
              "SEARCH_CYCLES", "LOCK_CYCLES", "LOCK_WINDOWS", "F_REF_HZ")
    missing = [name for name in needed if name not in names]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return names


def sequence(path=RTL, **overrides):
    """Durations of the start-up steps in reference cycles, for the RTL's parameters as
    shipped, or for an instance that overrides c1_f, r_tap_ohm or f_ref_hz."""
    names = rtl_parameters(path, **overrides)
    return {
        "preset": names["PRESET_CYCLES"],
        "bias": names["BIAS_CYCLES"],
        "settle": names["SETTLE_CYCLES"],
        "search": names["SEARCH_CYCLES"],
        "lock_window": names["LOCK_CYCLES"],
        "lock_windows": names["LOCK_WINDOWS"],
        "acquire": names["ACQUIRE_CYCLES"],
    }


def _reach_order(band, pass_count, fail_count, target):
    """Checks after the search as (band, tap) in the order the logic makes them."""
    if pass_count is None:
        return [(band, TAP_FAST)]
    if fail_count is None:
        return [(band, TAP_SLOW)]
    lower, upper = (band, TAP_SLOW), (band + 1, TAP_FAST)
    if target - fail_count < pass_count - target:
        return [upper, lower]
    return [lower, upper]


def _reaches(count, tap, target):
    return count <= target if tap == TAP_SLOW else count >= target


def _search(count, target):
    """Successive approximation over 3 bits; count(band, tap) is the logic's fb count."""
    band, pass_count, fail_count = 0b100, None, None
    for bit in (2, 1, 0):
        value = count(band, TAP_MID)
        if value >= target:
            pass_count = value
        else:
            fail_count = value
            band &= ~(1 << bit)
        if bit:
            band |= 1 << (bit - 1)
    if band == 0 and pass_count is None:
        value = count(0, TAP_MID)
        if value >= target:
            pass_count = value
    return band, pass_count, fail_count


def choose_band(table, n, taps, f_ref_hz=50e6, path=RTL):
    """Band that the logic keeps with vctrl settled at each tap, and whether it raises no_band."""
    target = rtl_parameters(path)["SEARCH_CYCLES"]

    def count(band, tap):
        return math.floor(target * table.frequency(band, taps.drop(tap)) / (n * f_ref_hz))

    band, pass_count, fail_count = _search(count, target)
    for candidate, tap in _reach_order(band, pass_count, fail_count, target):
        if _reaches(count(candidate, tap), tap, target):
            return candidate, False
    return band, True


class NoLock(ValueError):
    """The acquisition reached its limit without lock."""


class ColdStart:
    """The logic's start-up sequence stepped one reference cycle at a time on the loop model.

    The waits are those of pll_ctrl as shipped; loop holds the circuit's own C1, tap
    resistance, pumps and reference, which move vctrl and the ring during them.
    """

    def __init__(self, table, n, taps, loop=None, path=RTL, drift=None, phase=0.0):
        self.loop_params = loop or LoopParams()
        self.steps = sequence(path)
        self.period = 1.0 / self.loop_params.f_ref_hz
        self.loop = Loop(table, taps, self.loop_params, drop=0.0, drift=drift)
        if not 0.0 <= phase < 1.0:
            raise ValueError(f"start phase must lie in [0, 1) of an fb cycle, got {phase}")
        # the divider's state and the ring's phase when the ring starts, in fb cycles
        self.loop.phase = phase
        self.controls = Controls(nsel=n // 2 - 4)
        if n not in (8, 10, 12, 14, 16):
            raise ValueError(f"N must be 8, 10, 12, 14 or 16, got {n}")
        self.cycles = 0
        self.events = []
        self.sampled = 0
        self.first_half = 0
        self.second_half = 0

    def tick(self, count=1):
        """fb edges between falling edges of ref over count cycles, as the logic samples them."""
        start = self.sampled
        for _ in range(count):
            t = self.cycles * self.period
            first = self.loop.run(t + self.period / 2, [t], self.controls)
            self.first_half = sum(level for _, level in first)
            self.sampled += self.second_half + self.first_half
            second = self.loop.run(t + self.period, [], self.controls)
            self.second_half = sum(level for _, level in second)
            self.cycles += 1
        return self.sampled - start

    def note(self, what):
        self.events.append((self.cycles * self.period * 1e6, what))

    def measure(self, band, tap):
        self.controls.band = band
        self.controls.preset_en = True
        self.controls.pump_en = False
        self.controls.preset_tap = tap
        self.tick(self.steps["settle"])
        return self.tick(self.steps["search"])

    def run(self):
        """Lock time in seconds, with the band kept; raises ValueError on no_band or a missed lock."""
        s, c = self.steps, self.controls
        target = s["search"]

        self.tick(1)
        c.preset_en, c.preset_tap = True, TAP_MID
        self.note("preset")
        self.tick(s["preset"])
        c.bias_en = True
        self.note("bias")
        self.tick(s["bias"])

        self.note("search")
        band, pass_count, fail_count = _search(self.measure, target)
        self.note(f"search result band {band}")
        kept = None
        for candidate, tap in _reach_order(band, pass_count, fail_count, target):
            if _reaches(self.measure(candidate, tap), tap, target):
                kept = candidate
                slow_start = tap == TAP_FAST and fail_count is not None and fail_count < target - 1
                fast_start = tap == TAP_SLOW and pass_count > target + 1
                break
        if kept is None:
            raise ValueError(f"no_band: no band reaches N = {c.n} (search result band {band})")
        self.note(f"band {kept} kept")
        self.band = kept

        c.band = kept
        if c.preset_tap != TAP_MID:
            c.preset_tap = TAP_MID
            self.tick(s["settle"])
        c.preset_en, c.pump_en = False, True
        self.note("acquire")
        self.fast_start = fast_start
        self.windows = []
        start = self.cycles
        good = 0
        armed = False
        while self.cycles - start < s["acquire"]:
            count = 0
            for _ in range(s["lock_window"]):
                edges = self.tick()
                count += edges
                # a cycle that samples other than one fb edge is where a count error arises
                near = self.first_half > 0 if slow_start else self.first_half == 0
                if edges != 1:
                    armed = False
                elif near or not (slow_start or fast_start):
                    armed = True
            self.windows.append(count)
            if count == s["lock_window"] and armed:
                good += 1
                if good == s["lock_windows"]:
                    self.note("lock")
                    return self.cycles * self.period
            else:
                good = 0
        raise NoLock(f"no lock within {s['acquire'] * self.period * 1e6:.1f} us of acquisition in band {kept}")


def lock_time(table, n, taps, loop=None, rtl=RTL, phase=0.0):
    """Cold-start lock time in microseconds at one corner, from one start phase of the ring."""
    return ColdStart(table, n, taps, loop, rtl, phase=phase).run() * 1e6


# The loop's static phase error, fb lagging ref, by corner: the main pump's charge a cycle with
# ref and fb coincident over the main pump current, from dev/offset.sp (schematic pfd and pumps)
# at the 800 MHz point of the extracted vco (the datasheet's Static phase error).
STATIC_LAG_S = {"tt": 89.3e-12, "ss": 93.6e-12, "ff": 69.0e-12}

# Nothing in the chip sets the ring's phase or the divider's state when the ring starts, and so
# nothing sets where fb lies against ref when the pumps are enabled: every start is swept.
START_PHASES = 20


def lock_times(table, n, taps, loop=None, rtl=RTL, phases=START_PHASES):
    """Lock time in microseconds from each of phases start phases, spread evenly over one fb
    cycle, or None for a start that does not lock within the acquisition limit."""
    times = []
    for k in range(phases):
        try:
            times.append(lock_time(table, n, taps, loop, rtl, k / phases))
        except NoLock:
            times.append(None)
    return times


def temperature_misses(cold, hot, taps_cold, taps_hot, window, ns=(8, 10, 12, 14, 16), f_ref_hz=50e6, path=RTL):
    """Cases where the band kept at one end of the temperature range leaves the window at the other.

    window is (slow, fast) as vdd - vctrl in volts.  Each miss is (n, where the
    band was chosen, band, the vdd - vctrl the band needs at the other end or None
    when it cannot reach N at all).  A band search that raises no_band is a miss
    with band None.
    """
    slow, fast = window
    if not slow < fast:
        raise ValueError(f"window edges must be slow < fast, got {window}")
    misses = []
    for n in ns:
        for name, here, there, taps in (("cold", cold, hot, taps_cold), ("hot", hot, cold, taps_hot)):
            band, no_band = choose_band(here, n, taps, f_ref_hz, path)
            if no_band:
                misses.append((n, name, None, None))
                continue
            drop = there.drop_for(band, n * f_ref_hz)
            if drop is None or not slow <= drop <= fast:
                misses.append((n, name, band, drop))
    return misses
