import re

import pytest

from radphase import osc
from radphase.blocks import BenchError

TEMPLATE = """osc: test deck
.include $ROOT/benches/window.inc
.param osc_first = 0 osc_last = 7 osc_points = 2
.param osc_gain_dv = 0
vdd vdd 0 {vdd}
.end
"""


def band_text(band, points=((1.2, 900.0, -500.0), (0.8, 400.0, -300.0)), failures=0, sign=1):
    lines = [f"band {band} vdd-vctrl {drop} f_mhz {freq} i_tail_ua 1000 dfdvbp_mhz_per_v {slope} vbp_step_mv 30"
             for drop, freq, slope in points]
    freqs = [freq for _, freq, _ in points]
    slopes = [-slope for _, _, slope in points]
    lines += [
        f"f{band}_lo_mhz = {min(freqs)}",
        f"f{band}_hi_mhz = {max(freqs)}",
        f"tune_ratio_b{band} = {max(freqs) / min(freqs)}",
        f"vbp_sign_ok = {sign}",
        f"dfdvbp_min_mhz_per_v = {min(slopes)}",
        f"dfdvbp_max_mhz_per_v = {max(slopes)}",
        f"osc_failures = {failures}",
    ]
    return "\n".join(lines) + "\n"


def test_deck_body_sets_the_named_parameters_and_drops_title_and_end():
    body = osc.deck_body(TEMPLATE, {"osc_first": 3, "osc_last": 3, "osc_gain_dv": 1.0375})
    lines = body.splitlines()
    assert lines[0] == f".include {osc.WINDOW}"
    assert lines[1] == ".param osc_first = 3 osc_last = 3 osc_points = 2"
    assert lines[2] == ".param osc_gain_dv = 1.0375"
    assert "osc: test deck" not in body and ".end" not in lines


@pytest.mark.parametrize("settings", [{"osc_steps": 0}, {"osc_first": float("nan")}, {"osc_first": "3"},
                                      {"osc_first": True}])
def test_deck_body_refuses_unknown_or_unusable_settings(settings):
    with pytest.raises(BenchError):
        osc.deck_body(TEMPLATE, settings)


def test_deck_body_needs_a_title_line():
    with pytest.raises(BenchError):
        osc.deck_body(TEMPLATE.split("\n", 1)[1], {})


def test_the_real_deck_takes_every_setting_of_the_bench():
    with open(osc.DECK) as handle:
        template = handle.read()
    body = osc.deck_body(template, dict(osc_first=8, osc_last=-1, osc_points=5, osc_steps=0, osc_range=0,
                                        osc_gain=1, osc_gain_band=2, osc_gain_dv=1.0))
    assert ".param osc_first = 8 osc_last = -1 osc_points = 5 osc_steps = 0 osc_range = 0 osc_gain = 1" in body
    assert ".param osc_gain_band = 2 osc_gain_dv = 1" in body


def test_the_control_section_sees_every_setting_of_the_deck():
    with open(osc.DECK) as handle:
        lines = handle.read().splitlines()
    settings = {name for line in lines if line.startswith(".param")
                for name in re.findall(r"\b(osc_\w+)\s*=", line)}
    passed = {}
    for line in lines:
        if line.startswith(".csparam"):
            passed.update(re.findall(r"\b(\w+)\s*=\s*\{(\w+)\}", line))
    assert settings and settings <= set(passed)
    assert all(passed[name] == name for name in settings)


def test_band_result_reads_figures_and_points():
    result = osc.band_result(band_text(3), 3, 2, True, "osc_b3")
    assert result["f3_lo_mhz"] == 400.0
    assert result["f3_hi_mhz"] == 900.0
    assert result["tune_ratio_b3"] == pytest.approx(2.25)
    assert result["dfdvbp_min_mhz_per_v"] == 300.0
    assert result["lines"][0].startswith("band 3 vdd-vctrl 1.2 f_mhz 900.0")


@pytest.mark.parametrize("text", [
    band_text(3, failures=1),
    band_text(3).replace("osc_failures = 0\n", ""),
    band_text(3).replace("f3_hi_mhz = 900.0", "f3_hi_mhz = nan"),
    band_text(3).replace("f3_lo_mhz = 400.0", "f3_lo_mhz = 4OO"),
    band_text(3, points=((1.2, 900.0, -500.0),)),
    band_text(3, points=((0.8, 400.0, -300.0), (1.2, 900.0, -500.0))),
    band_text(4),
    "",
])
def test_broken_band_runs_fail(text):
    with pytest.raises(BenchError):
        osc.band_result(text, 3, 2, True, "osc_b3")


