from pathlib import Path

import numpy as np
import pytest

from radphase import lanes, measure
from radphase.blocks import BenchError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PS = 1e-12
VDD = 1.8
PERIOD = 1 / 800e6


def square(t, first_rise, period=PERIOD, rise=40 * PS):
    """A 50 % square wave whose mid-level rises are at first_rise + k * period, with linear edges."""
    rises = first_rise + np.arange(-2, int(t[-1] / period) + 3) * period
    falls = rises + period / 2
    edges = np.sort(np.concatenate((rises - rise / 2, rises + rise / 2, falls - rise / 2, falls + rise / 2)))
    return np.interp(t, edges, np.tile([0.0, VDD, VDD, 0.0], rises.size))


def sample_traces(shifts=None, delay=30 * PS, lane_rise=80 * PS, cycles=8, step=2 * PS):
    """Buffer outputs and lane ends of one sample; shifts[(phase, lane)] moves one lane end."""
    shifts = shifts or {}
    t = np.arange(0, cycles * PERIOD, step)
    buffers = [square(t, (0.3 + phase / 8) * PERIOD) for phase in range(8)]
    ends = [square(t, (0.3 + phase / 8) * PERIOD + delay + shifts.get((phase, lane), 0.0), rise=lane_rise)
            for lane in range(lanes.LANES) for phase in range(8)]
    return t, buffers + ends


def test_known_sample():
    t, traces = sample_traces()
    figures = lanes.sample_figures(t, traces, VDD)
    assert figures["f_mhz"] == pytest.approx(800, rel=1e-6)
    assert figures["spacing_error_ps"] == pytest.approx(0, abs=0.01)
    assert figures["buffer_spacing_error_ps"] == pytest.approx(0, abs=0.01)
    assert figures["wire_delay_ps"] == pytest.approx(30, abs=0.01)
    # linear edges: 10 to 90 % is 0.8 of the whole edge
    assert figures["lane_rise_ps"] == pytest.approx(64, abs=0.1)
    assert figures["buffer_rise_ps"] == pytest.approx(32, abs=0.1)
    assert figures["lane_duty_min_pct"] == pytest.approx(50, abs=0.01)
    assert figures["lane_duty_max_pct"] == pytest.approx(50, abs=0.01)


def test_lane_end_shift_is_seen_at_that_lane_only():
    t, traces = sample_traces({(5, 2): 3 * PS})
    figures = lanes.sample_figures(t, traces, VDD)
    assert figures["spacing_error_ps"] == pytest.approx(3, abs=0.01)
    assert figures["buffer_spacing_error_ps"] == pytest.approx(0, abs=0.01)
    assert figures["wire_delay_ps"] == pytest.approx(33, abs=0.01)


@pytest.mark.parametrize("first, second", [((1, 0), (6, 3)), ((6, 3), (1, 0))])
def test_worst_lane_in_both_orders(first, second):
    t, traces = sample_traces({first: 2 * PS, second: -4 * PS})
    assert lanes.sample_figures(t, traces, VDD)["spacing_error_ps"] == pytest.approx(4, abs=0.01)
    t, traces = sample_traces({first: -4 * PS, second: 2 * PS})
    assert lanes.sample_figures(t, traces, VDD)["spacing_error_ps"] == pytest.approx(4, abs=0.01)


def test_swapped_lane_ends_fail():
    # ph3 and ph4 of lane 1 exchanged: each lags its own buffer by most of a period
    t, traces = sample_traces()
    traces[8 + 8 + 3], traces[8 + 8 + 4] = traces[8 + 8 + 4], traces[8 + 8 + 3]
    with pytest.raises(ValueError):
        lanes.sample_figures(t, traces, VDD)


def test_wire_delays_pair_each_end_with_its_source():
    source = np.array([1.0, 2.0, 3.0]) * 1e-9
    assert lanes.wire_delays(source, source + 40 * PS, 1e-9) == pytest.approx([40 * PS] * 3)
    # an end edge before the first source edge has no partner
    assert lanes.wire_delays(source[1:], source + 40 * PS, 1e-9) == pytest.approx([40 * PS] * 2)
    with pytest.raises(ValueError):
        lanes.wire_delays(source, source + 0.6e-9, 1e-9)
    with pytest.raises(ValueError):
        lanes.wire_delays(source, source[::-1], 1e-9)
    with pytest.raises(ValueError):
        lanes.wire_delays([], source, 1e-9)


def test_rise_time_of_known_edges():
    t = np.arange(0, 4 * PERIOD, 1 * PS)
    v = square(t, 0.3 * PERIOD, rise=100 * PS)
    assert lanes.rise_times(t, v, VDD) == pytest.approx(80 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError):
        lanes.rise_times(t, np.full_like(t, VDD), VDD)


def test_sample_needs_every_trace():
    t, traces = sample_traces()
    with pytest.raises(ValueError):
        lanes.sample_figures(t, traces[:-1], VDD)
    traces[20] = np.zeros_like(t)
    with pytest.raises(ValueError):
        lanes.sample_figures(t, traces, VDD)


