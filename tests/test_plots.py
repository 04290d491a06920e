import os

import pytest

from radphase import plots

HERE = os.path.dirname(__file__)
RUN = os.path.join(HERE, "cases", "osc_command_run", "tt_temp_-40.0")


def run_text():
    with open(os.path.join(RUN, "command.log")) as handle:
        return handle.read()


def test_tuning_points_of_a_curve_run():
    points = plots.tuning_points(run_text())
    assert sorted(points) == list(range(8))
    assert points[0] == [(0.8, 760.0), (0.9, 820.0), (1.0, 880.0), (1.1, 940.0), (1.2, 1000.0)]
    assert points[7][-1] == (1.2, pytest.approx(1000 / 2.4, rel=1e-5))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("band 7 ", "band 9 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("band 3 ")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("band 3 vdd-vctrl 1.1")
                           and not line.startswith("band 3 vdd-vctrl 1.0") and not line.startswith("band 3 vdd-vctrl 0.9")
                           and not line.startswith("band 3 vdd-vctrl 0.8")),
    lambda text: text.replace("band 2 vdd-vctrl 1.1 ", "band 2 vdd-vctrl 1.2 "),
    lambda text: text.replace("band 2 vdd-vctrl 1.1 f_mhz ", "band 2 vdd-vctrl 1.1 f_mhz -"),
    lambda text: text.replace("band 2 vdd-vctrl 1.1 f_mhz ", "band 2 vdd-vctrl 1.1 f_mhz nan"),
    lambda text: "",
])
def test_garbled_tuning_points_fail(change):
    with pytest.raises(ValueError):
        plots.tuning_points(change(run_text()))


def test_tuning_plot_is_drawn_from_a_command_run(tmp_path):
    plots.tuning_curves(RUN, str(tmp_path), "tt", "test run")
    assert os.path.getsize(tmp_path / "tuning_tt.png") > 1000


def test_tuning_plot_needs_a_log(tmp_path):
    with pytest.raises(ValueError):
        plots.tuning_curves(str(tmp_path), str(tmp_path))
