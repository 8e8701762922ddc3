from pathlib import Path

import numpy as np
import pytest

from achtic.decode import WordError
from achtic.extract import (
    dnl,
    inl,
    lsb_from_crossings,
    offset_from_thresholds,
    offset_lsb,
    read_numbers,
    thresholds,
    worst,
    worst_dnl,
    worst_inl,
)

CASES = Path(__file__).parent / "cases"
LSB = 62.5e-12


def snapshot(rising_tap, period_taps=32):
    return "".join("1" if (rising_tap - tap) % period_taps < period_taps / 2 else "0" for tap in range(40))


def thresholds_from_widths(widths_lsb):
    return np.concatenate(([0.0], np.cumsum(widths_lsb))) * LSB + 150e-12


# LSB


def test_lsb_of_uniform_crossings():
    crossings = 100e-12 + np.arange(40) * LSB
    assert lsb_from_crossings(crossings) == pytest.approx(62.5e-12, rel=1e-9)


def test_lsb_is_end_point():
    crossings = 100e-12 + np.arange(40) * 70e-12
    crossings[5:30] += 20e-12
    assert lsb_from_crossings(crossings) == pytest.approx(70e-12, rel=1e-9)


@pytest.mark.parametrize(
    "crossings",
    [
        [1e-12],
        [1e-12, 2e-12, 2e-12],
        [3e-12, 2e-12, 4e-12],
        [1e-12, float("nan"), 3e-12],
        [[1e-12, 2e-12], [3e-12, 4e-12]],
    ],
)
def test_bad_crossings_fail(crossings):
    with pytest.raises(ValueError):
        lsb_from_crossings(crossings)


def test_lsb_from_file():
    assert lsb_from_crossings(read_numbers(CASES / "crossings_uniform.txt")) == pytest.approx(62.5e-12, rel=1e-6)


def test_garbled_number_file_fails():
    with pytest.raises(ValueError, match="line 19.*1.16e-09s"):
        read_numbers(CASES / "crossings_garbled.txt")


def test_missing_number_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_numbers(tmp_path / "absent.txt")


def test_empty_number_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# no data\n\n")
    with pytest.raises(ValueError, match="no numbers"):
        read_numbers(path)


# DNL and INL


def test_dnl_and_inl_of_one_moved_threshold():
    thresholds = thresholds_from_widths(np.ones(39))
    thresholds[10] += 0.5 * LSB
    expected_dnl = np.zeros(39)
    expected_dnl[9] = 0.5
    expected_dnl[10] = -0.5
    expected_inl = np.zeros(40)
    expected_inl[10] = 0.5
    assert dnl(thresholds) == pytest.approx(expected_dnl, abs=1e-9)
    assert inl(thresholds) == pytest.approx(expected_inl, abs=1e-9)


def test_gain_error_leaves_no_dnl_or_inl():
    thresholds = np.arange(40) * 71e-12
    assert np.max(np.abs(dnl(thresholds))) < 1e-9
    assert np.max(np.abs(inl(thresholds))) < 1e-9


def test_inl_of_a_bow():
    # Code widths rising linearly from 0.9 to 1.1 LSB: the INL reaches -1.0 LSB at thresholds 19 and 20
    widths = np.linspace(0.9, 1.1, 39)
    values = inl(thresholds_from_widths(widths))
    assert values[0] == pytest.approx(0.0, abs=1e-12)
    assert values[-1] == pytest.approx(0.0, abs=1e-12)
    assert values[19] == pytest.approx(-1.0, abs=1e-9)
    assert values[20] == pytest.approx(-1.0, abs=1e-9)
    assert worst_inl(thresholds_from_widths(widths)) == pytest.approx(-1.0, abs=1e-9)


def test_dnl_needs_rising_thresholds():
    thresholds = thresholds_from_widths(np.ones(39))
    thresholds[12] = thresholds[11]
    with pytest.raises(ValueError):
        dnl(thresholds)


# Offset


def test_offset_sign_and_size():
    assert offset_lsb([snapshot(10)], [snapshot(11)]) == pytest.approx(1.0)
    assert offset_lsb([snapshot(11)], [snapshot(10)]) == pytest.approx(-1.0)


def test_offset_over_phases_resolves_fractions():
    starts = [snapshot(10)] * 4
    stops = [snapshot(10), snapshot(11), snapshot(11), snapshot(10)]
    assert offset_lsb(starts, stops) == pytest.approx(0.5)


def test_offset_across_clock_edges_fails():
    with pytest.raises(ValueError, match="different clock edges"):
        offset_lsb([snapshot(1)], [snapshot(30)])


def test_offset_needs_pairs():
    with pytest.raises(ValueError):
        offset_lsb([snapshot(1), snapshot(2)], [snapshot(1)])
    with pytest.raises(ValueError):
        offset_lsb([], [])


def test_offset_of_garbled_word_fails():
    with pytest.raises(WordError):
        offset_lsb([snapshot(4)], ["1" * 40])