def test_frequency_runs_need_no_step_figures():
    text = band_text(0).replace("vbp_sign_ok = 1\n", "")
    assert osc.band_result(text, 0, 2, False, "osc_b0")["f0_hi_mhz"] == 900.0
    with pytest.raises(BenchError):
        osc.band_result(text, 0, 2, True, "osc_b0")


def test_overlap_is_the_least_over_adjacent_pairs_of_the_narrower_band():
    # band 0 400..1000 and band 1 300..600: 200 MHz shared over the narrower 300 MHz
    assert osc.overlap_min_pct([(400, 1000), (300, 600)]) == pytest.approx(100 * 200 / 300)
    pairs = [(400, 1000), (300, 600), (250, 320)]
    # band 1 against band 2: 20 MHz over 70 MHz
    assert osc.overlap_min_pct(pairs) == pytest.approx(100 * 20 / 70)
    assert osc.overlap_min_pct(pairs[::-1][:1] + pairs[1:2]) != osc.overlap_min_pct(pairs)


def test_overlap_of_bands_that_leave_a_gap_is_negative():
    assert osc.overlap_min_pct([(700, 1000), (300, 600)]) == pytest.approx(-100 * 100 / 300)


@pytest.mark.parametrize("edges", [[(400, 1000)], [(1000, 400), (300, 600)], [(400, 1000), (0, 600)]])
def test_overlap_refuses_unusable_edges(edges):
    with pytest.raises(BenchError):
        osc.overlap_min_pct(edges)


def results(**changes):
    found = {}
    for band in osc.BANDS:
        scale = 1 + 0.2 * band
        text = band_text(band, points=((1.2, 1000 / scale, -600 + 10 * band), (0.8, 400 / scale, -400 + 10 * band)))
        found[band] = osc.band_result(text, band, 2, True, f"osc_b{band}")
    for band, values in changes.items():
        found[int(band[1:])].update(values)
    return found


def test_combine_gives_the_whole_deck_figures():
    figures = osc.combine(results(), True)
    assert figures["f_high_mhz"] == 1000.0
    assert figures["f_low_mhz"] == pytest.approx(400 / 2.4, rel=1e-6)
    assert figures["tune_min_ratio"] == pytest.approx(2.5)
    # bands 0 and 1 share least: band 1 reaches 833 MHz above band 0's 400 MHz, over its 500 MHz
    assert figures["overlap_min_pct"] == pytest.approx(100 * (1000 / 1.2 - 400) / (600 / 1.2), rel=1e-5)
    assert figures["vbp_sign_ok"] == 1
    assert figures["dfdvbp_min_mhz_per_v"] == 330.0
    assert figures["dfdvbp_max_mhz_per_v"] == 600.0


def test_combine_takes_the_worst_band_in_either_place():
    for band in (1, 6):
        figures = osc.combine(results(**{f"b{band}": {"vbp_sign_ok": 0.0, "dfdvbp_min_mhz_per_v": -5.0,
                                                      f"tune_ratio_b{band}": 1.2}}), True)
        assert figures["vbp_sign_ok"] == 0
        assert figures["dfdvbp_min_mhz_per_v"] == -5.0
        assert figures["tune_min_ratio"] == 1.2


def test_combine_needs_every_band():
    found = results()
    del found[5]
    with pytest.raises(BenchError):
        osc.combine(found, True)
    with pytest.raises(BenchError):
        osc.combine(results(b2={"vbp_sign_ok": 0.5}), True)


@pytest.mark.parametrize("text, expected", [("", None), ("5", 5), ("20", 20)])
def test_whole_setting(monkeypatch, text, expected):
    monkeypatch.setenv("OSC_CURVE_POINTS", text)
    assert osc.whole_setting("OSC_CURVE_POINTS", 2, 20) == expected


@pytest.mark.parametrize("text", ["1", "21", "five", "5.0", "-3"])
def test_whole_setting_refuses_garbled_values(monkeypatch, text):
    monkeypatch.setenv("OSC_CURVE_POINTS", text)
    with pytest.raises(BenchError):
        osc.whole_setting("OSC_CURVE_POINTS", 2, 20)
