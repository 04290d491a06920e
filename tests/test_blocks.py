import pytest

from radphase import blocks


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
    assert any(field.startswith("m=") for field in line)
