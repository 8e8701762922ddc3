import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from achtic import search  # noqa: E402

spec = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line.py")
line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line)

TCLK = 2e-9


def uniform(delay, first=2.5e-9, taps=40):
    return [first + index * delay for index in range(taps)]


# span from the crossings
def test_span_of_a_uniform_line():
    assert line.span_taps(uniform(62.5e-12)) == pytest.approx(32.0)
    assert line.span_taps(uniform(61.0e-12)) == pytest.approx(TCLK / 61.0e-12)
    assert line.span_taps(uniform(64.0e-12)) == pytest.approx(31.25)


def test_span_interpolates_between_uneven_taps():
    delays = [60e-12] * 20 + [65e-12] * 19
    times = [1e-9]
    for delay in delays:
        times.append(times[-1] + delay)
    # 20 taps take 1.2 ns, the remaining 0.8 ns cover 12.31 taps of 65 ps
    assert line.span_taps(times) == pytest.approx(20 + 0.8e-9 / 65e-12)


def test_edge_still_on_the_line_is_more_than_the_line():
    assert line.span_taps(uniform(50e-12)) is None
    assert line.whole_taps(None) is None
    assert not line.kept(None)


def test_crossings_out_of_order_fail():
    times = uniform(62.5e-12)
    times[7], times[8] = times[8], times[7]
    with pytest.raises(ValueError):
        line.span_taps(times)
    with pytest.raises(ValueError):
        line.span_taps(times[:5] + [math.nan] + times[6:])


def test_crossings_from_a_case_file():
    from achtic import extract
    times = extract.read_numbers(ROOT / "tests" / "cases" / "crossings_uniform.txt")
    assert line.span_taps(times) == pytest.approx(32.0)


# the criterion reads whole taps, as the trim count does
def test_whole_taps_keep_up_to_33():
    assert line.kept(32.0)
    assert line.kept(32.99)
    assert not line.kept(33.0)
    assert not line.kept(33.4)
    assert line.whole_taps(32.67) == 32


# prediction from the first deck
def test_prediction_matches_the_macro_search_at_the_middle_of_a_count():
    for count in range(20, 41):
        assert line.predicted_code(count + 0.5) == search.predicted_code(count)
    assert line.predicted_code(None) == search.predicted_code(None)


def test_prediction_stays_in_the_code_range():
    assert line.predicted_code(10.0) == 31
    assert line.predicted_code(39.9) == 0


# the walk over simulated spans
def spans_from(start, per_code, decks):
    def span_at(code):
        decks.append(code)
        value = start + per_code * code
        return None if value > 40 else value
    return span_at


@pytest.mark.parametrize("start, per_code", [(31.0, 0.36), (28.0, 0.5), (30.9, 0.28), (31.9, 0.43), (20.0, 0.6)])
def test_find_code_is_the_largest_kept_code(start, per_code):
    decks = []
    code = line.find_code(spans_from(start, per_code, decks))
    expected = max(code for code in range(32) if start + per_code * code < 33)
    assert code == expected
    assert decks[0] == search.FIRST_CODE


def test_find_code_fails_when_no_code_keeps():
    with pytest.raises(search.SimulationError):
        line.find_code(spans_from(33.5, 0.4, []))


# the deck
def test_deck_loads_every_tap_with_both_banks():
    text = line.deck(Path("header.spice"), Path("cells.spice"), 5, 1.2)
    for index in range(40):
        assert len([row for row in text.splitlines() if row.split()[1:2] == [f"tap{index}"]
                    and row.endswith("tg_dff")]) == 2
        assert text.count(f"_route{index} tap{index} 0 cparasitic") == 2
    assert f"meas tran tap_0 when v(tap0)=0.6 fall={line.TIMED_EDGE}" in text
    assert f"meas tran tap_39 when v(tap39)=0.6 rise={line.TIMED_EDGE}" in text
    assert "set num_threads=1" in text
    assert "vcode0 code0_source 0 {1*vdd}" in text and "vcode1 code1_source 0 {0*vdd}" in text


def test_find_code_starts_at_the_process_code(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    decks = []
    code = line.find_code(spans_from(29.0, 0.36, decks))
    assert decks[0] == search.first_code("tt")
    assert code == max(code for code in range(32) if 29.0 + 0.36 * code < 33)
