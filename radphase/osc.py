"""Osc bench: benches/osc.sp run one band a deck, side by side on idle cores.

    python3 -m radphase.osc            every band at both window edges with the steps into vbp
    OSC_CURVE_POINTS=5 python3 -m radphase.osc
                                       frequency alone at that many points a band, for the
                                       band tables (make band-tables)

Band runs start side by side on idle cores, up to 8; OSC_JOBS=N runs N side by side whatever
the load, for a machine given over to the bench.
"""

import math
import os
import re
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

from radphase import blocks
from radphase.blocks import BenchError

DECK = os.path.join(blocks.ROOT, "benches", "osc.sp")
WINDOW = os.path.join(blocks.ROOT, "benches", "window.inc")
BANDS = list(blocks.BANDS)

POINT = re.compile(r"^band (\d+) vdd-vctrl (\S+) f_mhz (\S+)")
BAND_FIGURES = ("f{band}_lo_mhz", "f{band}_hi_mhz", "tune_ratio_b{band}")
STEP_FIGURES = ("vbp_sign_ok", "dfdvbp_min_mhz_per_v", "dfdvbp_max_mhz_per_v")


def deck_body(template, settings):
    """The deck's circuit and control section with its .param settings replaced, for
    run_ngspice: no title line, no .end, and the window included by its path."""
    lines = template.splitlines()
    if len(lines) < 2 or lines[0].startswith((".", "*")):
        raise BenchError("the osc deck has no title line")
    body = []
    left = dict(settings)
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            break
        if line.startswith(".include") and "window.inc" in line:
            line = f".include {WINDOW}"
        elif line.startswith(".param"):
            for name in list(left):
                pattern = rf"(\s{name}\s*=\s*)\S+"
                if re.search(pattern, line):
                    line = re.sub(pattern, lambda found: found.group(1) + format_value(left.pop(name)), line)
        body.append(line)
    if left:
        raise BenchError("the osc deck sets no " + ", ".join(sorted(left)))
    return "\n".join(body) + "\n"


def format_value(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"setting {value!r} is not a finite number")
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def figures_of(text):
    """Every 'name = number' line of a run's output."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def numbers(found, names, run):
    out = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{run} printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{run}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{run}: {name} is not finite")
        out[name] = value
    return out


def point_lines(text, band, points, run):
    """The run's tuning points of one band, checked for their count and rising vdd - vctrl."""
    lines = [line.strip() for line in text.splitlines() if POINT.match(line.strip())]
    found = [POINT.match(line) for line in lines]
    if [int(match.group(1)) for match in found] != [band] * points:
        raise BenchError(f"{run} gave {len(found)} tuning points, not {points} of band {band}")
    drops = [float(match.group(2)) for match in found]
    if any(later >= earlier for earlier, later in zip(drops, drops[1:])):
        raise BenchError(f"{run} gave its points out of order")
    return lines


def band_result(text, band, points, steps, run):
    found = figures_of(text)
    failures = numbers(found, ["osc_failures"], run)["osc_failures"]
    if failures != 0:
        raise BenchError(f"{run} ended with osc_failures = {found['osc_failures']}")
    names = [name.format(band=band) for name in BAND_FIGURES]
    if steps:
        names += STEP_FIGURES
    result = numbers(found, names, run)
    result["lines"] = point_lines(text, band, points, run)
    return result


def overlap_min_pct(edges):
    """Least overlap of adjacent bands in percent of the narrower, from [(lo, hi)] by band."""
    if len(edges) < 2:
        raise BenchError("the overlap needs at least two bands")
    least = math.inf
    for (lo_fast, hi_fast), (lo, hi) in zip(edges, edges[1:]):
        if not (0 < lo_fast < hi_fast and 0 < lo < hi):
            raise BenchError(f"band edges {lo_fast}, {hi_fast} and {lo}, {hi} MHz do not rise")
        span = min(hi - lo, hi_fast - lo_fast)
        least = min(least, 100 * (hi - lo_fast) / span)
    return least


def combine(results, steps):
    """The bench's figures from the runs of every band, as the whole deck prints them."""
    if sorted(results) != BANDS:
        raise BenchError(f"runs of bands {sorted(results)}, not 0 to {BANDS[-1]}")
    figures = {}
    for band in BANDS:
        for name in BAND_FIGURES:
            figures[name.format(band=band)] = results[band][name.format(band=band)]
    edges = [(results[band][f"f{band}_lo_mhz"], results[band][f"f{band}_hi_mhz"]) for band in BANDS]
    figures["f_low_mhz"] = edges[-1][0]
    figures["f_high_mhz"] = edges[0][1]
    figures["overlap_min_pct"] = overlap_min_pct(edges)
    figures["tune_min_ratio"] = min(results[band][f"tune_ratio_b{band}"] for band in BANDS)
    if steps:
        signs = {results[band]["vbp_sign_ok"] for band in BANDS}
        if not signs <= {0.0, 1.0}:
            raise BenchError(f"vbp_sign_ok reads {sorted(signs)}")
        figures["vbp_sign_ok"] = min(signs)
        figures["dfdvbp_min_mhz_per_v"] = min(results[band]["dfdvbp_min_mhz_per_v"] for band in BANDS)
        figures["dfdvbp_max_mhz_per_v"] = max(results[band]["dfdvbp_max_mhz_per_v"] for band in BANDS)
    return figures


def run_bands(corner, settings, points, steps, jobs=None):
    """Each band in its own deck, started as cores fall idle, or jobs at a time."""
    with open(DECK) as handle:
        template = handle.read()
    limit = jobs or 8
    pending, running, results = list(BANDS), {}, {}
    with ThreadPoolExecutor(limit) as pool:
        while pending or running:
            if pending and len(running) < limit:
                free = limit - len(running)
                for band in pending[:free if jobs else blocks.side_by_side(free)]:
                    body = deck_body(template, dict(settings, osc_first=band, osc_last=band))
                    running[pool.submit(blocks.run_ngspice, corner, f"osc_b{band}", body, True)] = band
                    pending.remove(band)
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                band = running.pop(future)
                results[band] = band_result(future.result(), band, points, steps, f"osc_b{band}")
    return results


def whole_setting(name, low, high, default=None):
    text = os.environ.get(name, "")
    if not text:
        return default
    if not re.fullmatch(r"\d+", text) or not low <= int(text) <= high:
        raise BenchError(f"{name} = {text!r} is not a whole number from {low} to {high}")
    return int(text)


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corner = blocks.corner_from_environment()
        points = whole_setting("OSC_CURVE_POINTS", 2, 20)
        jobs = whole_setting("OSC_JOBS", 1, 8)
        steps = points is None
        settings = dict(osc_gain=0) if steps else dict(osc_gain=0, osc_steps=0, osc_points=points)
        results = run_bands(corner, settings, points or 2, steps, jobs)
        figures = combine(results, steps)
        cpu = blocks.ngspice_cpu(corner, *[f"osc_b{band}" for band in BANDS])
    except (BenchError, ValueError, OSError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    for band in BANDS:
        print("\n".join(results[band]["lines"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("osc_failures = 0")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
