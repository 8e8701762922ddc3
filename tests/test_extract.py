from pathlib import Path

import numpy as np
import pytest

from achtic.decode import WordError
from achtic.extract import (
    dnl,
    inl,
    lsb_from_crossings,
    offset_lsb,
    read_numbers,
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
