import re
from pathlib import Path

import numpy as np
import pytest

from radphase import phases

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 1.8


def phase_traces(frequency, cycles=12, shifts=None, duties=None, step=5 * PS, slew=20 * PS, odd_shifts=None):
    """Eight square waves with linear edges sampled on one grid; every mid-level crossing is exact.
    odd_shifts move a phase's rising edges in every other cycle only, as the divider on ph0 does."""
    period = 1 / frequency
    shifts = shifts or {}
    duties = duties or {}
    odd_shifts = odd_shifts or {}
    t = np.arange(0, (cycles + 2) * period, step)
    traces = []
    for index in range(8):
        cycle = np.arange(-1, cycles + 3)
        rises = ((cycle + index / 8 + 0.3) * period + shifts.get(index, 0.0)
                 + (cycle % 2) * odd_shifts.get(index, 0.0))
        falls = rises + duties.get(index, 50) / 100 * period
        edges = np.sort(np.concatenate((rises - slew / 2, rises + slew / 2, falls - slew / 2, falls + slew / 2)))
        levels = np.tile([0.0, VDD, VDD, 0.0], rises.size)
        traces.append(np.interp(t, edges, levels))
    return t, traces


def test_ideal_phases():
    t, traces = phase_traces(800e6)
    figures = phases.phase_figures(t, traces, VDD / 2)
    assert figures["f_mhz"] == pytest.approx(800, rel=1e-6)
    assert figures["spacing_error_ps"] == pytest.approx(0, abs=0.01)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.01)


def test_spacing_scaled_to_target():
    # 3 ps at 780 MHz is 3 * 780 / 800 ps at 800 MHz
    t, traces = phase_traces(780e6, shifts={5: 3 * PS})
    figures = phases.phase_figures(t, traces, VDD / 2)
    assert figures["f_mhz"] == pytest.approx(780, rel=1e-6)
    assert figures["spacing_error_ps"] == pytest.approx(3 * 780 / 800, abs=0.01)


@pytest.mark.parametrize("early, late", [(-2, 4), (4, -2), (2, -4), (-4, 2)])
def test_spacing_largest_of_two(early, late):
    t, traces = phase_traces(800e6, shifts={1: early * PS, 6: late * PS})
    figures = phases.phase_figures(t, traces, VDD / 2)
    assert figures["spacing_error_ps"] == pytest.approx(4, abs=0.01)


@pytest.mark.parametrize("low, high", [(2, 6), (6, 2)])
def test_duty_both_orders(low, high):
    t, traces = phase_traces(800e6, duties={low: 47.5, high: 52.0})
    figures = phases.phase_figures(t, traces, VDD / 2)
    assert figures["duty_min_pct"] == pytest.approx(47.5, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(52.0, abs=0.01)
    assert figures["spacing_error_ps"] == pytest.approx(0, abs=0.01)


def test_swapped_phases():
    t, traces = phase_traces(800e6)
    traces[3], traces[4] = traces[4], traces[3]
    figures = phases.phase_figures(t, traces, VDD / 2)
    assert figures["spacing_error_ps"] == pytest.approx(0.75 * 1250, abs=0.1)


def test_inverted_phase():
    t, traces = phase_traces(800e6)
    traces[2] = VDD - traces[2]
    figures = phases.phase_figures(t, traces, VDD / 2)
    assert figures["spacing_error_ps"] == pytest.approx(625, abs=0.1)


@pytest.mark.parametrize("frequency", [740e6, 860e6, 400e6, 1600e6])
def test_rejects_frequency_off_target(frequency):
    t, traces = phase_traces(frequency, cycles=24)
    with pytest.raises(ValueError):
        phases.phase_figures(t, traces, VDD / 2)


def test_rejects_short_or_missing():
    t, traces = phase_traces(800e6, cycles=0)
    with pytest.raises(ValueError):
        phases.phase_figures(t, traces, VDD / 2)
    t, traces = phase_traces(800e6)
    with pytest.raises(ValueError):
        phases.phase_figures(t, traces[:7], VDD / 2)
    with pytest.raises(ValueError):
        phases.phase_figures(t, traces, 2.5)
    traces[4] = np.full_like(t, VDD)
    with pytest.raises(ValueError):
        phases.phase_figures(t, traces, VDD / 2)


def deck_window():
    deck = (Path(__file__).parent.parent / "benches" / "phases.sp").read_text()
    kept = int(re.search(r"^set kept = (\d+)$", deck, re.MULTILINE).group(1))
    margin = float(re.search(r"\(\$kept \+ ([0-9.]+)\) / \$target", deck).group(1))
    return kept, margin


def test_deck_keeps_enough_cycles():
    kept, margin = deck_window()
    assert kept >= phases.MIN_CYCLES
    window = (kept + margin) / phases.TARGET_HZ
    for scale in (1 - 0.99 * phases.FREQUENCY_TOLERANCE, 1, 1 + 0.99 * phases.FREQUENCY_TOLERANCE):
        for offset in np.linspace(0, 1, 7, endpoint=False):
            frequency = phases.TARGET_HZ / scale
            t, traces = phase_traces(frequency, cycles=kept + 4)
            start = (1 + offset) / frequency
            inside = (t >= start) & (t <= start + window)
            figures = phases.phase_figures(t[inside], [trace[inside] for trace in traces], VDD / 2)
            assert figures["spacing_error_ps"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("phase, shift", [(3, 3 * PS), (6, -2.5 * PS)])
def test_deck_window_sees_both_cycles_of_a_pair(phase, shift):
    # an error in every other cycle only must be found wherever the kept window starts
    kept, margin = deck_window()
    window = (kept + margin) / phases.TARGET_HZ
    t, traces = phase_traces(phases.TARGET_HZ, cycles=kept + 4, odd_shifts={phase: shift})
    for offset in np.linspace(0, 2, 9, endpoint=False):
        start = (1 + offset) / phases.TARGET_HZ
        inside = (t >= start) & (t <= start + window)
        figures = phases.phase_figures(t[inside], [trace[inside] for trace in traces], VDD / 2)
        assert figures["spacing_error_ps"] == pytest.approx(abs(shift) / PS, abs=0.01)


def test_two_whole_cycles_are_enough():
    t, traces = phase_traces(800e6, cycles=1, shifts={2: 1.5 * PS})
    figures = phases.phase_figures(t, traces, VDD / 2)
    assert figures["spacing_error_ps"] == pytest.approx(1.5, abs=0.01)


def write_traces(path, t, traces):
    columns = []
    for trace in traces:
        columns += [t, trace]
    np.savetxt(path, np.column_stack(columns))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    t, traces = phase_traces(800e6, shifts={0: -2 * PS})
    write_traces(tmp_path / phases.TRACE_FILE, t, traces)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert phases.main(["phases"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spacing_error_ps"]) == pytest.approx(2, abs=0.01)
    assert set(printed) == {"f_mhz", "spacing_error_ps", "duty_min_pct", "duty_max_pct"}


@pytest.mark.parametrize("name", [None, "garbled.txt", "ragged.txt", "empty.txt", "odd_columns.txt"])
def test_main_fails_on_bad_file(tmp_path, monkeypatch, name):
    if name:
        (tmp_path / phases.TRACE_FILE).write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert phases.main(["phases"]) == 1


def test_main_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert phases.main(["phases"]) == 1
