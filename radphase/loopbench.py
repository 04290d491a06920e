"""The model and loop benches.

As `model`, the blocks the loop needs are measured at the corner that signoff
sets (band table, ring gain, pump currents, C1 and the proportional steps of
the pump, filter and bias network as pll instantiates it) and the phase-domain
model is evaluated at N = 8 and N = 16.  As `loop`, the same measurements at
N = 16 are followed by the two runs that stand in for the whole loop on
transistors: a settling run with the ring and dividers fitted at the corner,
started at the vctrl that gives 800 MHz with the reference 2 ns late, and
twelve reference cycles on transistors alone, started in lock.  As `full`, the
whole loop on transistors runs for FULL_TIME, outside CI.
"""

import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

from radphase import measure, model

F_REF = 50e6
BANDS = range(8)
LANE_LOAD = "50f"
SETTLE_CYCLES = 20
REACH_STEP = 0.1
SETTLE_TIME = 4.0e-6
SETTLE_STEP = 100e-12
FB_START = 5e-9
REF_DELAY = 2e-9
LOOP_STEP = 20e-12
CYCLES = 12
CYCLE_OFFSET = 150e-12
FREE_RUNS = 4
POWER_CYCLES = 5
FREQUENCY_CYCLES = 4
SPUR_CYCLES = 9
FULL_TIME = 4.0e-6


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


ROOT = os.getcwd()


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
    result = subprocess.run(["ngspice", "-b", deck], cwd=corner.folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if measures_may_fail and re.search(r"measure|meas ", line, re.IGNORECASE):
            continue
        if re.search(r"\berror\b", line, re.IGNORECASE) and "error(s)" not in line.lower():
            raise BenchError(f"ngspice reported '{line.strip()}' in {log}")
    return result.stdout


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


def includes(*files):
    return "".join(f".include {os.path.join(ROOT, path)}\n" for path in files)


# oscillator measurements

def proportional_pump_line():
    with open(os.path.join(ROOT, "spice", "pll.sp")) as handle:
        for line in handle:
            if line.startswith("xpump_prop "):
                return line.strip()
    raise BenchError("spice/pll.sp has no xpump_prop instance")


def oscillator_fixture(corner, prop_pump=None):
    lines = [
        includes("spice/vco.sp", "spice/divider.sp"),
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
        # unbalanced start, so the ring never rests at its balanced point
        ".ic v(xvco.s0p)={vdd} v(xvco.s0n)=0.6",
    ]
    lines += [f"clane{k} ph{k} 0 {LANE_LOAD}" for k in range(8)]
    if prop_pump:
        # proportional pump wired as in pll, with the phase detector's outputs
        # held idle, or held at up (ring too slow) or dn (ring too fast)
        up, dn = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}[prop_pump]
        lines += [
            f"vup up 0 {up * corner.vdd}",
            f"vupb upb 0 {(1 - up) * corner.vdd}",
            f"vdn dn 0 {dn * corner.vdd}",
            f"vdnb dnb 0 {(1 - dn) * corner.vdd}",
            proportional_pump_line().replace("pump_en", "en").replace(" vss ", " 0 "),
        ]
    return "\n".join(lines) + "\n"


