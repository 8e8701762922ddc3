from pathlib import Path

import pytest

from achtic.decode import (
    LSB,
    TCLK,
    WordError,
    coarse_count,
    edge_position,
    event_time,
    filter_bubbles,
    interval,
    parse_word,
    read_words,
    trim_count,
    trim_keeps,
)

CASES = Path(__file__).parent / "cases"


def runs(*pieces):
    word = "".join(value * length for value, length in pieces)
    assert len(word) == 40
    return word


def snapshot(rising_tap, period_taps=32):
    """Word of a clock whose most recent rising edge has just passed tap rising_tap."""
    return "".join("1" if (rising_tap - tap) % period_taps < period_taps / 2 else "0" for tap in range(40))


def with_bubble(word, tap):
    flipped = "1" if word[tap] == "0" else "0"
    return word[:tap] + flipped + word[tap + 1:]


# Parsing


@pytest.mark.parametrize("word", ["1" * 20 + "0" * 19, "1" * 20 + "0" * 21, ""])
def test_wrong_length_fails(word):
    with pytest.raises(WordError, match="characters, expected 40"):
        parse_word(word)


@pytest.mark.parametrize("bad", ["2", "x", " ", "-"])
def test_foreign_characters_fail(bad):
    word = "1" * 10 + bad + "0" * 29
    with pytest.raises(WordError) as caught:
        parse_word(word)
    assert word in str(caught.value)


def test_non_string_fails():
    with pytest.raises(WordError):
        parse_word(list("1" * 20 + "0" * 20))


# Bubble filter


def test_filter_removes_single_bubbles_and_keeps_ends():
    word = runs(("0", 1), ("1", 9), ("0", 1), ("1", 9), ("0", 5), ("1", 1), ("0", 14))
    filtered = "".join(str(bit) for bit in filter_bubbles(parse_word(word)))
    assert filtered == runs(("0", 1), ("1", 19), ("0", 20))


# Edge position


@pytest.mark.parametrize(
    "word, tap",
    [
        (runs(("1", 6), ("0", 16), ("1", 16), ("0", 2)), 5),
        (runs(("0", 11), ("1", 16), ("0", 13)), 26),
        (runs(("1", 1), ("0", 16), ("1", 16), ("0", 7)), 0),
        (runs(("0", 16), ("1", 16), ("0", 8)), 31),
        (runs(("0", 23), ("1", 16), ("0", 1)), 38),
    ],
)
def test_edge_position_known_answers(word, tap):
    assert edge_position(word) == tap


def test_edge_position_takes_most_recent_edge():
    # Rising transitions at taps 2 and 34: the edge at tap 2 entered the line last
    assert edge_position(snapshot(2)) == 2


def test_falling_edge_is_not_taken_for_rising():
    # Falling transition at tap 5, rising at tap 21
    word = runs(("0", 6), ("1", 16), ("0", 16), ("1", 2))
    assert edge_position(word) == 21


def test_inverted_word_moves_edge_by_half_period():
    word = snapshot(5)
    inverted = "".join("1" if bit == "0" else "0" for bit in word)
    assert edge_position(word) == 5
    assert edge_position(inverted) == 21


def test_falling_edge_alone_fails():
    with pytest.raises(WordError, match="no rising transition"):
        edge_position(runs(("0", 17), ("1", 23)))


@pytest.mark.parametrize("tap", [2, 9, 15, 22, 30, 36])
def test_single_bubble_is_filtered(tap):
    word = snapshot(12)
    assert edge_position(with_bubble(word, tap)) == 12


def test_bubbles_in_several_runs():
    word = with_bubble(with_bubble(with_bubble(snapshot(20), 8), 14), 30)
    assert edge_position(word) == 20


def test_bubble_beside_the_edge_resolves_by_majority():
    # 1 1 1 1 1 0 1 0 0 ...: the majority of three gives ones to tap 5, zeros from tap 6
    word = runs(("1", 5), ("0", 1), ("1", 1), ("0", 16), ("1", 16), ("0", 1))
    assert edge_position(word) == 5


@pytest.mark.parametrize(
    "word, reason",
    [
        ("0" * 40, "no transition"),
        ("1" * 40, "no transition"),
        ("10" * 20, "cannot be a clock snapshot"),
        (runs(("1", 6), ("0", 7), ("1", 2), ("0", 7), ("1", 16), ("0", 2)), "cannot be a clock snapshot"),
        (runs(("1", 30), ("0", 10)), "cannot be a clock snapshot"),
        (runs(("1", 3), ("0", 4), ("1", 4), ("0", 16), ("1", 13)), "cannot be a clock snapshot"),
        ("1100101110001101000111100101101110010100", "cannot be a clock snapshot"),
    ],
)
def test_garbled_words_fail(word, reason):
    with pytest.raises(WordError, match=reason) as caught:
        edge_position(word)
    assert word in str(caught.value)


# Trim count


def test_trim_count_of_32_taps_keeps_the_bit():
    word = runs(("1", 4), ("0", 16), ("1", 16), ("0", 4))
    assert trim_count(word) == 32
    assert trim_keeps(word)


def test_trim_count_of_33_taps_drops_the_bit():
    word = runs(("1", 4), ("0", 16), ("1", 17), ("0", 3))
    assert trim_count(word) == 33
    assert not trim_keeps(word)


