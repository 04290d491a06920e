"""The model and loop benches, run by signoff as commands.

As `model`, the blocks are measured at the corner (radphase.blocks) and the
phase-domain model is evaluated at N = 8 and N = 16.  As `loop`, the N = 16
measurements are followed by the two runs that stand in for the whole loop on
transistors: a settling run with the ring and dividers fitted at the corner,
and reference cycles on transistors alone, started in lock.  At ss a spur run
on transistors starts from the same state with fb near its static phase error.
As `full`, the whole loop on transistors runs outside CI.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from radphase import blocks, measure, model
from radphase.blocks import BANDS, F_REF, LANE_LOAD, ROOT, BenchError, includes, run_ngspice

SETTLE_CYCLES = 20
SETTLE_TIME = 3.0e-6
SETTLE_STEP = 100e-12
FB_START = 5e-9
REF_DELAY = 2e-9
LOOP_STEP = 20e-12
CYCLES = 10
CYCLE_OFFSET = 300e-12
FREE_TIME = 120e-9
FREE_SEGMENT = 40e-9
FREE_SEGMENTS = 10
FREE_SKIP = 40e-9
FREE_SPAN = 100e-9
FREE_FIT = 120e-9
FREE_SLOPE = 1e12
FREE_WINDOW = 20e-9
FREE_TOLERANCE = 0.05
POWER_CYCLES = 5
SPUR_CYCLES = 20
SPUR_RUN_CYCLES = 20
SPUR_LAG = 60e-12
SPUR_STEP = 20e-12
SPUR_FREE_TIME = 22e-9
SPUR_FREE_WINDOW = 10e-9
SPUR_ERROR = 10e-12
SPUR_LEAST_CYCLES = 8
FULL_FLOOR = 2e-12
FULL_MAX_CYCLES = 250


def model_parameters(op, network):
    i_cp = 0.5 * (abs(network["i_sink"]) + abs(network["i_source"]))
    return model.LoopParameters(
        n=op.n, f_ref=F_REF, i_cp=i_cp, k_v=op.k_v, c1=network["c1"], df_prop=op.df_prop,
        df_up=op.df_up, df_dn=-op.df_dn,
    )


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def measure_ratio(corner, table, edges, n, on_vctrl=None):
    op = blocks.operating_point(corner, table, n, edges, on_vctrl)
    return op, blocks.pump_and_bias(corner, op.vctrl, f"pump_bias_n{n}")


def run_model(corner, ratios=(16, 8), whole_grid=True, follow=None, on_grid=None):
    """Block measurements and the model at each ratio.  Without whole_grid only the bands
    that the search needs for the first ratio are measured, and only they are printed.
    follow(band, vctrl) starts as soon as the first ratio's vctrl is set, and on_grid(table)
    as soon as the mid-window frequencies are known, both beside the rest of the
    measurements.  The futures of those given are returned last, follow's first."""
    if whole_grid:
        # each half of the bands is walked by its own ngspice runs, side by side where cores
        # are idle, and so are the two window edges of each half
        with ThreadPoolExecutor(blocks.side_by_side(2)) as pool:
            halves = [pool.submit(blocks.band_grid, corner, [0, 1, 2, 3], "fast"),
                      pool.submit(blocks.band_grid, corner, [4, 5, 6, 7], "slow")]
            table, edges = {}, {}
            for half in halves:
                part_table, part_edges = half.result()
                table.update(part_table)
                edges.update(part_edges)
    else:
        table, edges = blocks.grid_near(corner, ratios[0] * F_REF)
    with ThreadPoolExecutor(blocks.side_by_side(len(ratios) + (1 if follow else 0) + (1 if on_grid else 0))) as pool:
        started = []

        def begin(band, vctrl):
            started.append(pool.submit(follow, band, vctrl))

        points = {n: pool.submit(measure_ratio, corner, table, edges, n, begin if follow and n == ratios[0] else None)
                  for n in ratios}
        grid_runs = pool.submit(on_grid, dict(table)) if on_grid else None
        points = {n: point.result() for n, point in points.items()}
        if follow and len(started) != 1:
            raise BenchError(f"the runs that follow N = {ratios[0]} started {len(started)} times")

    for band in BANDS:
        if band in edges:
            print_figure(f"f_band{band}_slow_mhz", edges[band][0] / 1e6)
        if band in table:
            print_figure(f"f_band{band}_mid_mhz", table[band] / 1e6)
        if band in edges:
            print_figure(f"f_band{band}_fast_mhz", edges[band][1] / 1e6)
    results = {}
    for n in ratios:
        op, network = points[n]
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
        print_figure(f"prop_step_ratio_n{n}", max(op.df_up, -op.df_dn) / min(op.df_up, -op.df_dn))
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
    futures = ([started[0]] if follow else []) + ([grid_runs] if on_grid else [])
    return (table, edges, results, *futures)


