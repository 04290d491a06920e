"""The model and loop benches.

As `model`, the blocks the loop needs are measured at the corner that signoff
sets (band table, ring gain, pump currents, C1 and the proportional step of the
pump, filter and bias network as pll instantiates it) and the phase-domain
model is evaluated at N = 8 and N = 16.  As `loop`, the same measurements are
followed by the whole transistor deck at N = 16, started in the selected band
with vctrl at the value that gives 800 MHz, the ring unbalanced and the
reference 2 ns late.
"""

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
LOOP_TIME = 3.0e-6
LOOP_STEP = 20e-12
REF_DELAY = 2e-9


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

def run_ngspice(corner, name, body):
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

def oscillator_fixture(corner, with_prop_pump=False):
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
        "xdivider div_in 0 0 vdd fbout vdd 0 divider",
        "cfb fbout 0 10f",
    ]
    lines += [f"clane{k} ph{k} 0 {LANE_LOAD}" for k in range(8)]
    if with_prop_pump:
        # proportional pump held on, as while ref leads
        lines += [
            "vup up 0 {vdd}",
            "vupb upb 0 0",
            "vdn dn 0 0",
            "vdnb dnb 0 {vdd}",
            "xpump_prop up upb dn dnb en vbn vbp vdd 0 charge_pump m=24",
        ]
    return "\n".join(lines) + "\n"


def frequency_runs(corner, name, points, with_prop_pump=False, cycles=(8, 20)):
    """points: list of (label, band, vctrl). Returns {label: frequency in Hz}."""
    first, last = cycles
    half = corner.vdd / 2
    stop = 45e-9
    body = [oscillator_fixture(corner, with_prop_pump)]
    body.append(".options method=trap")
    body.append(".control")
    body.append("set num_threads=1")
    for label, band, vctrl in points:
        bits = [(band >> k) & 1 for k in (2, 1, 0)]
        body.append(f"alter vb2 dc = {bits[0] * corner.vdd}")
        body.append(f"alter vb1 dc = {bits[1] * corner.vdd}")
        body.append(f"alter vb0 dc = {bits[2] * corner.vdd}")
        body.append(f"alter vctrl dc = {vctrl:.5f}")
        body.append(f"tran 10p {stop:.3e} 0 10p uic")
        body.append(f"meas tran t_first when v(ph0)={half} rise={first}")
        body.append(f"meas tran t_last when v(ph0)={half} rise={last}")
        body.append(f"let f_{label} = {last - first}/(t_last - t_first)")
        body.append(f"echo \"f_{label} = $&f_{label}\"")
        body.append("destroy all")
    body.append(".endc")
    text = run_ngspice(corner, name, "\n".join(body))
    values = read_values(text, [f"f_{label}" for label, _, _ in points])
    return {label: values[f"f_{label}"] for label, _, _ in points}


def band_table(corner):
    window = corner.window
    edges = {"fast": window["win_fast"], "mid": window["win_mid"], "slow": window["win_slow"]}
    points = []
    for band in BANDS:
        for edge, drop in edges.items():
            points.append((f"b{band}_{edge}", band, corner.vdd - drop))
    freq = frequency_runs(corner, "band_table", points)
    table = {}
    for band in BANDS:
        table[band] = {edge: (corner.vdd - drop, freq[f"b{band}_{edge}"]) for edge, drop in edges.items()}
    return table


def select_band(table, target):
    """The band whose window holds the target, nearest to it at mid-window."""
    candidates = []
    for band, row in table.items():
        low = min(row["fast"][1], row["slow"][1])
        high = max(row["fast"][1], row["slow"][1])
        if low <= target <= high:
            candidates.append((abs(math.log(row["mid"][1] / target)), band))
    if not candidates:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz inside the window")
    return min(candidates)[1]


def vctrl_for(row, target):
    """Interpolate vctrl for the target frequency from the three window points."""
    points = sorted((freq, vctrl) for vctrl, freq in row.values())
    freqs = [p[0] for p in points]
    volts = [p[1] for p in points]
    return float(np.interp(target, freqs, volts))


@dataclass
class OperatingPoint:
    n: int
    band: int
    vctrl: float
    frequency: float
    k_v: float
    df_prop: float
    i_tail: float = 0.0
    i_cp: float = 0.0