def frequency_runs(corner, name, points, prop_pump=None):
    """points: list of (label, band, vctrl, guess in Hz). Returns {label: frequency in Hz}.

    Each point runs about twelve periods of its guess with 50 steps a period, and
    runs again at the frequency it found when the guess was off by more than 1.5
    times, or at a quarter of the guess when it found no cycles, at most six runs
    a point.
    """
    body = [oscillator_fixture(corner, prop_pump)]
    body.append(".options method=trap")
    body.append(".control")
    body.append("set num_threads=1")
    for label, band, vctrl, guess in points:
        bits = [(band >> k) & 1 for k in (2, 1, 0)]
        body += [
            f"alter vb2 dc = {bits[0] * corner.vdd}",
            f"alter vb1 dc = {bits[1] * corner.vdd}",
            f"alter vb0 dc = {bits[2] * corner.vdd}",
            f"alter vctrl dc = {vctrl:.5f}",
            f"set fe = {guess:.4e}" if guess else "set fe = $fprev",
            "set f = 0",
            "set tries = 0",
            "while $tries < 6",
            "  let tstep = 1/$fe/50",
            "  let tstop = 12/$fe",
            "  tran $&tstep $&tstop 0 $&tstep",
            "  let t3 = 0",
            "  let t4 = 0",
            "  let tl = 0",
            "  meas tran t3 when v(xvco.s0p)=v(xvco.s0n) rise=3",
            "  meas tran t4 when v(xvco.s0p)=v(xvco.s0n) rise=4",
            "  meas tran tl when v(xvco.s0p)=v(xvco.s0n) rise=last",
            "  let dvbp = 0",
            "  let vbp_shift = v(vbp) - v(vctrl)",
            "  meas tran dvbp avg vbp_shift from=$&t3 to=$&tl",
            "  set dvbp = \"$&dvbp\"",
            "  let found = 0",
            "  if t4 > t3",
            "    let cycles = floor((tl - t3)/(t4 - t3) + 0.5)",
            "    if cycles > 0",
            "      let found = cycles/(tl - t3)",
            "    end",
            "  end",
            "  set found = \"$&found\"",
            "  destroy all",
            "  if $found > 0",
            "    let miss = abs(log($found/$fe))",
            "    if miss < log(1.5)",
            "      set f = $found",
            "      break",
            "    end",
            "    set fe = $found",
            "  else",
            "    let lower = $fe/4",
            "    set fe = \"$&lower\"",
            "  end",
            "  let next = $tries + 1",
            "  set tries = \"$&next\"",
            "end",
            "set fprev = $f",
            f"echo \"f_{label} = $f\"",
            f"echo \"dvbp_{label} = $dvbp\"",
        ]
    body.append(".endc")
    text = run_ngspice(corner, name, "\n".join(body), measures_may_fail=True)
    values = read_values(text, [f"f_{label}" for label, _, _, _ in points])
    for label, value in values.items():
        if value <= 0:
            raise BenchError(f"{name}: no steady oscillation found for {label}")
    result = {label: values[f"f_{label}"] for label, _, _, _ in points}
    offsets = read_values(text, [f"dvbp_{label}" for label, _, _, _ in points])
    result.update({"dvbp_" + label: offsets[f"dvbp_{label}"] for label, _, _, _ in points})
    return result


def band_table(corner):
    """Every band's frequency at mid-window, as the band search counts it."""
    vctrl = corner.vdd - corner.window["win_mid"]
    points = [(f"b{band}_mid", band, vctrl, 1.2e9 if band == 0 else None) for band in BANDS]
    freq = frequency_runs(corner, "band_table", points)
    return {band: freq[f"b{band}_mid"] for band in BANDS}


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


def operating_point(corner, table, n):
    target = n * F_REF
    band = select_band(table, target)
    mid = corner.vdd - corner.window["win_mid"]
    fast = corner.vdd - corner.window["win_fast"]
    slow = corner.vdd - corner.window["win_slow"]
    # the search's reach check: the band must hold the target inside the window.
    # A point 0.1 V from mid-window towards the target is tried first, because
    # the slow window edge can be a few MHz and costs long runs.
    faster = target > table[band]
    edge = fast if faster else slow
    near = mid - REACH_STEP if faster else mid + REACH_STEP
    points = [(mid, table[band])]
    found = frequency_runs(corner, f"reach_near_n{n}", [("near", band, near, (1.6 if faster else 0.6) * table[band])])
    points.append((near, found["near"]))
    if not min(p[1] for p in points) <= target <= max(p[1] for p in points):
        found = frequency_runs(corner, f"reach_n{n}", [("edge", band, edge, (2.0 if faster else 0.05) * table[band])])
        points.append((edge, found["edge"]))
    vctrl = vctrl_for(points, target)
    reach = max(p[1] for p in points) if faster else min(p[1] for p in points)

    step = 0.02
    freq = frequency_runs(corner, f"gain_n{n}", [
        ("lo", band, vctrl - step, target),
        ("at", band, vctrl, target),
        ("hi", band, vctrl + step, target),
    ])
    slope = (freq["lo"] - freq["hi"]) / (2 * step)
    if slope <= 0:
        raise BenchError(f"ring frequency does not fall as vctrl rises in band {band}")
    vctrl += (freq["at"] - target) / slope
    idle = frequency_runs(corner, f"prop_idle_n{n}", [("idle", band, vctrl, target)], prop_pump="idle")
    faster = frequency_runs(corner, f"prop_up_n{n}", [("up", band, vctrl, 1.2 * target)], prop_pump="up")
    slower = frequency_runs(corner, f"prop_dn_n{n}", [("dn", band, vctrl, 0.85 * target)], prop_pump="dn")
    return OperatingPoint(
        n=n,
        band=band,
        vctrl=vctrl,
        frequency=idle["idle"],
        k_v=slope,
        df_prop=0.5 * (faster["up"] - slower["dn"]),
        df_up=faster["up"] - idle["idle"],
        df_dn=slower["dn"] - idle["idle"],
        vbp_offset=idle["dvbp_idle"],
        dv_up=faster["dvbp_up"] - idle["dvbp_idle"],
        dv_dn=slower["dvbp_dn"] - idle["dvbp_idle"],
        reach=reach,
    )


