import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from radphase import reach

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.71


def square(t, frequency, start=0.0):
    """0 to VDD square wave with 20 ps linear edges, rising at start + k / frequency."""
    period = 1 / frequency
    phase = np.mod(t - start, period) / period
    edge = 20e-12 / period
    return VDD * np.clip(np.minimum(phase / edge + 0.5, (0.5 - phase) / edge + 0.5), 0, 1)


def traces(f_ring, n, drop=1.3, stop=80 * NS, step=5e-12, fb_start=3 * NS):
    t = np.arange(0, stop, step)
    ph0 = square(t, f_ring, 0.1 * NS)
    fb = square(t, f_ring / n, fb_start)
    vctrl = np.full_like(t, VDD - drop)
    supply = np.full_like(t, VDD)
    return t, fb, ph0, vctrl, supply


def test_known_count():
    # 800 MHz at N = 16 is exactly the reference, 64 fb edges in 64 cycles
    t, fb, ph0, vctrl, supply = traces(800e6, 16)
    figures = reach.reach_figures(t, fb, ph0, vctrl, supply, VDD / 2)
    assert figures["count"] == pytest.approx(64, rel=1e-4)
    assert figures["ring_mhz"] == pytest.approx(800, rel=1e-4)
    assert figures["divide_ratio"] == pytest.approx(16, rel=1e-4)
    assert figures["tap_drop_v"] == pytest.approx(1.3, abs=1e-9)


def test_slow_ring_and_other_n():
    # 632 MHz at N = 14: 64 * 632 / 14 / 50 = 57.783
    t, fb, ph0, vctrl, supply = traces(632e6, 14, drop=1.1423)
    figures = reach.reach_figures(t, fb, ph0, vctrl, supply, VDD / 2)
    assert figures["count"] == pytest.approx(64 * 632 / 14 / 50, rel=1e-4)
    assert figures["divide_ratio"] == pytest.approx(14, rel=1e-4)
    assert figures["tap_drop_v"] == pytest.approx(1.1423, abs=1e-9)


def test_counts_after_settling():
    # fb runs slow for its first 20 ns; only the periods after that count
    t, fb, ph0, vctrl, supply = traces(800e6, 16)
    early = t < 20 * NS
    fb[early] = square(t[early], 25e6, 3 * NS)
    figures = reach.reach_figures(t, fb, ph0, vctrl, supply, VDD / 2)
    assert figures["count"] == pytest.approx(64, rel=1e-3)


def test_divider_miscount_shows():
    t, fb, ph0, vctrl, supply = traces(800e6, 15)
    figures = reach.reach_figures(t, fb, ph0, vctrl, supply, VDD / 2)
    assert figures["divide_ratio"] == pytest.approx(15, rel=1e-4)
    assert figures["count"] == pytest.approx(64 * 16 / 15, rel=1e-4)


def test_too_few_fb_edges():
    t, fb, ph0, vctrl, supply = traces(800e6, 16, stop=30 * NS)
    with pytest.raises(ValueError, match="fb rising edges"):
        reach.reach_figures(t, fb, ph0, vctrl, supply, VDD / 2)


def test_stopped_ring():
    t, fb, ph0, vctrl, supply = traces(800e6, 16)
    with pytest.raises(ValueError):
        reach.reach_figures(t, fb, np.zeros_like(t), vctrl, supply, VDD / 2)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "radphase.reach"], env=environment,
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)


def test_main_prints_figures(tmp_path):
    t, fb, ph0, vctrl, supply = traces(800e6, 16)
    columns = []
    for trace in (fb, ph0, vctrl, supply):
        columns += [t, trace]
    np.savetxt(tmp_path / reach.TRACE_FILE, np.column_stack(columns))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "count = 64" in result.stdout


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "odd_columns.txt"])
def test_main_fails_on_bad_trace(tmp_path, case):
    (tmp_path / reach.TRACE_FILE).write_text((CASES / case).read_text())
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_main_fails_without_trace(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr
