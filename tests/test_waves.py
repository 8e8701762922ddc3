from pathlib import Path

import numpy as np
import pytest

from achtic.waves import WaveError, bit_at, crossings, level_at, read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["clk_count", "ev_start"]


def ramp(direction="rise"):
    """0 to 1.2 V over 1 ns in 100 ps steps, or back down."""
    time = np.arange(11) * 1e-10
    value = np.linspace(0.0, 1.2, 11)
    return time, value if direction == "rise" else value[::-1]


def sine():
    """Two periods of 0.6 - 0.6 cos, 2.4 ns a period, sampled every 200 ps."""
    time = np.arange(25) * 0.2e-9
    return time, 0.6 - 0.6 * np.cos(2 * np.pi * time / 2.4e-9)


# Reading wrdata files


def test_read_two_vectors():
    vectors = read_wrdata(CASES / "wrdata_two_vectors.txt", NAMES)
    assert list(vectors) == NAMES
    time, value = vectors["clk_count"]
    assert time == pytest.approx([0.0, 1e-10, 2e-10, 3e-10, 4e-10], abs=1e-20)
    assert value == pytest.approx([0.0, 0.3, 0.9, 1.2, 1.2])
    assert crossings(*vectors["clk_count"], 0.6, "rise") == pytest.approx([150e-12], abs=1e-15)
    assert crossings(*vectors["ev_start"], 0.6, "fall") == pytest.approx([275e-12], abs=1e-15)
    assert len(crossings(*vectors["ev_start"], 0.6, "rise")) == 0


@pytest.mark.parametrize("names", [["clk_count"], ["clk_count", "ev_start", "ev_stop"]])
def test_wrong_vector_count_fails(names):
    with pytest.raises(WaveError, match="columns"):
        read_wrdata(CASES / "wrdata_two_vectors.txt", names)


@pytest.mark.parametrize(
    "case, reason",
    [
        ("wrdata_short_row.txt", "not a wrdata table"),
        ("wrdata_text_field.txt", "not a wrdata table"),
        ("wrdata_time_backwards.txt", "time runs backwards"),
        ("wrdata_nan.txt", "not numbers"),
    ],
)
def test_garbled_wrdata_fails(case, reason):
    with pytest.raises(WaveError, match=reason):
        read_wrdata(CASES / case, NAMES)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WaveError, match="no such waveform file"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", " 0.0 0.0 0.0 1.2\n"])
def test_wrdata_without_two_rows_fails(tmp_path, text):
    path = tmp_path / "short.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_wrdata(path, NAMES)


# Crossings


def test_crossings_of_a_ramp():
    assert crossings(*ramp("rise"), 0.45, "rise") == pytest.approx([375e-12], abs=1e-15)
    assert crossings(*ramp("fall"), 0.45, "fall") == pytest.approx([625e-12], abs=1e-15)
    assert len(crossings(*ramp("rise"), 0.45, "fall")) == 0
    assert len(crossings(*ramp("fall"), 0.45, "rise")) == 0


def test_crossings_of_a_sampled_sine():
    # Level 0.45 V lies halfway between the samples at 0.3 V and 0.6 V
    assert crossings(*sine(), 0.45, "rise") == pytest.approx([0.5e-9, 2.9e-9], abs=1e-15)
    assert crossings(*sine(), 0.45, "fall") == pytest.approx([1.9e-9, 4.3e-9], abs=1e-15)


def test_crossing_interpolates_in_time_on_an_uneven_grid():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    value = np.array([0.0, 0.4, 1.2, 1.2])
    assert crossings(time, value, 0.6, "rise") == pytest.approx([1.5e-9], abs=1e-15)
    assert crossings(time, value[::-1], 0.6, "fall") == pytest.approx([2.5e-9], abs=1e-15)


def test_sample_on_the_level_counts_once():
    time = np.array([0.0, 1e-9, 2e-9])
    assert crossings(time, [0.0, 0.6, 1.2], 0.6, "rise") == pytest.approx([1e-9], abs=1e-15)
    assert crossings(time, [1.2, 0.6, 0.0], 0.6, "fall") == pytest.approx([1e-9], abs=1e-15)


def test_default_direction_is_rise():
    assert crossings(*sine(), 0.45) == pytest.approx([0.5e-9, 2.9e-9], abs=1e-15)


@pytest.mark.parametrize("direction", ["both", "Rise", "falling", ""])
def test_bad_direction_fails(direction):
    with pytest.raises(ValueError, match="direction"):
        crossings(*ramp(), 0.6, direction)


# Levels and bits


def test_level_between_samples():
    assert level_at(*ramp(), 250e-12) == pytest.approx(0.3, abs=1e-12)
    assert level_at(*ramp("fall"), 250e-12) == pytest.approx(0.9, abs=1e-12)
    assert level_at(*ramp(), 0.0) == pytest.approx(0.0, abs=1e-12)
    assert level_at(*ramp(), 1e-9) == pytest.approx(1.2, abs=1e-12)


@pytest.mark.parametrize("when", [-1e-12, 1.001e-9])
def test_level_outside_the_record_fails(when):
    with pytest.raises(WaveError, match="outside the record"):
        level_at(*ramp(), when)


def flat(level):
    return np.array([0.0, 1e-9]), np.array([level, level])


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_bits_at_the_rail_bounds(vdd):
    assert bit_at(*flat(0.1 * vdd), 0.5e-9, vdd) == 0
    assert bit_at(*flat(0.9 * vdd), 0.5e-9, vdd) == 1


@pytest.mark.parametrize("level, bit", [(-0.05, 0), (0.0, 0), (1.2, 1), (1.3, 1)])
def test_bits_at_and_past_the_rails(level, bit):
    assert bit_at(*flat(level), 0.5e-9, 1.2) == bit


@pytest.mark.parametrize("level", [0.13, 0.6, 1.07])
def test_mid_rail_bit_fails(level):
    with pytest.raises(WaveError, match="no valid logic level"):
        bit_at(*flat(level), 0.5e-9, 1.2)


def test_bit_follows_the_time():
    assert bit_at(*ramp(), 50e-12, 1.2) == 0
    assert bit_at(*ramp(), 950e-12, 1.2) == 1
    assert bit_at(*ramp("fall"), 50e-12, 1.2) == 1
    with pytest.raises(WaveError):
        bit_at(*ramp(), 500e-12, 1.2)
    with pytest.raises(WaveError):
        bit_at(*ramp(), 2e-9, 1.2)