def run_cold_start(corner, table, edges, results):
    """Cold-start lock time of pll_ctrl as shipped (model): the waits come from the RTL's own
    parameters, and the band table, taps, tap resistance, C1 and pumps measured here move
    vctrl and the ring during them, with the loop's static phase error at the corner. Each
    N's figure is the longest over the start phases of the ring."""
    from radphase import coldstart, loopsim

    slow = corner.window["win_slow"]
    mid = corner.window["win_mid"]
    fast = corner.window["win_fast"]
    freqs = [[edges[band][0], table[band], edges[band][1]] for band in BANDS]
    bands = loopsim.BandTable([slow, mid, fast], freqs)
    drops, resistance = blocks.preset_taps(corner)
    taps = loopsim.Taps(mid=drops["mid"], fast=drops["fast"], slow=drops["slow"])
    op, params, _ = results[16]
    if corner.name not in coldstart.STATIC_LAG_S:
        raise BenchError(f"no static phase error is recorded for corner {corner.name}")
    lag = coldstart.STATIC_LAG_S[corner.name]
    loop = loopsim.LoopParams(pump_a=params.i_cp, c1_f=params.c1, prop_up_hz=op.df_up, prop_down_hz=-op.df_dn,
                              r_tap_ohm=resistance, f_ref_hz=F_REF, vdd=corner.vdd, lag_s=lag)
    print_figure("tap_mid_drop_v", drops["mid"])
    print_figure("tap_fast_drop_v", drops["fast"])
    print_figure("tap_slow_drop_v", drops["slow"])
    print_figure("tap_resistance_kohm", resistance / 1e3)
    print_figure("static_lag_ps", lag * 1e12)
    print_figure("start_phases", coldstart.START_PHASES)
    times = {}
    for n in (8, 10, 12, 14, 16):
        try:
            starts = coldstart.lock_times(bands, n, taps, loop)
        except ValueError as error:
            # no band is a result of the model, not a failed simulation: the row stays unmeasured
            print(f"loopbench: no lock time at N = {n}: {error}", file=sys.stderr)
            continue
        missed = sum(time is None for time in starts)
        print_figure(f"lock_misses_n{n}", missed)
        if missed:
            # a start that misses locks only after a second search; the row stays unmeasured
            print(f"loopbench: {missed} of {len(starts)} starts at N = {n} do not lock within the acquisition "
                  "limit", file=sys.stderr)
            continue
        times[n] = max(starts)
        print_figure(f"lock_time_n{n}_us", times[n])
        print_figure(f"lock_time_n{n}_shortest_us", min(starts))
    if len(times) == 5:
        print_figure("lock_time_us", max(times.values()))


def noise_runs(corner):
    """The simulations behind the jitter and phase-noise estimates at 800 MHz, N = 16, as a
    follow of run_model."""
    from radphase import noise

    return lambda band, vctrl: noise.noise_runs(corner, band, vctrl, 16 * F_REF)


def supply_runs(corner):
    """The supply sensitivity of every band at mid-window, as an on_grid of run_model."""
    from radphase import noise

    return lambda table: noise.band_sensitivity_runs(corner, table)


def print_noise(corner, runs, bands, results):
    """Jitter and phase-noise estimates at 800 MHz, N = 16, and the supply-ripple jitter of
    every band through the loop at N = 16 or N = 8 (model estimate)."""
    from radphase import noise

    figures = noise.finish(corner, runs.result(), results[16][1])
    sensitivities, cpu = bands.result()
    figures.update(noise.ripple_figures(sensitivities, {n: params for n, (_, params, _) in results.items()}))
    figures["supply_bands_cpu_s"] = cpu
    for name in sorted(figures):
        print_figure(name, figures[name])


# closed loop

def pll_lines(prefix):
    """Lines of spice/pll.sp that start with prefix, with vss as node 0."""
    found = []
    with open(os.path.join(ROOT, "spice", "pll.sp")) as handle:
        for line in handle:
            if line.startswith(prefix):
                found.append(re.sub(r"\bvss\b", "0", blocks.pump_values(line.strip())))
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