def operating_point(corner, table, n):
    target = n * F_REF
    band = select_band(table, target)
    vctrl = vctrl_for(table[band], target)
    step = 0.02
    points = [
        ("lo", band, vctrl - step),
        ("at", band, vctrl),
        ("hi", band, vctrl + step),
    ]
    freq = frequency_runs(corner, f"gain_n{n}", points)
    # second pass on the slope, so the start is close to the target
    slope = (freq["lo"] - freq["hi"]) / (2 * step)
    if slope <= 0:
        raise BenchError(f"ring frequency does not fall as vctrl rises in band {band}")
    vctrl += (freq["at"] - target) / slope
    freq_prop = frequency_runs(corner, f"prop_n{n}", [("idle", band, vctrl)])
    freq_on = frequency_runs(corner, f"prop_on_n{n}", [("on", band, vctrl)], with_prop_pump=True)
    return OperatingPoint(
        n=n,
        band=band,
        vctrl=vctrl,
        frequency=freq_prop["idle"],
        k_v=slope,
        df_prop=freq_on["on"] - freq_prop["idle"],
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
alter vup dc = 0
alter vupb dc = {corner.vdd}
alter vdn dc = {corner.vdd}
alter vdnb dc = 0
op
let i_source = -i(vout)
echo "i_sink = $&i_sink"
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


def run_model(corner):
    table = band_table(corner)
    for band in BANDS:
        print_figure(f"f_band{band}_fast_mhz", table[band]["fast"][1] / 1e6)
        print_figure(f"f_band{band}_slow_mhz", table[band]["slow"][1] / 1e6)
    results = {}
    for n in (16, 8):
        op = operating_point(corner, table, n)
        network = pump_and_bias(corner, op.vctrl)
        params = model_parameters(op, network)
        summary = model.summary(params)
        results[n] = (op, params, summary)
        print_figure(f"band_n{n}", op.band)
        print_figure(f"vctrl_n{n}_v", op.vctrl)
        print_figure(f"kv_n{n}_mhz_per_v", op.k_v / 1e6)
        print_figure(f"df_prop_n{n}_mhz", op.df_prop / 1e6)
        print_figure(f"icp_n{n}_ua", params.i_cp * 1e6)
        print_figure(f"c1_pf", params.c1 * 1e12)
        print_figure(f"zeta_n{n}", summary["zeta"])
        print_figure(f"fn_n{n}_mhz", summary["fn_mhz"])
        print_figure(f"crossover_n{n}_mhz", summary["crossover_mhz"])
        print_figure(f"phase_margin_n{n}_deg", summary["phase_margin_deg"])
        print_figure(f"bandwidth_n{n}_mhz", summary["bandwidth_mhz"])
    return table, results


# closed loop on transistors

def loop_deck(corner, op):
    bits = [(op.band >> k) & 1 for k in (2, 1, 0)]
    vdd = corner.vdd
    period = 1.0 / F_REF
    edge = 100e-12
    lines = [
        includes("spice/vco.sp", "spice/divider.sp", "spice/pll.sp"),
        f".param vdd={vdd}",
        "vsupply vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        # reference from a 50 ohm source with 100 ps edges, 2 ns late
        f"vref ref_source 0 pulse(0 {vdd} {REF_DELAY:.3e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})",
        "rref ref_source ref 50",
    ]
    controls = {
        "b2": bits[0], "b1": bits[1], "b0": bits[2],
        "nsel2": 1, "nsel1": 0, "nsel0": 0,
        "bias_en": 1, "preset_en": 0, "tap1": 0, "tap0": 0, "pump_en": 1,
    }
    for net, level in controls.items():
        lines.append(f"v{net} {net}_source 0 {level * vdd}")
        lines.append(f"r{net} {net}_source {net} 1k")
    lines.append(
        "xpll ref b2 b1 b0 nsel2 nsel1 nsel0 bias_en preset_en tap1 tap0 pump_en "
        "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vdd 0 pll"
    )
    lines += [f"clane{k} ph{k} 0 {LANE_LOAD}" for k in range(8)]
    lines.append(
        f".ic v(xpll.vctrl)={op.vctrl:.5f} v(xpll.xvco.o1p)={vdd:.3f} v(xpll.xvco.o1n)={op.vctrl:.5f}"
    )
    lines.append(".options method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(f"tran {LOOP_STEP:.3e} {LOOP_TIME:.3e} 0 {LOOP_STEP:.3e}")
    lines.append("wrdata loop_waves.txt v(ref) v(fb) v(ph0) i(vsupply) v(xpll.vctrl)")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def run_loop(corner, results):
    op, params, _ = results[16]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_ngspice(corner, "loop", loop_deck(corner, op))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    time, (ref, fb, ph0, supply, vctrl) = measure.read_wrdata(os.path.join(corner.folder, "loop_waves.txt"))
    half = corner.vdd / 2
    ref_edges = measure.crossings(time, ref, half, "rise")
    fb_edges = measure.crossings(time, fb, half, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges)
    settle = measure.settle_error(errors, SETTLE_CYCLES)
    stop = ref_edges[-1]
    start = ref_edges[-1 - SETTLE_CYCLES]
    # the supply source's current is negative while it delivers power
    power = measure.average_power(time, -supply, corner.vdd, start, stop)
    spur = measure.spur_dbc(*window(time, ph0, start, stop), op.n * F_REF, F_REF)

    first = errors[0]
    predicted = model.phase_error_response(params, first, len(errors))
    model_error = 100.0 * np.max(np.abs(predicted - errors)) / abs(first)

    np.savetxt(os.path.join(corner.folder, "phase_error.txt"), np.column_stack([np.arange(len(errors)), errors, predicted]))
    print_figure("settle_error_ps", settle * 1e12)
    print_figure("power_mw", power * 1e3)
    print_figure("spur_dbc", spur)
    print_figure("model_error_pct", model_error)
    print_figure("initial_error_ps", first * 1e12)
    print_figure("final_vctrl_v", float(vctrl[-1]))
    print_figure("loop_cpu_s", cpu)


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    return time[keep], values[keep]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print("usage: python3 -m radphase.loopbench model|loop", file=sys.stderr)
        return 2
    try:
        corner = corner_from_environment()
        table, results = run_model(corner)
        if argv[1] == "loop":
            run_loop(corner, results)
    except (BenchError, ValueError, OSError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
