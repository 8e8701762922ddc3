"""Decoding of the sampled thermometer words and of the coarse count.

A word is a string of 40 characters '0' and '1', tap 0 first. A rising clock edge shows as a 1 at tap i and a 0 at
tap i+1, tap 0 being nearest the clock input. A single-tap bubble is removed with a majority of three over each tap
and its two neighbours (the end taps are kept as sampled), the same filter that trim_search applies.

Time convention. An event is placed at t = n * Tclk + i * LSB, where n counts the rising edges of clk_count up to the
edge that the word holds and i is the tap of that edge's rising transition, so an interval is

    T = t_stop - t_start = (n_stop - n_start) * Tclk + (i_stop - i_start) * LSB,

positive when stop comes after start. Delays common to start and stop drop out of T.
"""

from pathlib import Path

import numpy as np

TAPS = 40
TRIM_WINDOW = 8
TRIM_PERIOD_TAPS = 32
TCLK = 2e-9
LSB = 62.5e-12

# A half period of the clock spans 16 taps at the trimmed code, 13 to 20 across the trim range. Runs outside these
# bounds (end runs are cut by the line and may be shorter) cannot come from a clock snapshot.
RUN_MIN = 8
RUN_MAX = 24


class WordError(ValueError):
    """A sampled word that cannot be decoded."""

    def __init__(self, word, reason):
        super().__init__(f"word {word!r}: {reason}")
        self.word = word
        self.reason = reason


def parse_word(word):
    if not isinstance(word, str):
        raise WordError(word, "not a string")
    if len(word) != TAPS:
        raise WordError(word, f"{len(word)} characters, expected {TAPS}")
    if set(word) - {"0", "1"}:
        raise WordError(word, "characters other than 0 and 1")
    return np.frombuffer(word.encode("ascii"), dtype=np.uint8) - ord("0")


def filter_bubbles(bits):
    bits = np.asarray(bits, dtype=np.uint8)
    filtered = bits.copy()
    filtered[1:-1] = (bits[:-2] + bits[1:-1] + bits[2:]) >= 2
    return filtered


def _runs(bits):
    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    bounds = np.concatenate(([0], changes, [len(bits)]))
    return np.diff(bounds)


def _snapshot(word):
    """Filtered bits of a word that passes the snapshot checks."""
    bits = filter_bubbles(parse_word(word))
    runs = _runs(bits)
    if len(runs) == 1:
        raise WordError(word, "no transition")
    interior = runs[1:-1]
    if np.any(interior < RUN_MIN) or np.any(runs > RUN_MAX):
        raise WordError(word, f"run lengths {runs.tolist()} after the bubble filter cannot be a clock snapshot")
    return bits


def _rising(bits):
    return np.flatnonzero((bits[:-1] == 1) & (bits[1:] == 0))


def edge_position(word):
    """Tap of the most recent rising clock edge: the smallest i with a 1 at tap i and a 0 at tap i+1."""
    rising = _rising(_snapshot(word))
    if len(rising) == 0:
        raise WordError(word, "no rising transition")
    return int(rising[0])


def trim_count(word):
    """Taps from the first rising transition in taps 0 to 7 to the next one.

    None means that no second transition lies on the line, so the period spans more than 32 taps.
    """
    rising = _rising(_snapshot(word))
    first = rising[rising < TRIM_WINDOW]
    if len(first) == 0:
        raise WordError(word, f"no rising transition in taps 0 to {TRIM_WINDOW - 1}")
    later = rising[rising > first[0]]
    if len(later) == 0:
        return None
    return int(later[0] - first[0])


def trim_keeps(word):
    count = trim_count(word)
    return count is not None and count <= TRIM_PERIOD_TAPS


def coarse_count(tap, rising_capture, falling_capture):
    """Count n of the edge held in the word, from the two captures of clk_count after the event.

    The rising-edge capture is the count just before the first rising edge after the event, the falling-edge capture
    the count at the first falling edge after it. Each tap range takes the capture made half a period away from the
    edge that it could confuse.
    """
    if not 0 <= tap < TAPS:
        raise ValueError(f"tap {tap} outside 0 to {TAPS - 1}")
    if tap < 8:
        return int(falling_capture)
    if tap < 24:
        return int(rising_capture)
    # A rising edge of clk_count comes between the event and the falling edge that made this capture
    return int(falling_capture) - 1


def event_time(word, rising_capture, falling_capture, tclk=TCLK, lsb=LSB):
    tap = edge_position(word)
    return coarse_count(tap, rising_capture, falling_capture) * tclk + tap * lsb


def interval(start_word, start_rising, start_falling, stop_word, stop_rising, stop_falling, tclk=TCLK, lsb=LSB):
    """Start-to-stop interval in seconds, positive when stop comes after start."""
    start = event_time(start_word, start_rising, start_falling, tclk, lsb)
    stop = event_time(stop_word, stop_rising, stop_falling, tclk, lsb)
    return stop - start


def read_words(path):
    """Words from a text file, one a line; blank lines and lines starting with '#' are skipped."""
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            parse_word(text)
        except WordError as error:
            raise WordError(text, f"line {number} of {path}: {error.reason}") from None
        words.append(text)
    if not words:
        raise ValueError(f"{path}: no words")
    return words