def settling_deck(corner, op, loads):
    """Pumps, filter, bias and pfd on transistors; ring and divider as equations fitted here."""
    kup = op.df_up / op.dv_up
    kdn = op.df_dn / op.dv_dn
    offset = op.vbp_offset
    # the up gain applies on the side of vbp that up drives it to, which the wiring sets
    up_sign = 1 if op.dv_up > 0 else -1
    dv = f"(v(vbp) - v(vctrl) - {offset:.6e})"
    # The run starts where the fitted ring runs at exactly N times the reference, so that it
    # starts from the phase error alone, as the model does. op.vctrl comes from one secant
    # step and leaves the ring up to 0.3 % off the target.
    start = op.vctrl + (op.frequency - op.n * F_REF) / op.k_v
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
        f"({dv}*{up_sign} > 0 ? {kup:.5e}*{dv} : {kdn:.5e}*{dv})",
        "cslip slip 0 1",
        # divider output, rising when the ring has run a whole multiple of N cycles
        f"bfb fb_source 0 v = {corner.vdd / 2}*(1 + tanh(6*sin(2*pi*({op.frequency:.8e}*(time - {FB_START:.4e}) "
        f"+ v(slip))/{op.n})))",
        "rfb fb_source fb 200",
        f".ic v(vctrl)={start:.6f} v(slip)=0",
        ".options method=trap",
        ".options klu",
        ".control",
        "set num_threads=1",
        "save v(ref) v(fb) v(vctrl) v(vbp)",
        f"tran 20p {SETTLE_TIME:.4e} 0 {SETTLE_STEP:.3e}",
        "wrdata settle_waves.txt v(ref) v(fb) v(vctrl) v(vbp)",
        ".endc",
    ]
    return includes() + "\n".join(lines) + "\n"


def reference_edges(corner, rises):
    """A reference with a rising edge at each given time, 100 ps edges, through 50 ohm."""
    edge = 100e-12
    points = [(0.0, 0.0)]
    for k, rise in enumerate(rises):
        following = rises[k + 1] if k + 1 < len(rises) else rise + 1.0 / F_REF
        width = min(0.5 / F_REF, 0.5 * (following - rise))
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, corner.vdd),
                   (rise + width - edge / 2, corner.vdd), (rise + width + edge / 2, 0.0)]
    values = " ".join(f"{time:.5e} {level:.4g}" for time, level in points)
    return [f"vref ref_source 0 pwl({values})", "rref ref_source ref 50"]


def read_state(path, vctrl):
    """Every node voltage that wrnodev saved, with vctrl set anew."""
    lines = []
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("*"):
                continue
            found = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line.strip())
            if not found:
                raise BenchError(f"{path}: '{line.strip()}' is not a saved node voltage")
            node, value = found.groups()
            try:
                float(value)
            except ValueError:
                raise BenchError(f"{path}: {line.strip()} is not a node voltage") from None
            if node == "xpll.vctrl":
                value = f"{vctrl:.6f}"
            lines.append(f".ic v({node})={value}")
    # the transient starts from these values alone, so a state without the supply is no state
    for node in ("vdd", "xpll.vctrl"):
        if not any(line.startswith(f".ic v({node})=") for line in lines):
            raise BenchError(f"{path} holds no voltage for {node}")
    return lines