# Worst of


@pytest.mark.parametrize(
    "values, expected",
    [
        ([0.2, -0.3], -0.3),
        ([-0.3, 0.2], -0.3),
        ([0.3, -0.2], 0.3),
        ([-0.2, 0.3], 0.3),
        ([0.1, 0.45, -0.05], 0.45),
        ([-0.05, 0.45, 0.1], 0.45),
    ],
)
def test_worst_keeps_sign_of_largest_magnitude(values, expected):
    assert worst(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [float("inf")]])
def test_worst_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        worst(values)


def test_worst_dnl_in_both_orders():
    widths = np.ones(39)
    widths[5] = 1.4
    widths[20] = 0.4
    widths[30] = 1.2
    assert worst_dnl(thresholds_from_widths(widths)) == pytest.approx(-0.6, abs=1e-9)
    assert worst_dnl(thresholds_from_widths(widths[::-1])) == pytest.approx(-0.6, abs=1e-9)
    assert worst_dnl(thresholds_from_widths(2.0 - widths)) == pytest.approx(0.6, abs=1e-9)


# thresholds and the offset between banks


def test_threshold_moves_earlier_by_a_later_offset():
    taps = [100e-12 * index for index in range(40)]
    leaves = [10e-12] * 8
    offsets = [0.0] * 40
    offsets[3] = 5e-12
    plain = thresholds(taps, leaves, [0.0] * 40)
    moved = thresholds(taps, leaves, offsets)
    assert moved[3] == pytest.approx(plain[3] - 5e-12)
    assert moved[2] == plain[2] and moved[4] == plain[4]


def test_threshold_takes_its_own_leaf():
    taps = [100e-12 * index for index in range(40)]
    leaves = [leaf * 1e-12 for leaf in range(8)]
    found = thresholds(taps, leaves, [0.0] * 40)
    assert found[4] == pytest.approx(400e-12)
    assert found[5] == pytest.approx(500e-12 - 1e-12)
    assert found[39] == pytest.approx(3900e-12 - 7e-12)


def test_thresholds_need_one_offset_a_tap():
    with pytest.raises(ValueError):
        thresholds([0.0] * 40, [0.0] * 8, [0.0] * 39)


def test_a_later_stop_side_gives_a_negative_offset():
    start = 150e-12 + np.arange(40) * LSB
    assert offset_from_thresholds(start, start + 0.25 * LSB) == pytest.approx(-0.25)
    assert offset_from_thresholds(start, start - 0.5 * LSB) == pytest.approx(0.5)


def test_offset_is_the_mean_over_one_period_in_start_lsb():
    start = 150e-12 + np.arange(40) * 2 * LSB
    stop = start.copy()
    stop[:32] += np.where(np.arange(32) % 2, 1.0, 0.0) * LSB
    stop[32:] += 10 * LSB
    assert offset_from_thresholds(start, stop) == pytest.approx(-0.25)


def test_offset_refuses_short_or_garbled_thresholds():
    start = 150e-12 + np.arange(40) * LSB
    with pytest.raises(ValueError):
        offset_from_thresholds(start[:20], start[:20])
    garbled = start.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        offset_from_thresholds(start, garbled)


# pairs of conversions and the place of a sample in its tap


def test_worst_pair_mean_in_both_orders():
    from achtic.extract import worst_pair_mean
    pairs = [(0, 2), (1, 3)]
    assert worst_pair_mean([0.2, -1.0, 0.4, -0.6], pairs) == pytest.approx(-0.8)
    assert worst_pair_mean([-1.0, 0.2, -0.6, 0.4], pairs) == pytest.approx(-0.8)
    assert worst_pair_mean([1.0, 0.2, 0.6, 0.4], pairs) == pytest.approx(0.8)


def test_pairs_cancel_a_swapped_sign_only_within_a_pair():
    from achtic.extract import worst_pair_mean
    assert worst_pair_mean([32.0, 0.0, -32.0, 0.0], [(0, 2), (1, 3)]) == pytest.approx(0.0)
    assert worst_pair_mean([32.0, 0.0, 0.0, -32.0], [(0, 2), (1, 3)]) == pytest.approx(16.0)


def test_pairs_must_index_each_conversion_once():
    from achtic.extract import worst_pair_mean
    with pytest.raises(ValueError):
        worst_pair_mean([0.0] * 4, [(0, 2), (2, 3)])
    with pytest.raises(ValueError):
        worst_pair_mean([0.0] * 4, [(0, 4)])
    with pytest.raises(ValueError):
        worst_pair_mean([0.0] * 4, [])


def test_place_in_tap():
    from achtic.extract import place_in_tap
    assert place_in_tap(131.25e-12, 100e-12, 162.5e-12) == pytest.approx(0.5)
    assert place_in_tap(110e-12, 100e-12, 200e-12) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        place_in_tap(110e-12, 200e-12, 100e-12)