def test_trim_count_of_a_fast_line():
    word = runs(("1", 4), ("0", 14), ("1", 14), ("0", 8))
    assert trim_count(word) == 28
    assert trim_keeps(word)


def test_no_second_transition_drops_the_bit():
    word = runs(("1", 4), ("0", 18), ("1", 18))
    assert trim_count(word) is None
    assert not trim_keeps(word)


def test_first_transition_at_tap_7_is_accepted():
    word = runs(("1", 8), ("0", 16), ("1", 16))
    assert trim_count(word) is None
    word = snapshot(7, 30)
    assert trim_count(word) == 30


def test_first_transition_at_tap_8_fails():
    with pytest.raises(WordError, match="no rising transition in taps 0 to 7"):
        trim_count(runs(("1", 9), ("0", 16), ("1", 15)))


def test_reversed_edge_in_the_trim_window_fails():
    # Falling transition at tap 3, rising at tap 19
    with pytest.raises(WordError, match="no rising transition in taps 0 to 7"):
        trim_count(runs(("0", 4), ("1", 16), ("0", 16), ("1", 4)))


@pytest.mark.parametrize("tap", [1, 10, 12, 25, 28])
def test_trim_count_ignores_single_bubbles(tap):
    word = runs(("1", 4), ("0", 16), ("1", 17), ("0", 3))
    assert trim_count(with_bubble(word, tap)) == 33


# Coarse count


@pytest.mark.parametrize(
    "tap, expected",
    [(0, 200), (7, 200), (8, 100), (23, 100), (24, 199), (31, 199), (32, 199), (39, 199)],
)
def test_capture_choice_at_the_boundaries(tap, expected):
    assert coarse_count(tap, rising_capture=100, falling_capture=200) == expected


@pytest.mark.parametrize("tap", [-1, 40])
def test_capture_of_a_tap_off_the_line_fails(tap):
    with pytest.raises(ValueError):
        coarse_count(tap, 0, 0)


def counter_captures(event, tclk=TCLK):
    """Captures of a counter that adds one at each rising edge of clk_count (edges at k * tclk)."""
    edges_before = int(event // tclk)
    rising = edges_before
    falling = edges_before if event - edges_before * tclk < tclk / 2 else edges_before + 1
    return rising, falling


@pytest.mark.parametrize("tap", [0, 7, 8, 15, 16, 23, 24, 31])
def test_coarse_count_recovers_the_edge_on_a_trimmed_line(tap):
    edge = 57
    event = edge * TCLK + (tap + 0.5) * LSB
    rising, falling = counter_captures(event)
    assert coarse_count(tap, rising, falling) == edge


def test_tap_32_on_a_slow_line():
    # 36 taps a period: tap 32 lies 1.78 ns after its edge, past the falling edge
    lsb = TCLK / 36
    word = snapshot(32, 36)
    assert edge_position(word) == 32
    event = 12 * TCLK + 32.5 * lsb
    rising, falling = counter_captures(event)
    assert (rising, falling) == (12, 13)
    assert coarse_count(32, rising, falling) == 12


def test_event_just_after_a_clock_edge():
    # The counter may take an event 1 ps after edge 57 as coming before that edge, so its rising capture can read 56.
    # Taps 0 to 7 use the falling capture.
    word = snapshot(0)
    assert edge_position(word) == 0
    event = 57 * TCLK + 1e-12
    rising, falling = counter_captures(event)
    assert falling == 57
    assert coarse_count(0, rising_capture=56, falling_capture=falling) == 57
    assert event_time(word, 56, falling) == pytest.approx(57 * TCLK, abs=1e-15)


# Interval


def test_interval_on_one_clock_edge():
    start = runs(("1", 6), ("0", 16), ("1", 16), ("0", 2))
    stop = runs(("0", 11), ("1", 16), ("0", 13))
    assert interval(start, 41, 40, stop, 40, 41) == pytest.approx(21 * 62.5e-12, rel=1e-9)
    assert interval(stop, 40, 41, start, 41, 40) == pytest.approx(-21 * 62.5e-12, rel=1e-9)


def test_interval_across_clock_edges():
    # Start at tap 30 of edge 10, stop at tap 2 of edge 12: 2 * 2 ns - 28 * 62.5 ps
    start = snapshot(30)
    stop = snapshot(2)
    assert interval(start, 10, 11, stop, 12, 12) == pytest.approx(2.25e-9, rel=1e-9)


def test_interval_with_other_clock_and_lsb():
    start = snapshot(4)
    stop = snapshot(12)
    assert interval(start, 0, 3, stop, 5, 9, tclk=4e-9, lsb=0.125e-9) == pytest.approx(9e-9, rel=1e-9)


def test_interval_of_garbled_word_fails():
    with pytest.raises(WordError):
        interval(snapshot(4), 0, 3, "10" * 20, 5, 9)


# Input files


def test_read_words_from_file():
    words = read_words(CASES / "words_conversion.txt")
    assert [edge_position(word) for word in words] == [5, 26, 5, 26]


def test_garbled_word_file_fails():
    with pytest.raises(WordError, match="line 4") as caught:
        read_words(CASES / "words_garbled.txt")
    assert "000000000001111111111111111000000000000'" in str(caught.value)


def test_missing_word_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_words(tmp_path / "absent.txt")


def test_empty_word_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing\n")
    with pytest.raises(ValueError, match="no words"):
        read_words(path)