# pump, filter and bias network

def pump_and_bias(corner, vctrl):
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
xpump_main up upb dn dnb en vbn out vdd 0 charge_pump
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
    text = run_ngspice(corner, "pump_bias", body)
    values = read_values(text, ["i_sink", "i_source", "c1"])
    return values


def model_parameters(op, network):
    i_cp = 0.5 * (abs(network["i_sink"]) + abs(network["i_source"]))
    return model.LoopParameters(
        n=op.n, f_ref=F_REF, i_cp=i_cp, k_v=op.k_v, c1=network["c1"], df_prop=op.df_prop
    )


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def run_model(corner, ratios=(16, 8)):
    table = band_table(corner)
    for band in BANDS:
        print_figure(f"f_band{band}_mid_mhz", table[band] / 1e6)
    results = {}
    for n in ratios:
        op = operating_point(corner, table, n)
        network = pump_and_bias(corner, op.vctrl)
        print_figure(f"band_n{n}", op.band)
        print_figure(f"vctrl_n{n}_v", op.vctrl)
        print_figure(f"reach_n{n}_mhz", op.reach / 1e6)
        print_figure(f"kv_n{n}_mhz_per_v", op.k_v / 1e6)
        print_figure(f"df_prop_n{n}_mhz", op.df_prop / 1e6)
        print_figure(f"df_up_n{n}_mhz", op.df_up / 1e6)
        print_figure(f"df_dn_n{n}_mhz", op.df_dn / 1e6)
        print_figure(f"dvbp_up_n{n}_mv", op.dv_up * 1e3)
        print_figure(f"dvbp_dn_n{n}_mv", op.dv_dn * 1e3)
        if op.df_up <= 0 or op.df_dn >= 0:
            raise BenchError(
                f"at N = {n} the proportional pump moves the ring the wrong way "
                f"({op.df_up / 1e6:+.1f} MHz while up, {op.df_dn / 1e6:+.1f} MHz while dn), "
                "so the loop has no stable linear model here")
        params = model_parameters(op, network)
        summary = model.summary(params)
        results[n] = (op, params, summary)
        print_figure(f"icp_n{n}_ua", params.i_cp * 1e6)
        print_figure(f"c1_n{n}_pf", params.c1 * 1e12)
        print_figure(f"zeta_n{n}", summary["zeta"])
        print_figure(f"fn_n{n}_mhz", summary["fn_mhz"])
        print_figure(f"crossover_n{n}_mhz", summary["crossover_mhz"])
        print_figure(f"phase_margin_n{n}_deg", summary["phase_margin_deg"])
        print_figure(f"bandwidth_n{n}_mhz", summary["bandwidth_mhz"])
    return table, results


# closed loop

def pll_lines(prefix):
    """Lines of spice/pll.sp that start with prefix, with vss as node 0."""
    found = []
    with open(os.path.join(ROOT, "spice", "pll.sp")) as handle:
        for line in handle:
            if line.startswith(prefix):
                found.append(re.sub(r"\bvss\b", "0", line.strip()))
    if not found:
        raise BenchError(f"spice/pll.sp has no line starting with {prefix}")
    return found


