import math
import os
import re

import pytest

from radphase import blocks, loopbench
from radphase.loopsim import BandTable


def test_band_nearest_target_at_mid_window_is_chosen():
    table = {0: 1000e6, 1: 780e6, 2: 600e6}
    assert blocks.select_band(table, 800e6) == 1
    table = {0: 780e6, 1: 1000e6, 2: 600e6}
    assert blocks.select_band(table, 800e6) == 0
    assert blocks.select_band({0: 1100e6, 1: 700e6}, 800e6) == 1
    assert blocks.select_band({0: 700e6, 1: 1100e6}, 800e6) == 0


def test_empty_band_table_fails():
    with pytest.raises(blocks.BenchError):
        blocks.select_band({}, 800e6)


def test_vctrl_interpolates_between_window_points():
    band = [(0.6, 1200e6), (0.9, 800e6), (1.2, 400e6)]
    assert blocks.vctrl_for(band, 800e6) == pytest.approx(0.9)
    assert blocks.vctrl_for(band, 1000e6) == pytest.approx(0.75)
    assert blocks.vctrl_for(list(reversed(band)), 600e6) == pytest.approx(1.05)


def test_target_outside_the_band_fails():
    band = [(0.6, 1200e6), (0.9, 800e6), (1.2, 400e6)]
    with pytest.raises(blocks.BenchError):
        blocks.vctrl_for(band, 1300e6)
    with pytest.raises(blocks.BenchError):
        blocks.vctrl_for(band, 350e6)


def test_values_are_read_from_echo_lines():
    text = "noise\nf_a = 8.0e8\n  f_b = 4e8  \n"
    assert blocks.read_values(text, ["f_a", "f_b"]) == {"f_a": 8e8, "f_b": 4e8}


@pytest.mark.parametrize("text", ["f_a = \n", "f_a = nan\n", "f_a = 1e9x\n", "other = 1\n", ""])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(blocks.BenchError):
        blocks.read_values(text, ["f_a"])


