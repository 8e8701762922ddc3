"""LSB, DNL, INL and offset of the line from simulated crossing times, thresholds and words.

Tap thresholds are the event times (relative to one clock edge) at which the decoded tap steps from k - 1 to k, so
threshold k equals the time at which the clock edge crosses tap k. Both fits are end-point fits, as in the
specification's linearity rows.
"""

from pathlib import Path

import numpy as np

from achtic.decode import edge_position

HALF_PERIOD_TAPS = 16


def _times(values, name, minimum):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1 or len(times) < minimum:
        raise ValueError(f"{name}: need a list of at least {minimum} values, got shape {times.shape}")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name}: values that are not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: times must rise from each tap to the next")
    return times


def lsb_from_crossings(crossings):
    """Mean tap delay from the times at which one edge crosses taps 0, 1, 2 ..., end point to end point."""
    times = _times(crossings, "tap crossings", 2)
    return (times[-1] - times[0]) / (len(times) - 1)


def dnl(thresholds):
    """DNL of each code between neighbouring thresholds, in LSB of the end-point fit."""
    times = _times(thresholds, "tap thresholds", 3)
    lsb = (times[-1] - times[0]) / (len(times) - 1)
    return np.diff(times) / lsb - 1.0


def inl(thresholds):
    """INL at each threshold against the straight line through the two end thresholds, in LSB."""
    times = _times(thresholds, "tap thresholds", 3)
    lsb = (times[-1] - times[0]) / (len(times) - 1)
    return (times - times[0]) / lsb - np.arange(len(times))


def offset_lsb(start_words, stop_words):
    """Mean of stop tap minus start tap over conversions of a zero interval, in LSB.

    Positive when the stop side decodes later than the start side. The conversions should spread the event phase
    over one LSB, so the mean resolves fractions of a tap. A pair whose taps lie half a period apart or more holds
    different clock edges, which a tap difference cannot resolve, so it is refused.
    """
    start_words = list(start_words)
    stop_words = list(stop_words)
    if not start_words or len(start_words) != len(stop_words):
        raise ValueError(f"offset needs pairs of words, got {len(start_words)} start and {len(stop_words)} stop")
    differences = []
    for start, stop in zip(start_words, stop_words):
        difference = edge_position(stop) - edge_position(start)
        if abs(difference) >= HALF_PERIOD_TAPS:
            raise ValueError(f"start {start} and stop {stop} hold different clock edges")
        differences.append(difference)
    return float(np.mean(differences))


def thresholds(taps, leaves, offsets, per_leaf=5):
    """Event time of each tap's decision: the line crossing less the sampling leaf's arrival and less the
    flip-flop's sampling offset (the time after its leaf before which the tap must cross)."""
    taps, leaves, offsets = list(taps), list(leaves), list(offsets)
    if not taps or not len(taps) == len(offsets) == per_leaf * len(leaves):
        raise ValueError(f"{len(taps)} taps, {len(offsets)} offsets and {len(leaves)} leaves do not make a bank")
    return [tap - leaves[index // per_leaf] - offsets[index] for index, tap in enumerate(taps)]


def offset_from_thresholds(start_thresholds, stop_thresholds, period_taps=32):
    """Start-to-stop offset of a zero interval in LSB of the start side, over one period of thresholds.

    For an event phase spread evenly over the period, the mean of stop tap less start tap is the mean of the
    start thresholds less the stop ones, in LSB: a stop side that decides later decodes fewer taps, so the
    offset is negative."""
    start = _times(start_thresholds, "start thresholds", period_taps + 1)[:period_taps + 1]
    stop = _times(stop_thresholds, "stop thresholds", period_taps + 1)[:period_taps + 1]
    lsb = (start[-1] - start[0]) / period_taps
    return float(np.mean(start[:period_taps] - stop[:period_taps]) / lsb)


def worst(values):
    """Value of largest magnitude, with its sign."""
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise ValueError("worst of no values")
    if not np.all(np.isfinite(array)):
        raise ValueError("worst of values that are not finite")
    return float(array[np.argmax(np.abs(array))])


def worst_dnl(thresholds):
    return worst(dnl(thresholds))


def worst_inl(thresholds):
    return worst(inl(thresholds))


def worst_pair_mean(values, pairs):
    """Mean of each pair of conversions (indices into values), and of those the one of largest magnitude."""
    values = list(values)
    used = [index for pair in pairs for index in pair]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"pairs of two conversions, not {pairs!r}")
    if len(set(used)) != len(used) or min(used) < 0 or max(used) >= len(values):
        raise ValueError(f"pairs {pairs!r} do not index {len(values)} conversions once each")
    return worst([(values[first] + values[second]) / 2 for first, second in pairs])


def place_in_tap(sample, passed, following):
    """Where a sample falls between an edge's crossings of tap i (passed) and tap i + 1, as a share of the tap."""
    if not passed < following:
        raise ValueError(f"crossings out of order: {passed:.4g} s, then {following:.4g} s")
    return (sample - passed) / (following - passed)


def read_numbers(path):
    """Numbers from a text file, whitespace separated; lines starting with '#' are skipped."""
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        for field in text.split():
            try:
                values.append(float(field))
            except ValueError:
                raise ValueError(f"line {number} of {path}: {field!r} is not a number") from None
    if not values:
        raise ValueError(f"{path}: no numbers")
    return np.asarray(values)