def control_sources(corner, band, pump_en=1):
    bits = [(band >> k) & 1 for k in (2, 1, 0)]
    levels = {
        "b2": bits[0], "b1": bits[1], "b0": bits[2],
        "nsel2": 1, "nsel1": 0, "nsel0": 0,
        "bias_en": 1, "preset_en": 0, "tap1": 0, "tap0": 0, "pump_en": pump_en,
    }
    lines = []
    for net, level in levels.items():
        if isinstance(level, str):
            lines.append(f"v{net} {net}_source 0 {level}")
        else:
            lines.append(f"v{net} {net}_source 0 {level * corner.vdd}")
        lines.append(f"r{net} {net}_source {net} 1k")
    return lines


def reference_source(corner, delay):
    # 50 ohm source with 100 ps edges
    period = 1.0 / F_REF
    edge = 100e-12
    return [
        f"vref ref_source 0 pulse(0 {corner.vdd} {delay - edge / 2:.5e} {edge:.3e} {edge:.3e} "
        f"{period / 2 - edge:.5e} {period:.5e})",
        "rref ref_source ref 50",
    ]


def ring_loads(corner, op):
    """Small-signal capacitance of the vco's vbp and vbn inputs at the operating point."""
    body = f"""{includes("spice/vco.sp", "spice/divider.sp")}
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


def settling_deck(corner, op, loads):
    """Pumps, filter, bias and pfd on transistors; ring and divider as equations fitted here."""
    kup = op.df_up / op.dv_up
    kdn = op.df_dn / op.dv_dn
    offset = op.vbp_offset
    dv = f"(v(vbp) - v(vctrl) - {offset:.6e})"
    lines = [
        f".param vdd={corner.vdd}",
        "vsupply vdd 0 {vdd}",
        *reference_source(corner, FB_START + REF_DELAY),
        *control_sources(corner, op.band),
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        *pll_lines("xpump_"),
        "xfilter vctrl preset_en tap1 tap0 vdd 0 loop_filter",
        "xbias vctrl bias_en vbp vbn vdd 0 bias_gen",
        # wire loads of the nets this deck holds; div_in has no driver here
        *[line for line in pll_lines("cw_") if not line.startswith("cw_div_in ")],
        # the ring's gate load on the bias lines, measured at this corner
        f"cring_vbp vbp 0 {loads['c_vbp']:.4e}",
        f"cring_vbn vbn 0 {loads['c_vbn']:.4e}",
        # ring frequency offset from the operating point, integrated as cycles
        f"bring 0 slip i = {op.k_v:.5e}*({op.vctrl:.6f} - v(vctrl)) + "
        f"({dv} > 0 ? {kup:.5e}*{dv} : {kdn:.5e}*{dv})",
        "cslip slip 0 1",
        # divider output, rising when the ring has run a whole multiple of N cycles
        f"bfb fb_source 0 v = {corner.vdd / 2}*(1 + tanh(6*sin(2*pi*({op.frequency:.8e}*(time - {FB_START:.4e}) "
        f"+ v(slip))/{op.n})))",
        "rfb fb_source fb 200",
        f".ic v(vctrl)={op.vctrl:.6f} v(slip)=0",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 20p {SETTLE_TIME:.4e} 0 {SETTLE_STEP:.3e}",
        "wrdata settle_waves.txt v(ref) v(fb) v(vctrl) v(vbp)",
        ".endc",
    ]
    return includes() + "\n".join(lines) + "\n"


def cycle_deck(corner, op, ref_delay, pump_en, stop, waves="cycle_waves.txt"):
    lines = [
        includes("spice/vco.sp", "spice/divider.sp", "spice/pll.sp"),
        f".param vdd={corner.vdd}",
        "vsupply vdd 0 {vdd}",
        *reference_source(corner, ref_delay),
        *control_sources(corner, op.band, pump_en=pump_en),
        "xpll ref b2 b1 b0 nsel2 nsel1 nsel0 bias_en preset_en tap1 tap0 pump_en "
        "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vdd 0 pll",
        *[f"clane{k} ph{k} 0 {LANE_LOAD}" for k in range(8)],
        # unbalanced start, so the ring never rests at its balanced point
        f".ic v(xpll.vctrl)={op.vctrl:.6f} v(xpll.xvco.s0p)={corner.vdd:.3f} v(xpll.xvco.s0n)={op.vctrl:.5f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {LOOP_STEP:.3e} {stop:.4e} 0 {LOOP_STEP:.3e}",
        f"wrdata {waves} v(ref) v(fb) v(ph0) i(vsupply) v(xpll.vctrl)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_settling(corner, op, params):
    loads = ring_loads(corner, op)
    before = cpu_seconds()
    run_ngspice(corner, "settle", settling_deck(corner, op, loads))
    cpu = cpu_seconds() - before

    time, (ref, fb, vctrl, vbp) = measure.read_wrdata(os.path.join(corner.folder, "settle_waves.txt"))
    half = corner.vdd / 2
    errors = measure.phase_errors(measure.crossings(time, ref, half, "rise"), measure.crossings(time, fb, half, "rise"))
    settle = measure.settle_error(errors, SETTLE_CYCLES)
    first = errors[0]
    predicted = model.phase_error_response(params, first, len(errors))
    model_error = 100.0 * np.max(np.abs(predicted - errors)) / abs(first)
    np.savetxt(os.path.join(corner.folder, "phase_error.txt"),
               np.column_stack([np.arange(len(errors)), errors, predicted]))

    print_figure("c_vbp_ff", loads["c_vbp"] * 1e15)
    print_figure("c_vbn_ff", loads["c_vbn"] * 1e15)
    print_figure("settle_error_ps", settle * 1e12)
    print_figure("initial_error_ps", first * 1e12)
    print_figure("final_error_ps", float(np.mean(errors[-SETTLE_CYCLES:])) * 1e12)
    print_figure("model_error_pct", model_error)
    print_figure("settle_cpu_s", cpu)


def run_cycles(corner, op):
    """Reference cycles on transistors alone, started in lock with ref 150 ps late and 150 ps early."""
    before = cpu_seconds()
    half = corner.vdd / 2
    target = op.n * F_REF
    probe_stop = 1.2 / F_REF + 5e-9
    vctrl = op.vctrl
    # free runs with the pumps off: trim vctrl to the target, then find the first fb edge
    for attempt in range(FREE_RUNS):
        start = dataclasses.replace(op, vctrl=vctrl)
        run_ngspice(corner, f"cycles_free{attempt}", cycle_deck(corner, start, probe_stop + 1e-9, 0, probe_stop))
        time, (_, fb, ph0, _, _) = measure.read_wrdata(os.path.join(corner.folder, "cycle_waves.txt"))
        ph0_edges = measure.crossings(time, ph0, half, "rise")
        settled = ph0_edges[ph0_edges > probe_stop / 2]
        found = (len(settled) - 1) / (settled[-1] - settled[0])
        if abs(found / target - 1) < 3e-4:
            break
        vctrl += (found - target) / op.k_v
    else:
        raise BenchError(f"the transistor ring runs at {found / 1e6:.1f} MHz after {FREE_RUNS} trims of vctrl")
    op = start
    fb_edges = measure.crossings(time, fb, half, "rise")
    first_fb = fb_edges[fb_edges > 2e-9][0]

    stop = first_fb + (CYCLES + 0.5) / F_REF
    # pumps switched on a nanosecond before the first compared edges
    switch = first_fb - 1e-9
    pump_en = f"pwl(0 0 {switch:.5e} 0 {switch + 100e-12:.5e} {corner.vdd})"
    runs = {}
    for name, offset in (("late", CYCLE_OFFSET), ("early", -CYCLE_OFFSET)):
        run_ngspice(corner, f"cycles_{name}", cycle_deck(corner, op, first_fb + offset, pump_en, stop,
                                                          f"cycles_{name}.txt"))
        runs[name] = cycle_figures(corner, op, os.path.join(corner.folder, f"cycles_{name}.txt"), first_fb)
    cpu = cpu_seconds() - before

    late, early = runs["late"], runs["early"]
    # the enabled pumps move both runs alike; their difference is the correction alone
    vctrl_split = late["vctrl_end"] - early["vctrl_end"]
    frequency_split = late["frequency_end"] - early["frequency_end"]
    right_sign = int(vctrl_split > 0 and frequency_split < 0)

    print_figure("cycle_vctrl_v", op.vctrl)
    print_figure("cycle_count_min", min(late["count_min"], early["count_min"]))
    print_figure("cycle_count_max", max(late["count_max"], early["count_max"]))
    print_figure("cycle_miscounts", late["miscounts"] + early["miscounts"])
    print_figure("correction_sign_right", right_sign)
    print_figure("cycle_vctrl_split_mv", vctrl_split * 1e3)
    print_figure("cycle_frequency_split_mhz", frequency_split / 1e6)
    print_figure("cycle_late_first_error_ps", late["errors"][0] * 1e12)
    print_figure("cycle_late_last_error_ps", late["errors"][-1] * 1e12)
    print_figure("cycle_early_first_error_ps", early["errors"][0] * 1e12)
    print_figure("cycle_early_last_error_ps", early["errors"][-1] * 1e12)
    print_figure("power_mw", late["power"] * 1e3)
    print_figure("spur_dbc", late["spur"])
    print_figure("cycles_cpu_s", cpu)


def cycle_figures(corner, op, path, first_fb):
    half = corner.vdd / 2
    time, (ref, fb, ph0, supply, vctrl) = measure.read_wrdata(path)
    ref_edges = measure.crossings(time, ref, half, "rise")
    fb_edges = measure.crossings(time, fb, half, "rise")
    ph0_edges = measure.crossings(time, ph0, half, "rise")
    fb_edges = fb_edges[fb_edges > first_fb - 1e-9]
    if len(fb_edges) < CYCLES:
        raise BenchError(f"{path}: {len(fb_edges)} fb edges, {CYCLES} expected")
    counts = [int(np.sum((ph0_edges > a) & (ph0_edges <= b))) for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    last = fb_edges[-1 - FREQUENCY_CYCLES:]
    stop_time = ref_edges[-1]
    return {
        "count_min": min(counts),
        "count_max": max(counts),
        "miscounts": sum(abs(count - op.n) for count in counts),
        "errors": measure.phase_errors(ref_edges, fb_edges),
        "vctrl_end": float(vctrl[-1]),
        "frequency_end": op.n * FREQUENCY_CYCLES / (last[-1] - last[0]),
        "power": measure.average_power(time, -supply, corner.vdd, ref_edges[-1 - POWER_CYCLES], stop_time),
        "spur": measure.spur_dbc(*window(time, ph0, ref_edges[-1 - SPUR_CYCLES], stop_time), op.n * F_REF, F_REF),
    }


def run_loop(corner, results):
    op, params, _ = results[16]
    run_settling(corner, op, params)
    run_cycles(corner, op)


def run_full(corner, results):
    """The whole loop on transistors, outside CI: its CPU time is over the bench budget."""
    op, params, _ = results[16]
    before = cpu_seconds()
    run_ngspice(corner, "full", cycle_deck(corner, op, FB_START + REF_DELAY, 1, FULL_TIME, "full_waves.txt"))
    cpu = cpu_seconds() - before
    time, (ref, fb, ph0, supply, vctrl) = measure.read_wrdata(os.path.join(corner.folder, "full_waves.txt"))
    half = corner.vdd / 2
    errors = measure.phase_errors(measure.crossings(time, ref, half, "rise"), measure.crossings(time, fb, half, "rise"))
    np.savetxt(os.path.join(corner.folder, "full_phase_error.txt"), errors)
    print_figure("full_settle_error_ps", measure.settle_error(errors, SETTLE_CYCLES) * 1e12)
    print_figure("full_initial_error_ps", errors[0] * 1e12)
    print_figure("full_cpu_s", cpu)


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    return time[keep], values[keep]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop", "full"):
        print("usage: python3 -m radphase.loopbench model|loop|full", file=sys.stderr)
        return 2
    try:
        corner = corner_from_environment()
        # the loop runs at N = 16 only, so it measures that operating point alone
        table, results = run_model(corner, (16, 8) if argv[1] == "model" else (16,))
        if argv[1] == "loop":
            run_loop(corner, results)
        if argv[1] == "full":
            run_full(corner, results)
    except (BenchError, ValueError, OSError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