def transistor_deck(corner, band, vctrl, stop, waves, reference=None, pump_en=0, state=None, save=None,
                    step=LOOP_STEP, klu=False):
    """The whole pll on transistors at N = 16, from a cold start or from a state saved by wrnodev.
    With klu the deck names ngspice's KLU solver."""
    vectors = "v(ref) v(fb) v(ph0) i(vsupply) v(xpll.vctrl)"
    if state:
        # The saved nodes are held through an operating point, which sets the internal
        # body and series-resistance nodes of the transistors that wrnodev leaves out.
        # With uic they started at 0 V and kicked the ring at every restart.
        start = read_state(state, vctrl)
        tran = f"tran {step:.3e} {stop:.4e} 0 {step:.3e}"
    else:
        # unbalanced start, so the ring never rests at its balanced point
        start = [f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xvco.s0p)={corner.vdd:.3f} v(xpll.xvco.s0n)={vctrl:.5f}"]
        tran = f"tran {step:.3e} {stop:.4e} 0 {step:.3e}"
    hidden = [f"xpll.xvco.{node}" for node in blocks.vco_hash_nodes(corner.netlist)] if save else []
    lines = [
        includes("spice/divider.sp", "spice/pll.sp"),
        f".param vdd={corner.vdd}",
        "vsupply vdd 0 {vdd}",
        *(reference or ["vref ref_source 0 0", "rref ref_source ref 50"]),
        *control_sources(corner, band, pump_en=pump_en),
        "xpll ref b2 b1 b0 nsel2 nsel1 nsel0 bias_en preset_en tap1 tap0 pump_en "
        "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vdd 0 pll",
        *[f"clane{k} ph{k} 0 {LANE_LOAD}" for k in range(8)],
        *start,
        ".options method=trap",
        *([".options klu"] if klu else []),
        ".control",
        "set num_threads=1",
        f"save {vectors}" + "".join(f" v({node})" for node in hidden),
        tran,
        f"wrdata {waves} {vectors}",
        *([f"wrnodev {save}"] if save else []),
    ]
    # wrnodev leaves out nets named with '#', so their last values are added by hand
    for node in hidden:
        lines += [f"let last = v({node})[length(time) - 1]", f'echo ".ic v({node}) = $&last" >> {save}']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def run_settling(corner, op, params):
    """The settling run's figures, as (name, value) pairs for the caller to print."""
    loads = blocks.ring_loads(corner, op)
    run_ngspice(corner, "settle", settling_deck(corner, op, loads))

    time, (ref, fb, vctrl, vbp) = measure.read_wrdata(os.path.join(corner.folder, "settle_waves.txt"))
    half = corner.vdd / 2
    errors = measure.phase_errors(measure.crossings(time, ref, half, "rise"), measure.crossings(time, fb, half, "rise"))
    settle = measure.settle_error(errors, SETTLE_CYCLES)
    first = errors[0]
    predicted = model.phase_error_response(params, first, len(errors))
    model_error = 100.0 * np.max(np.abs(predicted - errors)) / abs(first)
    np.savetxt(os.path.join(corner.folder, "phase_error.txt"),
               np.column_stack([np.arange(len(errors)), errors, predicted]))

    return [
        ("c_vbp_ff", loads["c_vbp"] * 1e15),
        ("c_vbn_ff", loads["c_vbn"] * 1e15),
        ("settle_error_ps", settle * 1e12),
        ("initial_error_ps", first * 1e12),
        ("static_offset_ps", float(np.mean(errors[-SETTLE_CYCLES:])) * 1e12),
        ("model_error_pct", model_error),
        ("settle_cpu_s", blocks.ngspice_cpu(corner, "settle")),
    ]


def free_run(corner, path, stop, skip=0.0):
    """Ring frequency over the last FREE_WINDOW of a free run, the frequency of each whole
    FREE_WINDOW counted back from the end and starting after skip, as (mid time, frequency)
    pairs, and the fb edges."""
    half = corner.vdd / 2
    time, (_, fb, ph0, _, _) = measure.read_wrdata(path)
    try:
        ph0_edges = measure.crossings(time, ph0, half, "rise")
        fb_edges = measure.crossings(time, fb, half, "rise")
    except ValueError as error:
        raise BenchError(f"{path}: the ring or the divider did not run ({error})") from error
    windows = []
    end = stop
    while end - FREE_WINDOW >= skip - 1e-15:
        edges = ph0_edges[(ph0_edges > end - FREE_WINDOW) & (ph0_edges <= end)]
        if len(edges) < 8:
            raise BenchError(f"{path}: the ring did not run between {(end - FREE_WINDOW) * 1e9:.0f} "
                             f"and {end * 1e9:.0f} ns")
        windows.insert(0, (end - FREE_WINDOW / 2, (len(edges) - 1) / (edges[-1] - edges[0])))
        end -= FREE_WINDOW
    if not windows or len(fb_edges) < 1:
        raise BenchError(f"{path}: the ring or the divider did not run")
    return windows[-1][1], windows, fb_edges


def recent_windows(windows):
    """The windows whose mid times lie within FREE_FIT of the last one's, so that the slope
    follows the ring as it is now rather than its cold start."""
    last = windows[-1][0]
    return [(time, frequency) for time, frequency in windows if time >= last - FREE_FIT - 1e-15]


def fitted_slope(windows):
    """Least-squares slope (Hz/s) of window frequencies against their mid times."""
    times = np.array([time for time, _ in windows])
    frequencies = np.array([frequency for _, frequency in windows])
    if len(windows) < 3 or times[-1] - times[0] <= 0:
        raise BenchError(f"{len(windows)} frequency windows are too few for a slope")
    return float(np.polyfit(times, frequencies, 1)[0])


def phase_drift(offset, slope, span, target):
    """Phase error change (s) over span from a ring frequency offset and slope alone, fb lag positive."""
    return -(offset * span + 0.5 * slope * span**2) / target


