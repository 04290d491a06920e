import importlib.util
import os

import pytest

from radphase.loopsim import BandTable, guard_taps

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")

spec = importlib.util.spec_from_file_location("make_cases", os.path.join(HERE, "logic", "make_cases.py"))
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


def test_osc_run_is_read_as_a_band_table():
    logs = make_cases.run_logs(os.path.join(CASES, "osc_run"))
    assert [os.path.relpath(log, CASES) for log in logs] == [os.path.join("osc_run", "tt", "run.log")]
    (corner, vdd, temp), drops, freqs = make_cases.from_osc_log(logs[0])
    assert (corner, vdd, temp) == ("tt", 1.8, 27.0)
    assert drops == [0.8, 1.2]
    assert freqs[0] == [886.505, 2053.46]
    assert freqs[7] == [216.856, 510.763]


@pytest.mark.parametrize("name", ["osc_run_failed", "osc_run_missing_point", "osc_run_no_title"])
def test_broken_osc_run_fails(name):
    with pytest.raises(ValueError):
        make_cases.from_osc_log(make_cases.run_logs(os.path.join(CASES, name))[0])


def test_run_at_a_condition_without_a_table_writes_nothing():
    with pytest.raises(ValueError):
        make_cases.write_measured(make_cases.run_logs(os.path.join(CASES, "osc_run_ss_hot")))


def test_missing_runs_write_nothing_when_every_table_is_asked_for():
    with pytest.raises(ValueError):
        make_cases.write_measured(make_cases.run_logs(os.path.join(CASES, "osc_run")), every=True)


def test_two_runs_for_one_table_write_nothing():
    logs = make_cases.run_logs(os.path.join(CASES, "osc_run")) * 2
    with pytest.raises(ValueError):
        make_cases.write_measured(logs)


def test_folder_without_a_run_fails(tmp_path):
    with pytest.raises(ValueError):
        make_cases.run_logs(str(tmp_path))
    with pytest.raises(ValueError):
        make_cases.run_logs(str(tmp_path / "missing"))


def test_window_guard_taps_sit_just_inside_the_places_from_the_measured_tables():
    cold, hot = (BandTable.read(os.path.join(CASES, name)) for name in ("bands_cold.txt", "bands_hot.txt"))
    window = make_cases.read_window()
    slow, fast = guard_taps(cold, hot, window["win_slow"], window["win_fast"])
    assert slow <= window["win_guard_slow"] <= slow + 0.01
    assert fast - 0.01 <= window["win_guard_fast"] <= fast
