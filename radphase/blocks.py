"""Block measurements for the model and loop benches, at the corner that signoff sets."""

import math
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

F_REF = 50e6
BANDS = range(8)
LANE_LOAD = "50f"
ROOT = os.getcwd()
CPU_SECONDS = {}
CPU_LOCK = threading.Lock()


@dataclass
class Corner:
    name: str
    header: str
    netlist: str
    folder: str
    vdd: float
    window: dict = field(default_factory=dict)


class BenchError(RuntimeError):
    pass


def corner_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    corner = Corner(
        name=os.environ["SIGNOFF_CORNER"],
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        folder=os.environ["SIGNOFF_DIR"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
    )
    corner.window = read_window(os.path.join(ROOT, "benches", "window.inc"))
    return corner



def read_window(path):
    window = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\.param\s+(win_\w+)\s*=\s*([0-9.eE+-]+)", line.strip())
            if found:
                window[found.group(1)] = float(found.group(2))
    for name in ("win_fast", "win_mid", "win_slow"):
        if name not in window:
            raise BenchError(f"{path} does not set {name}")
    return window


# ngspice runs

def run_ngspice(corner, name, body, measures_may_fail=False):
    deck = os.path.join(corner.folder, name + ".sp")
    log = os.path.join(corner.folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(f"radphase {name}\n")
        handle.write(f".include {corner.header}\n")
        handle.write(f".include {corner.netlist}\n")
        handle.write(body)
        handle.write("\n.end\n")
    errors = os.path.join(corner.folder, name + ".stderr")
    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=corner.folder, stdout=out, stderr=err)
        # reaped here rather than by Popen, so that this run's own CPU time is known while
        # other threads run ngspice beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        stdout = handle.read()
    with open(errors) as handle:
        stderr = handle.read()
    os.remove(errors)
    with open(log, "a") as handle:
        handle.write(stderr)
    with CPU_LOCK:
        CPU_SECONDS[deck] = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {process.returncode}); see {log}")
    for line in (stdout + stderr).splitlines():
        if measures_may_fail and re.search(r"measure|meas ", line, re.IGNORECASE):
            continue
        if re.search(r"\berror\b", line, re.IGNORECASE) and "error(s)" not in line.lower():
            raise BenchError(f"ngspice reported '{line.strip()}' in {log}")
    return stdout


