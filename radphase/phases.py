import os
import sys
from pathlib import Path

import numpy as np

from radphase import measure

TARGET_HZ = 800e6
FREQUENCY_TOLERANCE = 0.05
MIN_CYCLES = 2
TRACE_FILE = "phases.txt"


def phase_figures(t, traces, level, target=TARGET_HZ):
    """Spacing error scaled to the target frequency, and duty cycle, of eight phase traces."""
    if len(traces) != measure.PHASES:
        raise ValueError(f"expected {measure.PHASES} phase traces, got {len(traces)}")

    rises = [measure.crossings(t, v, level, "rise") for v in traces]
    if rises[0].size < MIN_CYCLES + 1:
        raise ValueError(f"ph0 has {rises[0].size} rising edges, at least {MIN_CYCLES + 1} are needed")
    period = float(np.mean(measure.periods(rises[0])))
    if abs(period * target - 1) > FREQUENCY_TOLERANCE:
        raise ValueError(f"ph0 runs at {1e-6 / period:.1f} MHz, more than "
                         f"{100 * FREQUENCY_TOLERANCE:.0f} % from {1e-6 * target:.0f} MHz")

    # the error is a fraction of the measured period, so it is scaled to the target's period
    error = measure.spacing_error(rises, period) / (period * target)
    duties = [measure.duty_cycle(t, v, level) for v in traces]
    return {
        "f_mhz": 1e-6 / period,
        "spacing_error_ps": 1e12 * error,
        "duty_min_pct": min(low for low, _ in duties),
        "duty_max_pct": max(high for _, high in duties),
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m radphase.phases", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        vdd = os.environ.get("SIGNOFF_VDD")
        if not folder or not vdd:
            raise ValueError("not run by signoff: SIGNOFF_DIR or SIGNOFF_VDD unset")
        t, traces = measure.read_wrdata(Path(folder) / TRACE_FILE)
        figures = phase_figures(t, traces, float(vdd) / 2)
    except ValueError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