def start_free(corner, op, name, klu=True, step=LOOP_STEP):
    """A free run with the pumps off, continued from its saved state in segments of
    FREE_SEGMENT until the slope fitted to the ring's frequency over at least FREE_SPAN
    is under FREE_SLOPE, or FREE_SEGMENTS runs have passed.  Returns the ring frequency,
    that slope, N ring periods, the first fb edge that a run restarted from the last state
    will show, the length of the free run, whether the slope came under FREE_SLOPE, the
    last state and the names of the runs."""
    target = op.n * F_REF
    runs, state, length, windows, settled = [], None, 0.0, [], False
    for segment in range(FREE_SEGMENTS):
        stop = FREE_TIME if state is None else FREE_SEGMENT
        run = f"{name}{segment}"
        run_ngspice(corner, run, transistor_deck(corner, op.band, op.vctrl, stop, f"{run}.txt", state=state,
                                                 save=f"{run}.ic", klu=klu, step=step))
        runs.append(run)
        # only the cold start's first FREE_SKIP is left out, since a restart continues the ring
        skip = FREE_SKIP if state is None else 0.0
        found, run_windows, fb_edges = free_run(corner, os.path.join(corner.folder, f"{run}.txt"), stop, skip)
        windows += [(length + time, frequency) for time, frequency in run_windows]
        length += stop
        state = os.path.join(corner.folder, f"{run}.ic")
        if abs(found / target - 1) > FREE_TOLERANCE:
            raise BenchError(f"the transistor ring runs at {found / 1e6:.2f} MHz at vctrl = {op.vctrl:.4f} V, "
                             f"more than {100 * FREE_TOLERANCE:.0f} % from {target / 1e6:.0f} MHz")
        recent = recent_windows(windows)
        if recent[-1][0] - recent[0][0] < FREE_SPAN - 1e-15:
            continue
        slope = fitted_slope(recent)
        if abs(slope) < FREE_SLOPE:
            settled = True
            break
    if not settled:
        slope = fitted_slope(recent_windows(windows))
    # the first compared fb edge follows on from the last run
    period = op.n / found
    first_fb = fb_edges[-1] + period - stop
    while first_fb < 4e-9:
        first_fb += period
    return found, slope, period, first_fb, length, settled, state, runs


def run_cycles(corner, op):
    """Ten reference cycles on transistors alone, started in lock with the reference late.

    A free run with the pumps off lets the bias generator and the band banks
    settle first, because a cold start of the ring drifts by several MHz over
    the first 100 ns and would swamp the correction of ten cycles.  The cycles
    then continue from its saved state, with the reference period set to N
    ring periods so that the loop starts in lock: trimming vctrl instead would
    start the bias transient again.  The band-bank plates behind open switches
    settle slowest, so the free run lasts until the ring's slope is small.
    """
    found, slope, period, first_fb, length, settled, state, runs = start_free(corner, op, "free")
    # one early reference edge clears the dn state that the free run's fb edges left
    rises = [1e-9] + [first_fb + CYCLE_OFFSET + k * period for k in range(CYCLES + 1)]
    switch = first_fb - 1e-9
    pump_en = f"pwl(0 0 {switch:.5e} 0 {switch + 100e-12:.5e} {corner.vdd})"
    # nothing is read past the last fb edge, which lies within the phase error of the last ref edge
    stop = rises[-1] + 0.25 * period
    with ThreadPoolExecutor(1) as pool:
        # the ref_spur row holds ss alone, so the spur run is made at ss only.  It runs
        # beside the cycles and adds CPU but little wall time
        spur = pool.submit(spur_run, corner, op, state) if corner.name == "ss" else None
        run_ngspice(corner, "cycles", transistor_deck(corner, op.band, op.vctrl, stop, "cycles.txt",
                                                      reference=reference_edges(corner, rises),
                                                      pump_en=pump_en, state=state, klu=True))
    cpu = blocks.ngspice_cpu(corner, *runs, "cycles")

    run = cycle_figures(corner, op, os.path.join(corner.folder, "cycles.txt"), first_fb, switch)
    errors = run["errors"]
    correction = errors[-1] - errors[0]
    drift = phase_drift(0.0, slope, CYCLES * period, found)
    # ref late means fb early: the loop must slow the ring, raising vctrl and the
    # error.  Its own share is the change less the free ring's drift, and it must
    # exceed that drift, so that even a drift estimate wrong by 100 % keeps the sign.
    own = correction - drift
    right_sign = int(run["vctrl_step"] > 0 and own > abs(drift) and own > 0)

    print_figure("cycle_vctrl_v", op.vctrl)
    print_figure("cycle_ring_mhz", found / 1e6, 6)
    print_figure("cycle_ref_mhz", 1e-6 / period, 6)
    print_figure("cycle_ring_slope_mhz_per_us", slope / 1e12)
    print_figure("cycle_free_ns", length * 1e9)
    print_figure("cycle_free_runs", len(runs))
    print_figure("cycle_free_settled", int(settled))
    print_figure("cycle_count_min", run["count_min"])
    print_figure("cycle_count_max", run["count_max"])
    print_figure("cycle_miscounts", run["miscounts"])
    print_figure("cycle_first_error_ps", errors[0] * 1e12)
    print_figure("cycle_last_error_ps", errors[-1] * 1e12)
    print_figure("cycle_correction_ps", correction * 1e12)
    print_figure("cycle_drift_ps", drift * 1e12)
    print_figure("cycle_loop_correction_ps", own * 1e12)
    print_figure("cycle_vctrl_step_mv", run["vctrl_step"] * 1e3)
    print_figure("correction_sign_right", right_sign)
    print_figure("power_mw", run["power"] * 1e3)
    if spur is None:
        print_figure("cycles_cpu_s", cpu)
        return

    # a spur run that failed raises here, after the cycles' own figures
    spur_cpu, spur_period, spur_first_fb = spur.result()
    print_figure("cycles_cpu_s", cpu)
    figures = spur_figures(corner, op, os.path.join(corner.folder, "spur.txt"), spur_period, spur_first_fb)
    # Hann window over whole reference cycles, bins 1/window apart
    print_figure("spur_ref_mhz", 1e-6 / spur_period, 6)
    print_figure("spur_dbc", figures["spur_dbc"])
    print_figure("spur_window_cycles", figures["cycles"])
    print_figure("spur_window_ns", figures["window"] * 1e9)
    print_figure("spur_resolution_mhz", 1e-6 / figures["window"])
    print_figure("spur_lead_cycles", figures["lead"])
    print_figure("spur_window_deviation_ps", figures["deviation"] * 1e12)
    print_figure("spur_static_error_ps", figures["static_error"] * 1e12)
    print_figure("spur_max_error_ps", figures["max_error"] * 1e12)
    print_figure("spur_cpu_s", spur_cpu)