def figures(spacing, delay=30.0):
    return {"f_mhz": 800.0, "spacing_error_ps": spacing, "buffer_spacing_error_ps": spacing - 1,
            "wire_delay_ps": delay, "lane_rise_ps": 70.0, "buffer_rise_ps": 60.0,
            "lane_duty_min_pct": 49.0, "lane_duty_max_pct": 51.0}


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_corner_takes_the_worst_sample(order):
    values = {3: figures(8.0, delay=31.0), 7: figures(5.0, delay=35.0)}
    corner = lanes.corner_figures({sample: values[sample] for sample in order})
    assert corner["spacing_error_ps"] == 8.0
    assert corner["worst_sample"] == 3
    assert corner["spacing_error_least_ps"] == 5.0
    assert corner["buffer_spacing_error_ps"] == 7.0
    assert corner["wire_delay_ps"] == 35.0
    with pytest.raises(ValueError):
        lanes.corner_figures({})


def write_traces(path, t, traces):
    columns = []
    for trace in traces:
        columns += [t, trace]
    np.savetxt(path, np.column_stack(columns))


def fake_runs(tmp_path, monkeypatch, fallback=(), off_target=()):
    """run_ngspice standing in for ngspice: it writes each sample's traces at a frequency that
    vctrl sets, and a log that shows the transient operating point for the runs in fallback."""
    runs = []

    def run(corner, name, body):
        runs.append(name)
        sample = int(name.split("_")[1])
        vctrl = float(body.split("alter @vc[pwl] = [ 0 ")[1].split()[0])
        frequency = 770e6 if sample in off_target and vctrl == 0.75 else 800e6
        shift = {(2, 1): 3 * PS} if sample == 4 else {}
        t = np.arange(0, 8 / frequency, 5 * PS)
        buffers = [square(t, (0.3 + phase / 8) / frequency, 1 / frequency) for phase in range(8)]
        ends = [square(t, (0.3 + phase / 8) / frequency + 30 * PS + shift.get((phase, lane), 0.0), 1 / frequency)
                for lane in range(lanes.LANES) for phase in range(8)]
        write_traces(tmp_path / f"lanes_{sample}.txt", t, buffers + ends)
        shunted = lanes.SHUNT in body
        (tmp_path / f"{name}.log").write_text(lanes.OP_FALLBACK if name.split("_shunt")[0] in fallback
                                               and not shunted else "done\n")
        return ""

    monkeypatch.setattr(lanes, "run_ngspice", run)
    monkeypatch.setattr(lanes.blocks, "side_by_side", lambda limit: 1)
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    corner = lanes.blocks.Corner("tt", str(header), "cells.spice", str(tmp_path), VDD)
    return corner, runs


def test_samples_retried_with_shunt_and_retuned(tmp_path, monkeypatch):
    corner, runs = fake_runs(tmp_path, monkeypatch, fallback={"sample_3", "sample_7_retuned"}, off_target={7})
    results, names = lanes.run_samples(corner, "", 0.75, lambda vctrl, trace: f"alter @vc[pwl] = [ 0 {vctrl} ]\n",
                                       lambda vctrl, frequency: 0.74)
    assert sorted(results) == list(lanes.SAMPLES)
    assert names.count("sample_3_shunt") == 1 and names.count("sample_3") == 1 and results[3]["shunt"] == 1
    assert ["sample_7", "sample_7_retuned", "sample_7_retuned_shunt"] == [name for name in runs if "_7" in name]
    assert results[7]["vctrl_v"] == 0.74 and results[7]["shunt"] == 1 and results[7]["retuned"] == 1
    assert "sample_7_retuned" in names and len(names) == len(runs)
    assert results[4]["spacing_error_ps"] == pytest.approx(3, abs=0.01)
    assert results[1]["shunt"] == 0 and results[1]["retuned"] == 0 and results[1]["vctrl_v"] == 0.75
    assert ".option seed=7 " in (tmp_path / "header_sample_7.spice").read_text()


def test_sample_without_operating_point_fails(tmp_path, monkeypatch):
    corner, _ = fake_runs(tmp_path, monkeypatch, fallback={"sample_5"})

    def always_fallback(log):
        return "sample_5" in str(log)

    monkeypatch.setattr(lanes, "needs_shunt", always_fallback)
    with pytest.raises(BenchError):
        lanes.run_samples(corner, "", 0.75, lambda vctrl, trace: f"alter @vc[pwl] = [ 0 {vctrl} ]\n",
                          lambda vctrl, frequency: vctrl)


def test_sample_file_is_read(tmp_path):
    t, traces = sample_traces({(0, 0): -2 * PS})
    write_traces(tmp_path / "lanes_1.txt", t, traces)
    assert lanes.read_sample(tmp_path / "lanes_1.txt", VDD)["spacing_error_ps"] == pytest.approx(2, abs=0.01)


@pytest.mark.parametrize("name", [None, "garbled.txt", "ragged.txt", "empty.txt", "odd_columns.txt"])
def test_missing_or_garbled_sample_fails(tmp_path, name):
    if name:
        (tmp_path / "lanes_1.txt").write_text((CASES / name).read_text())
    with pytest.raises(ValueError):
        lanes.read_sample(tmp_path / "lanes_1.txt", VDD)


