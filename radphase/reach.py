import os
import sys
from pathlib import Path

import numpy as np

from radphase import measure

F_REF = 50e6
SEARCH_CYCLES = 64
TRACE_FILE = "reach.txt"
# the ring starts from the operating point and is within 0.05 % of its final frequency
# after 20 ns at ss (scratch runs of the reach deck at 27 and -40 C)
SETTLE = 20e-9


def reach_figures(t, fb, ph0, vctrl, supply, level, settle=SETTLE):
    """The fb edges that pll_ctrl would count in SEARCH_CYCLES reference cycles, from the fb
    periods after settle, with the ring frequency, the ring periods per fb period and the
    mean vdd - vctrl over the same span."""
    t = np.asarray(t, dtype=float)
    fb_edges = measure.crossings(t, fb, level, "rise")
    fb_edges = fb_edges[fb_edges >= settle]
    if fb_edges.size < 2:
        raise ValueError(f"{fb_edges.size} fb rising edges after {settle * 1e9:.0f} ns, at least 2 are needed")
    ring_edges = measure.crossings(t, ph0, level, "rise")
    ring_edges = ring_edges[(ring_edges >= fb_edges[0]) & (ring_edges <= fb_edges[-1])]
    if ring_edges.size < 2:
        raise ValueError("ph0 does not toggle between the fb edges")

    f_fb = (fb_edges.size - 1) / (fb_edges[-1] - fb_edges[0])
    f_ring = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    span = (t >= fb_edges[0]) & (t <= fb_edges[-1])
    return {
        "count": SEARCH_CYCLES * f_fb / F_REF,
        "ring_mhz": f_ring / 1e6,
        "divide_ratio": f_ring / f_fb,
        "tap_drop_v": float(np.mean(np.asarray(supply)[span] - np.asarray(vctrl)[span])),
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m radphase.reach", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        vdd = os.environ.get("SIGNOFF_VDD")
        if not folder or not vdd:
            raise ValueError("not run by signoff: SIGNOFF_DIR or SIGNOFF_VDD unset")
        t, traces = measure.read_wrdata(Path(folder) / TRACE_FILE)
        if len(traces) != 4:
            raise ValueError(f"{TRACE_FILE} holds {len(traces)} traces, expected fb, ph0, vctrl and vdd")
        fb, ph0, vctrl, supply = traces
        figures = reach_figures(t, fb, ph0, vctrl, supply, float(vdd) / 2)
    except ValueError as error:
        print(f"reach: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