def spur_run(corner, op, start):
    """The loop from the free run's state with fb SPUR_LAG behind the reference and the pumps
    on; returns the CPU seconds of its two ngspice runs, the reference period and the first fb edge.

    The loop moves from that phase to its own static phase error over the first cycles,
    and that error is not under 10 ps at ss, so the spectrum window is judged by the
    error's deviation from its mean, as the lock figure is.
    """
    # at 40 ps the spur read 5 dB lower than at 20 or 10 ps, which agreed within 0.1 dB.
    # The ring's frequency moves with the step, so a short free run at SPUR_STEP sets the reference period
    state = os.path.join(corner.folder, "spur_state.ic")
    # KLU: a third less CPU than Sparse, with the same printed figures on a spur run at ss
    run_ngspice(corner, "spur_free", transistor_deck(
        corner, op.band, op.vctrl, SPUR_FREE_TIME, "spur_free.txt", state=start,
        save=state, step=SPUR_STEP, klu=True))
    period, first_fb = restart_ring(corner, os.path.join(corner.folder, "spur_free.txt"), SPUR_FREE_TIME, op.n)

    # fb starts SPUR_LAG behind the reference, near the static phase error that the loop
    # settles to at ss, because the loop takes over ten cycles to move there from in phase
    rises = [1e-9] + [first_fb - SPUR_LAG + k * period for k in range(SPUR_RUN_CYCLES + 1)]
    switch = first_fb - 1e-9
    pump_en = f"pwl(0 0 {switch:.5e} 0 {switch + 100e-12:.5e} {corner.vdd})"
    stop = rises[-1] + 0.25 * period
    run_ngspice(corner, "spur", transistor_deck(
        corner, op.band, op.vctrl, stop, "spur.txt", reference=reference_edges(corner, rises), pump_en=pump_en,
        state=state, step=SPUR_STEP, klu=True))
    return blocks.ngspice_cpu(corner, "spur_free", "spur"), period, first_fb


def restart_ring(corner, path, stop, n):
    """N ring periods over the last SPUR_FREE_WINDOW of a free run, and the first fb edge
    that a run restarted from its state will show.  The run must be longer than an fb
    period of the slowest ring that start_free accepts."""
    half = corner.vdd / 2
    time, (_, fb, ph0, _, _) = measure.read_wrdata(path)
    ph0_edges = measure.crossings(time, ph0, half, "rise")
    late = ph0_edges[ph0_edges > stop - SPUR_FREE_WINDOW]
    if len(late) < 6:
        raise BenchError(f"{path}: the ring did not run")
    period = n * (late[-1] - late[0]) / (len(late) - 1)
    first_fb = measure.crossings(time, fb, half, "rise")[-1] + period - stop
    while first_fb < 4e-9:
        first_fb += period
    return period, first_fb