def test_phases_deck_is_split():
    circuit, probe, settings = lanes.split_phases_deck((ROOT / "benches" / "phases.sp").read_text())
    assert "50f" not in circuit
    assert circuit.count("lane_fanout") == 8
    assert "xlanes3 ph3 ph3_end0 ph3_end1 ph3_end2 ph3_end3 vdd vss lane_fanout" in circuit
    assert "$ROOT" not in circuit and ".control" not in circuit
    assert probe.startswith(".control") and probe.rstrip().endswith(".endc")
    assert lanes.OPTRAN in probe.splitlines()
    assert "destroy all" not in probe and "wrdata" not in probe
    assert settings == {"kept": 2, "step": 0.00667, "settle": 8, "margin": 1.5, "target": 800e6, "slope": 1.6}
    for name in ("band", "vctrl_v", "probe_mid_hz", "probe_second_hz", "probe_second_dv"):
        assert f'echo "{name} = ' in probe


def test_phases_deck_without_its_loads_fails():
    text = (ROOT / "benches" / "phases.sp").read_text()
    with pytest.raises(BenchError):
        lanes.split_phases_deck(text.replace("cl5 ph5 vss 50f\n", ""))
    with pytest.raises(BenchError):
        lanes.split_phases_deck(text.replace("cl5 ph5 vss 50f", "cl5 ph6 vss 50f"))
    with pytest.raises(BenchError):
        lanes.split_phases_deck(text.replace("destroy all", "reset"))


def test_sample_control_sets_band_and_window():
    control = lanes.sample_control({"kept": 2, "step": 0.005, "settle": 8, "margin": 1.5, "target": 800e6},
                                   5, 0.77, VDD, "lanes_3.txt")
    assert "alter @vc[pwl] = [ 0 0.77 1e-9 0.77 ]" in control
    assert "alter @vb2[pwl] = [ 0 1.8 1e-9 1.8 ]" in control
    assert "alter @vb1[pwl] = [ 0 0 1e-9 0 ]" in control
    assert "alter @vb0[pwl] = [ 0 1.8 1e-9 1.8 ]" in control
    assert "tran 6.25e-12 1.4375e-08 1e-08" in control
    assert lanes.OPTRAN in control.splitlines()
    written = control.split("wrdata lanes_3.txt ")[1].splitlines()[0].split()
    assert written[:8] == [f"v(ph{phase})" for phase in range(8)]
    assert written[8:16] == [f"v(ph{phase}_end0)" for phase in range(8)]
    assert len(written) == 8 * (1 + lanes.LANES)


SETTINGS = {"target": 800e6, "slope": 1.6}
WINDOW = {"win_slow": 0.8, "win_mid": 1.0, "win_fast": 1.2}
PROBE = {"probe_mid_hz": 750e6, "probe_second_hz": 850e6, "probe_second_dv": 1.1}


def test_retune_moves_a_slow_sample_down_in_vctrl():
    # 1 GHz/V between the probe's points: 20 MHz slow is 20 mV more of vdd - vctrl
    assert lanes.retuned_vctrl(PROBE, SETTINGS, WINDOW, VDD, 0.75, 780e6) == pytest.approx(0.73)
    assert lanes.retuned_vctrl(PROBE, SETTINGS, WINDOW, VDD, 0.75, 830e6) == pytest.approx(0.78)


def test_retune_on_the_deck_slope_and_within_the_window():
    single = dict(PROBE, probe_second_dv=1.0)
    # d(ln f)/dv of 1.6 at 750 MHz is 1.2 GHz/V
    assert lanes.retuned_vctrl(single, SETTINGS, WINDOW, VDD, 0.8, 788e6) == pytest.approx(0.79)
    assert lanes.retuned_vctrl(PROBE, SETTINGS, WINDOW, VDD, 0.61, 700e6) == pytest.approx(0.6)
    assert lanes.retuned_vctrl(PROBE, SETTINGS, WINDOW, VDD, 0.99, 900e6) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        lanes.retuned_vctrl(dict(PROBE, probe_second_hz=700e6), SETTINGS, WINDOW, VDD, 0.8, 780e6)


HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 method=trap
.temp 27
"""


def test_sample_header_turns_on_mismatch_with_its_seed():
    text = lanes.sample_header(HEADER, 14)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=14 method=trap\n" in text
    assert text.count("seed") == 1


def test_sample_header_without_its_lines_fails():
    with pytest.raises(BenchError):
        lanes.sample_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 2)
    with pytest.raises(BenchError):
        lanes.sample_header(HEADER.replace("seed=1 ", ""), 2)


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert lanes.main(["lanes"]) == 1


def test_lane_ends_follow_phase_order():
    assert lanes.lane_end_names()[:9] == [f"ph{phase}_end0" for phase in range(8)] + ["ph0_end1"]
    assert len(lanes.phase_names()) == measure.PHASES