def test_window_file_must_set_every_edge(tmp_path):
    path = tmp_path / "window.inc"
    path.write_text(".param win_fast = 1.2\n.param win_mid = 0.9\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_window(str(path))
    path.write_text(".param win_fast = 1.2\n.param win_mid = 0.9\n.param win_slow = 0.6\n")
    assert blocks.read_window(str(path)) == {"win_fast": 1.2, "win_mid": 0.9, "win_slow": 0.6}


def test_main_pump_is_taken_from_pll_and_drives_out():
    line = blocks.main_pump_line().split()
    assert line[0] == "xpump_main"
    assert line[1:5] == ["up", "upb", "dn", "dnb"]
    assert line[5] == "en" and line[7] == "out" and line[9] == "0"
    assert "charge_pump" in line


def test_proportional_pump_is_taken_from_pll():
    line = blocks.proportional_pump_line().split()
    assert line[0] == "xpump_prop"
    assert line[7] == "vbp"
    assert f"m={blocks.pump_multipliers()['pump_prop_m']}" in line


def test_pump_multipliers_are_written_out_from_their_file():
    multipliers = blocks.pump_multipliers()
    assert blocks.main_pump_line().split()[-1] == f"m={multipliers['pump_main_m']}"
    assert not any("{" in line for line in loopbench.pll_lines("xpump_"))


@pytest.mark.parametrize("text", [
    ".param pump_main_m = 4\n",
    ".param pump_main_m = 4\n.param pump_prop_m = 7.5\n",
    ".param pump_main_m = 4\n.param pump_prop_m = 0\n",
    ".param pump_main_m = 4\n.param pump_prop_m = {76}\n",
])
def test_pump_file_must_set_both_whole_multipliers(tmp_path, text):
    path = tmp_path / "pumps.inc"
    path.write_text(text)
    with pytest.raises(blocks.BenchError):
        blocks.pump_multipliers(str(path))


def test_ring_starts_on_the_fundamental_travelling_wave():
    line = blocks.ring_start(1.8, 0.8)
    levels = dict(item.split("=") for item in line.split()[1:])
    levels = {node: float(value) for node, value in levels.items()}
    assert levels["v(xvco.s0p)"] == pytest.approx(1.8) and levels["v(xvco.s0n)"] == pytest.approx(0.8)
    assert levels["v(xvco.s1p)"] - levels["v(xvco.s1n)"] == pytest.approx(1.0 / 2**0.5, abs=1e-3)
    assert levels["v(xvco.s2p)"] == pytest.approx(levels["v(xvco.s2n)"])
    assert levels["v(xvco.s3p)"] - levels["v(xvco.s3n)"] == pytest.approx(-1.0 / 2**0.5, abs=1e-3)


def synthetic_ring(runs):
    """A fake frequency_runs: band k runs at 1.6 GHz / 1.3**k times (vdd - vctrl - 0.5) / 0.5."""
    def frequency_runs(corner, name, points, prop_pump=None):
        runs.append(name)
        found = {}
        for label, band, vctrl, *_ in points:
            found[label] = 1.6e9 / 1.3**band * (corner.vdd - vctrl - 0.5) / 0.5
            found["dvbp_" + label] = 0.0
        return found
    return frequency_runs


def corner_for_grid():
    corner = blocks.Corner(name="tt", header="h", netlist="n", folder=".", vdd=1.8)
    corner.window = {"win_slow": 0.8, "win_mid": 1.0, "win_fast": 1.2}
    return corner


@pytest.mark.parametrize("start", [0, 2, 5, 7])
def test_grid_near_walks_to_the_bands_around_the_target(monkeypatch, start):
    runs = []
    monkeypatch.setattr(blocks, "frequency_runs", synthetic_ring(runs))
    table, edges = blocks.grid_near(corner_for_grid(), 800e6, start)
    # mid-window: band 2 at 947 MHz, band 3 at 728 MHz, and 3 is nearer 800 MHz
    assert {2, 3} <= set(table)
    assert list(edges) == [3]
    assert edges[3][0] < 800e6 < edges[3][1]
    assert blocks.select_band(table, 800e6) == 3
    assert len([name for name in runs if name.startswith("band_mid")]) == abs(start - 2.5) + 1.5


def test_grid_near_measures_the_neighbour_when_the_nearest_band_cannot_reach(monkeypatch):
    runs = []
    monkeypatch.setattr(blocks, "frequency_runs", synthetic_ring(runs))
    corner = corner_for_grid()
    # a narrow window: band 3 tops out at 788 MHz, so band 2 must be measured too
    corner.window = {"win_slow": 0.95, "win_mid": 1.0, "win_fast": 1.04}
    table, edges = blocks.grid_near(corner, 800e6, 3)
    assert set(edges) == {2, 3}
    assert edges[3][1] < 800e6 < edges[2][1]


def test_unsettled_points_run_again_in_a_longer_window(monkeypatch, tmp_path):
    decks = []
    replies = ["f_a = 0\nfe_a = 8.1e8\ndvbp_a = 0\nf_b = 4e8\nfe_b = 4e8\ndvbp_b = 0.01\n",
               "f_a = 8.02e8\nfe_a = 8.02e8\ndvbp_a = -0.02\n"]

    def run_ngspice(corner, name, body, measures_may_fail=False):
        decks.append((name, body))
        return replies[len(decks) - 1]

    monkeypatch.setattr(blocks, "run_ngspice", run_ngspice)
    monkeypatch.setattr(blocks, "ROOT", str(tmp_path))
    (tmp_path / "spice").mkdir()
    corner = corner_for_grid()
    found = blocks.frequency_runs(corner, "grid", [("a", 0, 0.8, 8e8), ("b", 7, 0.8, 4e8)])
    assert found == {"a": 8.02e8, "b": 4e8, "dvbp_a": -0.02, "dvbp_b": 0.01}
    assert [name for name, _ in decks] == ["grid", "grid_long"]
    assert f"rise={blocks.LONG_WINDOW[-1]}" in decks[1][1] and "f_b" not in decks[1][1]
    assert "set fe = 8.1000e+08" in decks[1][1]


def test_a_point_that_never_settles_fails(monkeypatch):
    reply = "f_a = 0\nfe_a = 8.1e8\ndvbp_a = 0\n"
    monkeypatch.setattr(blocks, "run_ngspice", lambda *args, **kwargs: reply)
    with pytest.raises(blocks.BenchError):
        blocks.frequency_runs(corner_for_grid(), "grid", [("a", 0, 0.8, 8e8)])


def _loadavg(tmp_path, running):
    path = tmp_path / "loadavg"
    path.write_text(f"3.10 2.50 1.20 {running}/512 4242\n")
    return str(path)


def test_side_by_side_takes_the_idle_cores_within_its_limit(tmp_path):
    cores = len(os.sched_getaffinity(0))
    # the reading thread alone is running: every core is idle
    assert blocks.side_by_side(cores + 5, _loadavg(tmp_path, 1)) == cores
    assert blocks.side_by_side(1, _loadavg(tmp_path, 1)) == 1
    # two runs beside the reader leave two cores fewer
    if cores >= 4:
        assert blocks.side_by_side(cores, _loadavg(tmp_path, 3)) == cores - 2


def test_side_by_side_keeps_one_run_on_a_busy_machine(tmp_path):
    cores = len(os.sched_getaffinity(0))
    assert blocks.side_by_side(4, _loadavg(tmp_path, 3 * cores)) == 1


@pytest.mark.parametrize("text", ["", "3.10 2.50 1.20 busy 4242\n", "3.10 2.50\n"])
def test_side_by_side_fails_on_a_garbled_load_file(tmp_path, text):
    path = tmp_path / "loadavg"
    path.write_text(text)
    with pytest.raises(blocks.BenchError):
        blocks.side_by_side(2, str(path), samples=1)


def test_frequency_deck_saves_every_vector_it_reads():
    corner = corner_for_grid()
    deck = blocks.frequency_deck(corner, [("a", 2, 0.8, 8e8, "up"), ("b", 3, 0.8, None, "dn")], "idle",
                                 blocks.SHORT_WINDOW)
    lines = deck.splitlines()
    assert ".options method=trap noopiter autostop klu" in lines
    save = next(line for line in lines if line.startswith("save "))
    assert lines.index(save) < lines.index(next(line for line in lines if line.strip().startswith("tran ")))
    saved = set(save.split()[1:])
    read = {vector for line in lines if not line.startswith(("save ", ".ic ")) for vector in
            re.findall(r"v\([\w.]+\)", line)}
    assert read == saved == {"v(xvco.s0p)", "v(xvco.s0n)", "v(vbp)", "v(vctrl)"}
    # the run stops at the window's last edge and the two halves are one period each
    assert ".meas tran t_stop when v(xvco.s0p)=v(xvco.s0n) rise=4" in lines
    assert "      if abs(log(rough/late)) < log(1.02)" in lines
    assert "    let rough = 1/(tb - ta)" in lines and "        let found = 2/(tc - ta)" in lines


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "cold", "hot"])
def test_mid_guess_needs_no_second_run_on_the_measured_tables(corner):
    # the tables' five points need not fall on mid-window, so the band is read between them
    table = BandTable.read(os.path.join(os.path.dirname(__file__), "cases", f"bands_{corner}.txt"))
    mid = blocks.read_window(os.path.join(blocks.ROOT, "benches", "window.inc"))["win_mid"]
    assert table.drops[0] <= mid <= table.drops[-1]
    for band in blocks.BANDS:
        frequency = table.frequency(band, mid)
        assert abs(math.log(blocks.mid_guess(band) / frequency)) < math.log(1.4)


def test_total_cpu_adds_every_run(monkeypatch):
    monkeypatch.setattr(blocks, "CPU_SECONDS", {"a.sp": 1.5, "b.sp": 2.0})
    assert blocks.total_cpu() == pytest.approx(3.5)