def spur_start(errors, limit=SPUR_ERROR, least=SPUR_LEAST_CYCLES):
    """First compared reference edge of the longest tail, at least least whole cycles long,
    over which the phase error keeps within limit of its mean, as the lock figure reads it."""
    errors = np.asarray(errors, dtype=float)
    if not np.all(np.isfinite(errors)):
        raise BenchError("the spur run's phase errors hold a non-finite value")
    for start in range(len(errors) - least):
        if measure.settle_error(errors, len(errors) - start) < limit:
            return start
    raise BenchError(f"the phase error of the spur run keeps within {limit * 1e12:.0f} ps of its mean "
                     f"over fewer than the last {least} whole reference cycles")


def spur_spectrum(time, ph0, ref_edges, errors, period, n):
    """Spur of ph0 over the whole reference cycles from spur_start to the last reference edge."""
    if len(errors) != len(ref_edges):
        raise BenchError(f"{len(ref_edges)} reference edges but {len(errors)} phase errors")
    start = spur_start(errors)
    cycles = len(errors) - 1 - start
    window = cycles * period
    # the record is cut at exactly whole reference periods, so that spur_dbc keeps every one
    stop = ref_edges[-1]
    inside = (time > stop - window) & (time < stop)
    cut = np.concatenate(([stop - window], time[inside], [stop]))
    return {
        "spur_dbc": measure.spur_dbc(cut, np.interp(cut, time, ph0), n / period, 1 / period),
        "cycles": cycles,
        "window": window,
        "lead": start,
        "deviation": measure.settle_error(errors, cycles + 1),
        "static_error": float(np.mean(errors[start:])),
        "max_error": float(np.max(np.abs(errors))),
    }


def spur_figures(corner, op, path, period, first_fb):
    half = corner.vdd / 2
    time, (ref, fb, ph0, _, _) = measure.read_wrdata(path)
    ref_edges = measure.crossings(time, ref, half, "rise")
    ref_edges = ref_edges[ref_edges > first_fb - 1e-9]
    fb_edges = measure.crossings(time, fb, half, "rise")
    fb_edges = fb_edges[fb_edges > first_fb - 0.5 * period]
    if len(ref_edges) != SPUR_RUN_CYCLES + 1:
        raise BenchError(f"{path}: {len(ref_edges)} reference edges, {SPUR_RUN_CYCLES + 1} expected")
    errors = measure.phase_errors(ref_edges, fb_edges)
    return spur_spectrum(time, ph0, ref_edges, errors, period, op.n)