def side_by_side(limit, loadavg="/proc/loadavg", samples=11, interval=0.05):
    """How many independent ngspice runs to start together: the cores idle now, at least one
    and at most limit.  Runs beyond the cores only share them, and cost more CPU in all: 16
    copies of one phases sample on 8 cores took about 125 s of CPU each, against about 100 s
    for 8 copies.  The count of running tasks is the median of a few readings, because a
    process that starts (NumPy's threads, say) shows for a moment."""
    counts = []
    for sample in range(samples):
        if sample:
            time.sleep(interval)
        with open(loadavg) as handle:
            text = handle.read()
        found = re.match(r"\s*(?:\S+\s+){3}(\d+)/\d+\s", text)
        if not found:
            raise BenchError(f"{loadavg} does not give the number of running tasks: {text.strip()[:60]!r}")
        counts.append(int(found.group(1)))
    # the count holds the thread that reads it
    idle = len(os.sched_getaffinity(0)) - (sorted(counts)[len(counts) // 2] - 1)
    return max(1, min(limit, idle))


def ngspice_cpu(corner, *names):
    """CPU seconds of the named runs in the corner's folder."""
    with CPU_LOCK:
        return sum(CPU_SECONDS[os.path.join(corner.folder, name + ".sp")] for name in names)


def total_cpu():
    """CPU seconds of every ngspice run so far."""
    with CPU_LOCK:
        return sum(CPU_SECONDS.values())


def read_values(text, names):
    values = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            values[found.group(1)] = found.group(2)
    out = {}
    for name in names:
        if name not in values:
            raise BenchError(f"the run printed no value for {name}")
        try:
            number = float(values[name])
        except ValueError:
            raise BenchError(f"{name} = {values[name]} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite")
        out[name] = number
    return out


def netlist_lines(path):
    """Lines of a SPICE netlist with continuations joined, comments and blank lines dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = re.split(r"\s[$;]", raw)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise BenchError(f"{path} begins with a continuation line")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


VCO_PORTS = "vbp vbn b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd vss".split()


def vco_body(netlist):
    """Lines inside the vco subcircuit of a netlist, hierarchical (schematic) or flat (extracted)."""
    lines, inside, found = [], False, False
    for line in netlist_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and inside:
            raise BenchError(f"{netlist}: a subcircuit is defined inside vco")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "vco":
            if [word.lower() for word in words[2:]] != VCO_PORTS:
                raise BenchError(f"{netlist}: vco ports changed to {' '.join(words[2:])}")
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise BenchError(f"{netlist} holds no vco subcircuit")
    if inside:
        raise BenchError(f"{netlist}: the vco subcircuit has no .ends")
    return lines


def vco_hash_nodes(netlist):
    """Nets of the vco whose names hold '#', as an extraction names nets without a label.

    ngspice's wrnodev leaves such nodes out of a saved state, so a run restarted
    from it would start them at 0 V.
    """
    nodes = set()
    for line in vco_body(netlist):
        if line.startswith("."):
            continue
        nodes.update(word for word in line.split()[1:] if "#" in word and "=" not in word)
    return sorted(nodes)


def includes(*files):
    return "".join(f".include {os.path.join(ROOT, path)}\n" for path in files)


# oscillator measurements

def pump_multipliers(path=None):
    """pump_main_m and pump_prop_m as spice/pumps.inc states them."""
    path = path or os.path.join(ROOT, "spice", "pumps.inc")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.param\s+(pump_\w+_m)\s*=\s*(\S+)\s*$", line.strip())
            if match:
                found[match.group(1)] = match.group(2)
    multipliers = {}
    for name in ("pump_main_m", "pump_prop_m"):
        if name not in found:
            raise BenchError(f"{path} does not set {name}")
        try:
            value = int(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]} in {path} is not a whole number") from None
        if value < 1:
            raise BenchError(f"{name} = {value} in {path} is not positive")
        multipliers[name] = value
    return multipliers


def pump_values(line):
    """A line of spice/pll.sp with the pump multipliers written out as numbers."""
    multipliers = pump_multipliers()

    def value(match):
        if match.group(1) not in multipliers:
            raise BenchError(f"unknown parameter {match.group(1)} in '{line.strip()}'")
        return str(multipliers[match.group(1)])

    return re.sub(r"\{\s*(\w+)\s*\}", value, line)


def proportional_pump_line():
    with open(os.path.join(ROOT, "spice", "pll.sp")) as handle:
        for line in handle:
            if line.startswith("xpump_prop "):
                return pump_values(line.strip())
    raise BenchError("spice/pll.sp has no xpump_prop instance")


def main_pump_line():
    """The main pump as pll instantiates it, driving node out."""
    with open(os.path.join(ROOT, "spice", "pll.sp")) as handle:
        for line in handle:
            if line.startswith("xpump_main "):
                fields = pump_values(line).split()
                if fields[7] != "vctrl":
                    raise BenchError(f"xpump_main does not drive vctrl: {line.strip()}")
                fields[5], fields[7], fields[9] = "en", "out", "0"
                return " ".join(fields)
    raise BenchError("spice/pll.sp has no xpump_main instance")


PUMP_STATES = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}


def ring_start(vdd, vctrl, prefix="xvco."):
    """Initial conditions of the ring nodes on the fundamental mode's travelling wave.

    Each stage lags the one before by an eighth of a period, and the swing runs
    from vdd down to about vctrl.  Starting on the limit cycle keeps the start
    from kicking the bias lines, which otherwise ring for ten periods and more.
    """
    middle, half = 0.5 * (vdd + vctrl), 0.5 * (vdd - vctrl)
    levels = []
    for stage in range(4):
        swing = half * math.cos(math.pi * stage / 4)
        levels.append(f"v({prefix}s{stage}p)={middle + swing:.4f} v({prefix}s{stage}n)={middle - swing:.4f}")
    return ".ic " + " ".join(levels)


def oscillator_fixture(corner, prop_pump=None, start=None):
    lines = [
        includes("spice/divider.sp"),
        f".param vdd={corner.vdd}",
        "vsupply vdd 0 {vdd}",
        "vctrl vctrl 0 0.9",
        "ven en 0 {vdd}",
        "vb2 b2 0 0",
        "vb1 b1 0 0",
        "vb0 b0 0 0",
        "xbias vctrl en vbp vbn vdd 0 bias_gen",
        "xvco vbp vbn b2 b1 b0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd 0 vco",
        "xdivider div_in vdd 0 0 fbout vdd 0 divider",
        "cfb fbout 0 10f",
        ring_start(corner.vdd, corner.vdd - corner.window["win_mid"] if start is None else start),
    ]
    lines += [f"clane{k} ph{k} 0 {LANE_LOAD}" for k in range(8)]
    if prop_pump:
        # proportional pump wired as in pll, with the phase detector's outputs
        # held idle, or held at up (ring too slow) or dn (ring too fast)
        up, dn = PUMP_STATES[prop_pump]
        lines += [
            f"vup up 0 {up * corner.vdd}",
            f"vupb upb 0 {(1 - up) * corner.vdd}",
            f"vdn dn 0 {dn * corner.vdd}",
            f"vdnb dnb 0 {(1 - dn) * corner.vdd}",
            proportional_pump_line().replace("pump_en", "en").replace(" vss ", " 0 "),
        ]
    return "\n".join(lines) + "\n"


# rising edges of s0p - s0n that bound the two halves of the measured window;
# the run stops at the last of them.  Started on its travelling wave, the ring
# runs within 0.2 % of its edge 2 to 6 frequency over edges 2 to 4 at tt
SHORT_WINDOW = (2, 3, 4)
LONG_WINDOW = (6, 10, 14)
STEPS_PER_PERIOD = 50
HALVES_AGREE = 0.02


def frequency_deck(corner, points, prop_pump, window):
    first, middle, last = window
    start = sum(point[2] for point in points) / len(points)
    body = [oscillator_fixture(corner, prop_pump, start)]
    # the run ends at the window's last edge, whatever its stop time
    body.append(".options method=trap noopiter autostop klu")
    body.append(f".meas tran t_stop when v(xvco.s0p)=v(xvco.s0n) rise={last}")
    body.append(".control")
    body.append("set num_threads=1")
    body.append("save v(xvco.s0p) v(xvco.s0n) v(vbp) v(vctrl)")
    for label, band, vctrl, guess, *state in points:
        bits = [(band >> k) & 1 for k in (2, 1, 0)]
        if state:
            up, dn = PUMP_STATES[state[0]]
            body += [f"alter vup dc = {up * corner.vdd}", f"alter vupb dc = {(1 - up) * corner.vdd}",
                     f"alter vdn dc = {dn * corner.vdd}", f"alter vdnb dc = {(1 - dn) * corner.vdd}"]
        if guess is None:
            opening = "set fe = $fprev"
        elif isinstance(guess, tuple):
            scale, other = guess
            opening = f"let guess = {scale:.4f}*$f_{other}\nset fe = \"$&guess\""
        else:
            opening = f"set fe = {guess:.4e}"
        body += [
            f"alter vb2 dc = {bits[0] * corner.vdd}",
            f"alter vb1 dc = {bits[1] * corner.vdd}",
            f"alter vb0 dc = {bits[2] * corner.vdd}",
            f"alter vctrl dc = {vctrl:.5f}",
            opening,
            "set f = 0",
            "set tries = 0",
            "while $tries < 6",
            f"  let tstep = 1/$fe/{STEPS_PER_PERIOD}",
            f"  let tstop = {last + 5}/$fe",
            "  tran $&tstep $&tstop 0 $&tstep",
            "  let ta = 0",
            "  let tb = 0",
            "  let tc = 0",
            f"  meas tran ta when v(xvco.s0p)=v(xvco.s0n) rise={first}",
            f"  meas tran tb when v(xvco.s0p)=v(xvco.s0n) rise={middle}",
            f"  meas tran tc when v(xvco.s0p)=v(xvco.s0n) rise={last}",
            "  let found = 0",
            "  let rough = 0",
            "  let dvbp = 0",
            "  if tb > ta",
            f"    let rough = {middle - first}/(tb - ta)",
            "    if tc > tb",
            f"      let late = {last - middle}/(tc - tb)",
            f"      if abs(log(rough/late)) < log({1 + HALVES_AGREE})",
            f"        let found = {last - first}/(tc - ta)",
            "        let vbp_shift = v(vbp) - v(vctrl)",
            "        meas tran dvbp avg vbp_shift from=$&ta to=$&tc",
            "      end",
            "    end",
            "  end",
            "  set found = \"$&found\"",
            "  set rough = \"$&rough\"",
            "  set dvbp = \"$&dvbp\"",
            "  destroy all",
            "  if $found > 0",
            "    let miss = abs(log($found/$fe))",
            "    if miss < log(1.5)",
            "      set f = $found",
            "      break",
            "    end",
            "    set fe = $found",
            "  else",
            "    if $rough > 0",
            "      let miss = abs(log($rough/$fe))",
            "      if miss < log(1.1)",
            # the halves disagree at the right frequency: the ring has not
            # settled within the window, so leave the point to a longer one
            "        break",
            "      end",
            "      set fe = $rough",
            "    else",
            "      let lower = $fe/4",
            "      set fe = \"$&lower\"",
            "    end",
            "  end",
            "  let next = $tries + 1",
            "  set tries = \"$&next\"",
            "end",
            "if $f > 0",
            "  set fprev = $f",
            "else",
            "  set fprev = $fe",
            "end",
            f"set f_{label} = $fprev",
            f"echo \"f_{label} = $f\"",
            f"echo \"fe_{label} = $fe\"",
            f"echo \"dvbp_{label} = $dvbp\"",
        ]
    body.append(".endc")
    return "\n".join(body)


def frequency_runs(corner, name, points, prop_pump=None):
    """Ring frequency and mean vbp - vctrl at each point: {label: Hz, "dvbp_" + label: V}.

    A point is (label, band, vctrl, guess), with the proportional pump's state
    (idle, up or dn) added when prop_pump is set.  A guess is a frequency in Hz, None for the frequency of the point before, or
    (scale, label) for a multiple of an earlier point's frequency in the same list.
    Each run lasts until the fourth rising edge and measures from the second.  A
    guess off by more than 1.5 times is run again at the frequency found.  Points
    whose two half windows disagree, as after a start in a harmonic mode, are
    measured again from the sixth edge to the fourteenth in a second deck.
    """
    labels = [label for label, *_ in points]
    text = run_ngspice(corner, name, frequency_deck(corner, points, prop_pump, SHORT_WINDOW), measures_may_fail=True)
    values = read_values(text, [f"{kind}_{label}" for label in labels for kind in ("f", "fe", "dvbp")])
    unsettled = [(label, band, vctrl, values[f"fe_{label}"], *state) for label, band, vctrl, _, *state in points
                 if values[f"f_{label}"] <= 0]
    if unsettled:
        text = run_ngspice(corner, name + "_long", frequency_deck(corner, unsettled, prop_pump, LONG_WINDOW),
                           measures_may_fail=True)
        values.update(read_values(text, [f"{kind}_{label}" for label, *_ in unsettled
                                         for kind in ("f", "dvbp")]))
    for label in labels:
        if values[f"f_{label}"] <= 0:
            raise BenchError(f"{name}: no steady oscillation found for {label}")
    result = {label: values[f"f_{label}"] for label in labels}
    result.update({"dvbp_" + label: values[f"dvbp_{label}"] for label in labels})
    return result


def mid_guess(band):
    """A band's frequency at mid-window, within 1.4 times of the extracted ring's at tt, ss
    and ff, so that its first run is not made again at the frequency found."""
    return 0.77e9 / (1 + 0.2 * band)


def band_grid(corner, bands, label):
    """Frequencies of the given bands at mid-window, as the band search counts them, and at both
    window edges: ({band: mid}, {band: (slow edge, fast edge)}) in Hz.

    Each window edge runs in its own deck, so that the ring starts on its own swing.
    """
    mid = corner.vdd - corner.window["win_mid"]
    slow = corner.vdd - corner.window["win_slow"]
    fast = corner.vdd - corner.window["win_fast"]
    points = []
    for previous, band in zip([None] + list(bands), bands):
        guess = mid_guess(band) if previous is None else (0.8, f"b{previous}_mid")
        points.append((f"b{band}_mid", band, mid, guess))
    found = frequency_runs(corner, f"band_mid_{label}", points)
    table = {band: found[f"b{band}_mid"] for band in bands}
    # the two window edges are independent decks, so they run side by side where cores are idle
    with ThreadPoolExecutor(side_by_side(2)) as pool:
        slow_runs = pool.submit(frequency_runs, corner, f"band_slow_{label}",
                                [(f"b{band}_slow", band, slow, 0.6 * table[band]) for band in bands])
        fast_runs = pool.submit(frequency_runs, corner, f"band_fast_{label}",
                                [(f"b{band}_fast", band, fast, 1.5 * table[band]) for band in bands])
        found = slow_runs.result()
        found.update(fast_runs.result())
    return table, {band: (found[f"b{band}_slow"], found[f"b{band}_fast"]) for band in bands}


def grid_near(corner, target, start=2):
    """The part of the band grid that the search needs for one target: mid-window frequencies of
    the bands walked from start until two neighbours bracket the target, and the edges of the
    band nearest it, with those of its neighbour towards the target when the nearest band cannot
    reach it.  Returns ({band: mid}, {band: (slow edge, fast edge)}) in Hz."""
    mid = corner.vdd - corner.window["win_mid"]
    slow = corner.vdd - corner.window["win_slow"]
    fast = corner.vdd - corner.window["win_fast"]
    table, edges = {}, {}

    def measure_mid(band):
        table[band] = frequency_runs(corner, f"band_mid_b{band}", [(f"b{band}_mid", band, mid, mid_guess(band))])[f"b{band}_mid"]

    def measure_edges(band):
        low = frequency_runs(corner, f"band_slow_b{band}", [(f"b{band}_slow", band, slow, 0.6 * table[band])])
        high = frequency_runs(corner, f"band_fast_b{band}", [(f"b{band}_fast", band, fast, 1.5 * table[band])])
        edges[band] = (low[f"b{band}_slow"], high[f"b{band}_fast"])

    band = start
    while True:
        measure_mid(band)
        following = band + (1 if table[band] > target else -1)
        if following not in BANDS or following in table:
            break
        band = following

    band = select_band(table, target)
    measure_edges(band)
    if not edges[band][0] <= target <= edges[band][1]:
        neighbour = band + (-1 if target > table[band] else 1)
        if neighbour in BANDS:
            if neighbour not in table:
                measure_mid(neighbour)
            measure_edges(neighbour)
    return table, edges


def preset_taps(corner):
    """Each preset tap as vdd - vctrl, and the largest Thevenin resistance, from operating points."""
    body = f"""{includes()}
.param vdd={corner.vdd}
vsupply vdd 0 {{vdd}}
vpre pre 0 {{vdd}}
vt1 t1 0 0
vt0 t0 0 0
xfilter vctrl pre t1 t0 vdd 0 loop_filter
iprobe vctrl 0 0
.control
set num_threads=1
"""
    for name, (t1, t0) in (("mid", (0, 0)), ("fast", (0, 1)), ("slow", (1, 0))):
        body += f"""alter vt1 dc = {t1 * corner.vdd}
alter vt0 dc = {t0 * corner.vdd}
alter iprobe dc = 0
op
let v0 = v(vctrl)
set v0 = "$&v0"
alter iprobe dc = 10u
op
let r = ($v0 - v(vctrl))/10u
echo "tap_{name}_v = $v0"
echo "tap_{name}_ohm = $&r"
"""
    body += ".endc\n"
    names = [f"tap_{name}_{unit}" for name in ("mid", "fast", "slow") for unit in ("v", "ohm")]
    values = read_values(run_ngspice(corner, "taps", body), names)
    drops = {name: corner.vdd - values[f"tap_{name}_v"] for name in ("mid", "fast", "slow")}
    resistance = max(values[f"tap_{name}_ohm"] for name in ("mid", "fast", "slow"))
    if not (resistance > 0 and drops["slow"] < drops["mid"] < drops["fast"]):
        raise BenchError(f"preset taps out of order or not driven: {values}")
    return drops, resistance


def select_band(table, target):
    """The band nearest the target at mid-window."""
    if not table:
        raise BenchError("empty band table")
    return min(table, key=lambda band: (abs(math.log(table[band] / target)), band))


def vctrl_for(row, target):
    """Interpolate vctrl for the target frequency from (vctrl, frequency) points."""
    points = sorted((freq, vctrl) for vctrl, freq in row)
    freqs = [p[0] for p in points]
    volts = [p[1] for p in points]
    if not freqs[0] <= target <= freqs[-1]:
        raise BenchError(f"{target / 1e6:.0f} MHz lies outside {freqs[0] / 1e6:.0f} to {freqs[-1] / 1e6:.0f} MHz")
    return float(np.interp(target, freqs, volts))


@dataclass
class OperatingPoint:
    n: int
    band: int
    vctrl: float
    frequency: float
    k_v: float
    df_prop: float
    reach: float
    df_up: float
    df_dn: float
    vbp_offset: float
    dv_up: float
    dv_dn: float


def operating_point(corner, table, n, edges, on_vctrl=None):
    """Band, vctrl, gain and proportional steps at N = n.  on_vctrl(band, vctrl) is called once
    vctrl is set, before the proportional-pump runs."""
    target = n * F_REF
    mid = corner.vdd - corner.window["win_mid"]
    fast = corner.vdd - corner.window["win_fast"]
    slow = corner.vdd - corner.window["win_slow"]
    # the search's reach check: the band nearest at mid-window must hold the
    # target inside the window, or the next band towards it is taken
    band = select_band(table, target)
    if not edges[band][0] <= target <= edges[band][1]:
        step = -1 if target > table[band] else 1
        if band + step in edges and edges[band + step][0] <= target <= edges[band + step][1]:
            band += step
    points = [(slow, edges[band][0]), (mid, table[band]), (fast, edges[band][1])]
    vctrl = vctrl_for(points, target)
    reach = edges[band][1] if target > table[band] else edges[band][0]

    # the mean of the two gain points sets vctrl; their curvature over 20 mV
    # moves it by about 0.1 mV, well inside the measurement's own spread
    step = 0.02
    freq = frequency_runs(corner, f"gain_n{n}", [
        ("lo", band, vctrl - step, target),
        ("hi", band, vctrl + step, target),
    ])
    slope = (freq["lo"] - freq["hi"]) / (2 * step)
    if slope <= 0:
        raise BenchError(f"ring frequency does not fall as vctrl rises in band {band}")
    vctrl += (0.5 * (freq["lo"] + freq["hi"]) - target) / slope
    if on_vctrl:
        on_vctrl(band, vctrl)
    prop = frequency_runs(corner, f"prop_n{n}", [
        ("idle", band, vctrl, target, "idle"),
        ("up", band, vctrl, 1.2 * target, "up"),
        ("dn", band, vctrl, 0.85 * target, "dn"),
    ], prop_pump="idle")
    return OperatingPoint(
        n=n,
        band=band,
        vctrl=vctrl,
        frequency=prop["idle"],
        k_v=slope,
        df_prop=0.5 * (prop["up"] - prop["dn"]),
        df_up=prop["up"] - prop["idle"],
        df_dn=prop["dn"] - prop["idle"],
        vbp_offset=prop["dvbp_idle"],
        dv_up=prop["dvbp_up"] - prop["dvbp_idle"],
        dv_dn=prop["dvbp_dn"] - prop["dvbp_idle"],
        reach=reach,
    )


# pump, filter and bias network

def pump_and_bias(corner, vctrl, name="pump_bias"):
    body = f"""{includes()}
.param vdd={corner.vdd}
vsupply vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.5f}
ven en 0 {{vdd}}
xbias vctrl en vbp vbn vdd 0 bias_gen
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vout out 0 {vctrl:.5f}
{main_pump_line()}
vpre pre 0 0
vt1 t1 0 0
vt0 t0 0 0
xfilter vctrl_f pre t1 t0 vdd 0 loop_filter
vprobe vctrl_f 0 dc {vctrl:.5f} ac 1
.options method=trap
.control
set num_threads=1
alter vup dc = {corner.vdd}
alter vupb dc = 0
op
let i_sink = i(vout)
set i_sink = "$&i_sink"
alter vup dc = 0
alter vupb dc = {corner.vdd}
alter vdn dc = {corner.vdd}
alter vdnb dc = 0
op
let i_source = -i(vout)
echo "i_sink = $i_sink"
echo "i_source = $&i_source"
ac lin 1 1meg 1meg
let c1 = abs(imag(i(vprobe)))/(2*3.141592653589793*1e6)
echo "c1 = $&c1"
.endc
"""
    text = run_ngspice(corner, name, body)
    values = read_values(text, ["i_sink", "i_source", "c1"])
    return values


def ring_loads(corner, op):
    """Small-signal capacitance of the vco's vbp and vbn inputs at the operating point."""
    body = f"""{includes("spice/divider.sp")}
.param vdd={corner.vdd}
vsupply vdd 0 {{vdd}}
vctrl vctrl 0 {op.vctrl:.5f}
ven en 0 {{vdd}}
xbias vctrl en bias_vbp bias_vbn vdd 0 bias_gen
vvbp vbp 0 dc 0.9 ac 0
vvbn vbn 0 dc 0.8 ac 0
xvco vbp vbn 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_in vdd 0 vco
xdivider div_in vdd 0 0 fbout vdd 0 divider
.control
set num_threads=1
op
let vbp_op = v(bias_vbp)
let vbn_op = v(bias_vbn)
set vbp_op = "$&vbp_op"
set vbn_op = "$&vbn_op"
alter vvbp dc = $vbp_op
alter vvbn dc = $vbn_op
alter vvbp ac = 1
ac lin 1 10meg 10meg
let c_vbp = abs(imag(i(vvbp)))/(2*3.141592653589793*1e7)
set c_vbp = "$&c_vbp"
alter vvbp ac = 0
alter vvbn ac = 1
ac lin 1 10meg 10meg
let c_vbn = abs(imag(i(vvbn)))/(2*3.141592653589793*1e7)
echo "c_vbp = $c_vbp"
echo "c_vbn = $&c_vbn"
.endc
"""
    return read_values(run_ngspice(corner, "ring_loads", body), ["c_vbp", "c_vbn"])
