import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

ROWS = {"tap_load": [{"name": "tap_load", "figure": "delay_change_pct", "min": -2.0, "max": 2.0, "unit": "%"}]}
POINTS = {"ss_cold_high": ("ss", 1.32, -40.0, "wcs"), "ss_hot_low": ("ss", 1.08, 125.0, "wcs")}


def case(name):
    return (CASES / f"{name}.log").read_text()


def test_met_run():
    figures, verdicts, cpu = crossings.parse_log(case("met"), "tap_load", "ss_cold_high")
    assert figures["delay_change_pct"] == pytest.approx((-0.13921,))
    assert figures["delay_low_ps"] == pytest.approx((31.822,))
    assert verdicts["tap_load"][:2] == ("met", "schematic")
    assert cpu == pytest.approx(12.9)


def test_missed_row_is_a_result():
    figures, verdicts, _ = crossings.parse_log(case("missed"), "tap_load", "ss_hot_low")
    assert verdicts["tap_load"][0] == "missed"
    assert figures["delay_change_pct"] == pytest.approx((2.1194,))


def test_missed_row_with_a_clean_exit_fails():
    text = case("missed").replace("# exit = 1", "# exit = 0")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(text, "tap_load", "ss_hot_low")


@pytest.mark.parametrize("name, crossing", [("crashed", "ff_hot_low"), ("garbled", "ff_cold_high"),
                                            ("unfinished", "ss_mos_bcs")])
def test_broken_runs_fail(name, crossing):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(case(name), "tap_load", crossing)


def test_other_crossing_is_not_read():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(case("met"), "tap_load", "ss_hot_low")


@pytest.mark.parametrize("value, expected", [(-0.5, 1.5), (1.5, 0.5), (2.25, -0.25), (-2.5, -0.5)])
def test_margin_takes_the_nearer_limit(value, expected):
    assert crossings.margin(ROWS["tap_load"][0], value) == pytest.approx(expected)


def test_one_sided_margin():
    row = {"name": "word_hold", "figure": "valid_ns", "min": 8.0, "max": None, "unit": "ns"}
    assert crossings.margin(row, 10.0) == pytest.approx(2.0)
    assert crossings.limit_text(row) == "at least 8"


def logs(tmp_path, first, second):
    (tmp_path / "logs").mkdir()
    shutil.copy(CASES / f"{first}.log", tmp_path / "logs" / "tap_load.ss_cold_high.log")
    if second:
        shutil.copy(CASES / f"{second}.log", tmp_path / "logs" / "tap_load.ss_hot_low.log")


def test_table_lists_a_miss(tmp_path):
    logs(tmp_path, "met", "missed")
    errors, misses = crossings.table(tmp_path, POINTS, ROWS, ["tap_load"])
    assert errors == []
    assert misses == ["tap_load:ss_hot_low:tap_load = 2.1194 % (-2 to 2, schematic)"]
    text = (tmp_path / "table.md").read_text()
    assert "| tap_load | ss_hot_low | delay_change_pct | 2.1194 | tap_load: -2 to 2 % | -0.1194 | miss |" in text
    assert "| tap_load | ss_cold_high | delay_change_pct | -0.13921 | tap_load: -2 to 2 % | 1.861 | pass |" in text


def test_table_fails_on_a_missing_figure(tmp_path):
    logs(tmp_path, "met", "missed")
    short = case("short").replace("ff_mos_wcs", "ss_hot_low")
    (tmp_path / "logs" / "tap_load.ss_hot_low.log").write_text(short)
    errors, _ = crossings.table(tmp_path, POINTS, ROWS, ["tap_load"])
    assert errors == ["tap_load at ss_hot_low: figure delay_high_ps missing"]


def test_table_fails_on_a_missing_log(tmp_path):
    logs(tmp_path, "met", None)
    errors, _ = crossings.table(tmp_path, POINTS, ROWS, ["tap_load"])
    assert len(errors) == 1 and "no log" in errors[0]
    assert "| tap_load | ss_hot_low | run failed |" in (tmp_path / "table.md").read_text()


def test_crossings_of_the_configuration():
    points = crossings.crossings(ROOT / crossings.CONFIG)
    assert points["ss_mos_bcs"] == ("ss", 1.08, -40.0, "bcs")
    assert points["ff_mos_wcs"] == ("ff", 1.32, 125.0, "wcs")
    assert len(points) == 6


def test_rows_pinned_elsewhere_are_not_judged():
    trimmed = {"name": "lsb_trimmed", "at": {"temp": 27, "vdd": 1.2}}
    drift = {"name": "lsb_drift", "at": {"temp": [-40, 125], "vdd": [1.08, 1.32]}}
    assert not crossings.applies(trimmed, POINTS["ss_hot_low"])
    assert crossings.applies(drift, POINTS["ss_hot_low"])
    assert crossings.applies(ROWS["tap_load"][0], POINTS["ss_hot_low"])
    assert not crossings.applies(drift, ("tt", 1.2, 27.0, "wcs"))


def test_a_pinned_row_outside_its_limits_is_no_miss(tmp_path):
    logs(tmp_path, "met", "missed")
    pinned = {"tap_load": [dict(ROWS["tap_load"][0], at={"temp": 27, "vdd": 1.2})]}
    errors, misses = crossings.table(tmp_path, POINTS, pinned, ["tap_load"])
    assert errors == [] and misses == []
    assert "| -0.1194 | not judged here, outside |" in (tmp_path / "table.md").read_text()


def test_a_figure_printed_twice_is_a_range():
    text = case("met").replace("cap_low_ff=1.0479", "cap_low_ff=3.3621e-06..1.3189")
    figures, _, _ = crossings.parse_log(text, "tap_load", "ss_cold_high")
    assert figures["cap_low_ff"] == pytest.approx((3.3621e-06, 1.3189))
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(text.replace("..1.3189", "..1.3189..2"), "tap_load", "ss_cold_high")


def test_a_range_is_judged_at_its_worse_end(tmp_path):
    logs(tmp_path, "met", None)
    text = case("missed").replace("delay_change_pct=2.1194", "delay_change_pct=-1.5..2.1194")
    (tmp_path / "logs" / "tap_load.ss_hot_low.log").write_text(text)
    errors, misses = crossings.table(tmp_path, POINTS, ROWS, ["tap_load"])
    assert errors == []
    assert "| -1.5..2.1194 | tap_load: -2 to 2 % | -0.1194 | miss |" in (tmp_path / "table.md").read_text()


def test_a_line_cut_short_keeps_its_printed_figures():
    text = case("met").replace("delay_change_pct=-0.13921", "delay_change_pct=-0.13921 and 2 more")
    figures, verdicts, _ = crossings.parse_log(text, "tap_load", "ss_cold_high")
    assert figures["delay_change_pct"] == pytest.approx((-0.13921,))
    assert verdicts["tap_load"][0] == "met"
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(text.replace(" and 2 more", " and more"), "tap_load", "ss_cold_high")


def test_a_row_figure_cut_from_the_line_comes_from_its_row(tmp_path):
    logs(tmp_path, "met", "missed")
    text = case("missed").replace(", delay_change_pct=2.1194", " and 1 more")
    assert "delay_change_pct" not in text.splitlines()[1]
    (tmp_path / "logs" / "tap_load.ss_hot_low.log").write_text(text)
    errors, misses = crossings.table(tmp_path, POINTS, ROWS, ["tap_load"])
    assert errors == []
    assert misses == ["tap_load:ss_hot_low:tap_load = 2.1194 % (-2 to 2, schematic)"]