def cycle_figures(corner, op, path, first_fb, switch):
    half = corner.vdd / 2
    time, (ref, fb, ph0, supply, vctrl) = measure.read_wrdata(path)
    ref_edges = measure.crossings(time, ref, half, "rise")
    fb_edges = measure.crossings(time, fb, half, "rise")
    ph0_edges = measure.crossings(time, ph0, half, "rise")
    ref_edges = ref_edges[ref_edges > switch]
    fb_edges = fb_edges[fb_edges > first_fb - 0.5 / F_REF]
    if len(fb_edges) < CYCLES or len(ref_edges) < CYCLES:
        raise BenchError(f"{path}: {len(fb_edges)} fb and {len(ref_edges)} ref edges, {CYCLES} expected")
    counts = [int(np.sum((ph0_edges > a) & (ph0_edges <= b))) for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    # vctrl sampled just before each reference edge, where the pumps are idle
    sample = np.interp([ref_edges[0] - 2e-9, ref_edges[-1] - 2e-9], time, vctrl)
    return {
        "count_min": min(counts),
        "count_max": max(counts),
        "miscounts": sum(abs(count - op.n) for count in counts),
        "errors": measure.phase_errors(ref_edges, fb_edges),
        "vctrl_step": float(sample[1] - sample[0]),
        "power": measure.average_power(time, -supply, corner.vdd, ref_edges[-1 - POWER_CYCLES], ref_edges[-1]),
    }


def run_loop(corner, results):
    op, params, _ = results[16]

    # the settling run shares nothing with the transistor runs, so it runs beside them
    with ThreadPoolExecutor(1) as pool:
        settling = pool.submit(run_settling, corner, op, params)
        try:
            run_cycles(corner, op)
        finally:
            # a free run that never settles still leaves the settling figures printed
            for name, value in settling.result():
                print_figure(name, value)


def full_cycles(params, first, df_start=0.0, floor=FULL_FLOOR):
    """Reference cycles the whole-loop run lasts: until the model's phase error from the
    same start has stayed under floor, and then the cycles the lock figure reads."""
    predicted = np.abs(model.phase_error_response(params, first, FULL_MAX_CYCLES, df_start))
    above = np.nonzero(predicted >= floor)[0]
    settled = int(above[-1]) + 1 if above.size else 0
    if settled + SETTLE_CYCLES > FULL_MAX_CYCLES:
        raise BenchError(f"the model settles under {floor * 1e12:.1f} ps only after {settled} cycles, "
                         f"beyond the run's {FULL_MAX_CYCLES}")
    return settled + SETTLE_CYCLES


def run_full(corner, results):
    """The whole loop on transistors, outside CI: its CPU time is over the bench budget.

    It starts as the ten cycles do, from a free run with the pumps off, and then
    takes the 50 MHz reference REF_DELAY late, as the settling run does, so that
    the loop both corrects the phase error and pulls the free ring's frequency.
    """
    op, params, _ = results[16]
    # the spur run's step, which the spur needs
    found, _, _, first_fb, _, _, state, runs = start_free(corner, op, "full_free", step=SPUR_STEP)
    df_start = found - op.n * F_REF
    cycles = full_cycles(params, -REF_DELAY, df_start)
    # one early reference edge clears the dn state that the free run's fb edges left
    rises = [1e-9] + [first_fb + REF_DELAY + k / F_REF for k in range(cycles + 1)]
    switch = first_fb - 1e-9
    pump_en = f"pwl(0 0 {switch:.5e} 0 {switch + 100e-12:.5e} {corner.vdd})"
    stop = rises[-1] + 0.5 / F_REF
    run_ngspice(corner, "full", transistor_deck(corner, op.band, op.vctrl, stop, "full_waves.txt",
                                                reference=reference_edges(corner, rises), pump_en=pump_en,
                                                state=state, klu=True, step=SPUR_STEP))
    cpu = blocks.ngspice_cpu(corner, *runs, "full")
    run = cycle_figures(corner, op, os.path.join(corner.folder, "full_waves.txt"), first_fb, switch)
    errors = run["errors"]
    settle = measure.settle_error(errors, SETTLE_CYCLES)
    # the model starts from the free ring's own offset, which the settling run does not have
    predicted = model.phase_error_response(params, errors[0], len(errors), df_start)
    model_error = 100.0 * np.max(np.abs(predicted - errors)) / abs(errors[0])
    np.savetxt(os.path.join(corner.folder, "full_phase_error.txt"),
               np.column_stack([np.arange(len(errors)), errors, predicted]))
    print_figure("full_ring_offset_mhz", df_start / 1e6)
    print_figure("full_cycles", len(errors))
    print_figure("full_count_min", run["count_min"])
    print_figure("full_count_max", run["count_max"])
    print_figure("full_settle_error_ps", settle * 1e12)
    print_figure("full_initial_error_ps", errors[0] * 1e12)
    print_figure("full_final_error_ps", float(np.mean(errors[-SETTLE_CYCLES:])) * 1e12)
    print_figure("full_model_error_pct", model_error)
    print_figure("full_power_mw", run["power"] * 1e3)
    # the spur is taken from the settled tail of this run alone
    if settle < 10e-12:
        time, (ref, fb, ph0, supply, vctrl) = measure.read_wrdata(os.path.join(corner.folder, "full_waves.txt"))
        ref_edges = measure.crossings(time, ref, corner.vdd / 2, "rise")
        tail = window(time, ph0, ref_edges[-1 - SPUR_CYCLES], ref_edges[-1])
        print_figure("full_spur_dbc", measure.spur_dbc(*tail, op.n * F_REF, F_REF))
        # a Hann window over whole reference cycles; its bins are 1/window apart
        span = ref_edges[-1] - ref_edges[-1 - SPUR_CYCLES]
        print_figure("full_spur_window_ns", span * 1e9)
        print_figure("full_spur_resolution_mhz", 1e-6 / span)
    print_figure("full_cpu_s", cpu)


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    return time[keep], values[keep]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "margin", "loop", "full"):
        print("usage: python3 -m radphase.loopbench model|margin|loop|full", file=sys.stderr)
        return 2
    try:
        corner = blocks.corner_from_environment()
        # the loop and the margin check run at N = 16 only, so they measure that operating point alone
        if argv[1] == "model":
            table, edges, results, noise, bands = run_model(corner, follow=noise_runs(corner),
                                                            on_grid=supply_runs(corner))
        else:
            table, edges, results = run_model(corner, (16,), whole_grid=False)
        if argv[1] == "model":
            run_cold_start(corner, table, edges, results)
            print_noise(corner, noise, bands, results)
        if argv[1] == "loop":
            run_loop(corner, results)
        if argv[1] == "full":
            run_full(corner, results)
        if argv[1] in ("model", "margin"):
            print(f"cpu_s = {blocks.total_cpu():.0f}")
    except (BenchError, ValueError, OSError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
