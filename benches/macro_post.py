"""macro: figures of the trim search and the conversions from the waveforms that macro.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import counter, decode, extract, search, waves  # noqa: E402

TAPS_SAVED = 9
EDGES = ["clk_ref", "clk_search", "start_trim", "start", "stop", "clk_count", "ev_start", "ev_stop", "busy",
         "launch", "witness", "done", "error", "saturated", "tw"] + [f"tap{i}" for i in range(TAPS_SAVED)] + \
    ["tap39", "sck0", "gated"]
WORDS = [f"code{bit}" for bit in (4, 3, 2, 1, 0)] + [f"events{bit}" for bit in range(9, -1, -1)] + \
    [f"ts{i}" for i in range(40)] + [f"tp{i}" for i in range(40)]

SEARCH_PERIOD = 8e-9
NOMINAL_LSB = 62.5e-12
APPLIED = 1.3e-9
# each word is read before its own bank's next event; in the sign-off run at ss_1v08_m40 a bit still moved
# 1.98 ns after its pin, 0.90 ns after its event
READ_AFTER = 2.4e-9
# slots of macro.sp: k and k + 2 of each pair differ by half a nominal LSB of phase
PAIRS = [(0, 2), (1, 3), (4, 6), (5, 7), (8, 10), (9, 11), (12, 14), (13, 15)]
CONVERSIONS = 16


def word(words, prefix, when, vdd):
    return "".join(str(waves.bit_at(*words[f"{prefix}{i}"], when, vdd)) for i in range(40))


def code_at(words, when, vdd):
    return sum(waves.bit_at(*words[f"code{bit}"], when, vdd) << bit for bit in range(5))


def tap_delays(edges, vdd):
    """Mean tap delay for each rising clock edge, from its crossings of taps 1 and 39.

    Every stage inverts, so odd taps carry the clock's own polarity; two odd taps also hold equal numbers of rising
    and falling stage delays between them.
    """
    first = waves.crossings(*edges["tap1"], vdd / 2)
    last = waves.crossings(*edges["tap39"], vdd / 2)
    times, delays = [], []
    for start in first:
        match = last[(last > start + 1.5e-9) & (last < start + 3.3e-9)]
        if len(match) == 1:
            times.append(start)
            delays.append((match[0] - start) / 38)
    return np.array(times), np.array(delays)


def last_change(words, prefix, begin, end, vdd):
    """Time of the last crossing of any bit of a word between begin and end, or begin when none moved."""
    latest = begin
    for index in range(40):
        time, value = words[f"{prefix}{index}"]
        for direction in ("rise", "fall"):
            found = waves.crossings(time, value, vdd / 2, direction)
            found = found[(found > begin) & (found < end)]
            if len(found):
                latest = max(latest, float(found[-1]))
    return latest


def first_transition_place(edges, word_text, sample, vdd):
    """Tap of the trim word's first rising transition and where the start leaf sampled within it."""
    tap = decode.edge_position(word_text)
    if tap + 1 >= TAPS_SAVED:
        return tap, float("nan")
    # the rising clock edge falls at even taps and rises at odd ones
    crossed = []
    for index in (tap, tap + 1):
        direction = "rise" if index % 2 else "fall"
        times = waves.crossings(*edges[f"tap{index}"], vdd / 2, direction)
        before = times[times < sample + 1e-9]
        crossed.append(before)
    here = crossed[0][crossed[0] < sample]
    if not len(here):
        return tap, float("nan")
    passed = here[-1]
    following = crossed[1][crossed[1] > passed]
    if not len(following):
        return tap, float("nan")
    return tap, extract.place_in_tap(sample, passed, following[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    edges = waves.read_wrdata(folder / "macro_edges.txt", EDGES)
    words = waves.read_wrdata(folder / "macro_words.txt", WORDS)
    half = vdd / 2

    # search schedule
    trim_request = waves.crossings(*edges["start_trim"], half)[0]
    search_edges = waves.crossings(*edges["clk_search"], half)
    first_edge = search_edges[search_edges > trim_request][0]
    done_rise = waves.crossings(*edges["done"], half)
    if len(done_rise) == 0:
        raise SystemExit("done never rose")
    print(f"done_cycle = {int(np.ceil((done_rise[0] - first_edge) / SEARCH_PERIOD)) + 1}")

    conversions = waves.crossings(*edges["start"], half)
    if len(conversions) != CONVERSIONS:
        raise SystemExit(f"expected {CONVERSIONS} conversions, found {len(conversions)}")
    conversions_from = conversions[0]

    # LSB by clock edge, and the cycle from which it stays within 0.5 % of its final value
    times, delays = tap_delays(edges, vdd)
    final = delays[times > conversions_from]
    if len(final) < 4:
        raise SystemExit("too few clock edges crossed the line after the search")
    lsb = float(np.mean(final))
    outside = times[(np.abs(delays - lsb) > 0.005 * lsb) & (times < conversions_from)]
    settled = max(outside[-1] if len(outside) else first_edge, done_rise[0])
    print(f"lsb_ps = {lsb * 1e12:.3f}")

    # flags and code after the search
    code = code_at(words, conversions_from, vdd)
    error = waves.bit_at(*edges["error"], conversions_from, vdd)
    saturated = waves.bit_at(*edges["saturated"], conversions_from, vdd)
    print(f"code = {code}")
    print(f"error = {error}")
    print(f"saturated = {saturated}")

    # logic events, launch widths, gated pulses per launch
    clock_changes = len(waves.crossings(*edges["clk_search"], half, "rise")) + \
        len(waves.crossings(*edges["clk_search"], half, "fall"))
    end = words["events0"][0][-1]
    events = sum(waves.bit_at(*words[f"events{bit}"], end, vdd) << bit for bit in range(10))
    print(f"clock_events_per_edge = {events / clock_changes:.3f}")
    launch_up = waves.crossings(*edges["launch"], half, "rise")
    launch_down = waves.crossings(*edges["launch"], half, "fall")
    widths = [down - up for up, down in zip(launch_up, launch_down)]
    gated = waves.crossings(*edges["gated"], half, "rise")
    pulses = [int(np.count_nonzero((gated > up) & (gated < up + SEARCH_PERIOD))) for up in launch_up]
    print(f"launch_count = {len(launch_up)}")
    print(f"launch_width_min_ns = {min(widths) * 1e9:.3f}")
    print(f"launch_width_max_ns = {max(widths) * 1e9:.3f}")
    print(f"gated_pulses_min = {min(pulses)}")
    print(f"gated_pulses_max = {max(pulses)}")

    # trim words as the logic read them, one search cycle after each launch
    samples = waves.crossings(*edges["sck0"], half, "rise")
    counts, steady, places = {}, [], []
    for up in launch_up:
        read = up + SEARCH_PERIOD
        trial = code_at(words, up, vdd)
        trim_word = word(words, "ts", read - 0.1e-9, vdd)
        counts[trial] = decode.trim_count(trim_word)
        steady.append(read - last_change(words, "ts", up, read, vdd))
        sample = samples[(samples > up) & (samples < read)]
        tap, place = first_transition_place(edges, trim_word, sample[0], vdd) if len(sample) else (None, np.nan)
        places.append(place)
        print(f"* trial {trial:2d} word {trim_word} count {counts[trial]} first transition at tap {tap}, "
              f"{place:.2f} of the tap")
    print(f"word_steady_min_ns = {min(steady) * 1e9:.3f}")
    if np.all(np.isfinite(places)):
        print(f"first_transition_place_min = {min(places):.3f}")
        print(f"first_transition_place_max = {max(places):.3f}")

    # a search counts only where it converged on the 32-tap criterion
    converged = bool(done_rise[0] < conversions_from and not error and not saturated
                     and search.meets_criterion(counts, code))
    print(f"converged = {int(converged)}")
    if converged:
        print(f"trim_cycles = {int(np.ceil((settled - first_edge) / SEARCH_PERIOD)) + 1}")

    # conversions
    count_rise = waves.crossings(*edges["clk_count"], half, "rise")
    count_fall = waves.crossings(*edges["clk_count"], half, "fall")
    ev_start = waves.crossings(*edges["ev_start"], half)
    ev_stop = waves.crossings(*edges["ev_stop"], half)
    nominal, own, codes = [], [], []
    for start in conversions:
        stop = start + APPLIED
        event_start = ev_start[(ev_start > start) & (ev_start < start + READ_AFTER)][0]
        event_stop = ev_stop[(ev_stop > stop) & (ev_stop < stop + READ_AFTER)][0]
        start_word = word(words, "ts", start + READ_AFTER, vdd)
        stop_word = word(words, "tp", stop + READ_AFTER, vdd)
        start_captures = counter.captures(count_rise, count_fall, event_start)
        stop_captures = counter.captures(count_rise, count_fall, event_stop)
        measured = decode.interval(start_word, *start_captures, stop_word, *stop_captures, lsb=NOMINAL_LSB)
        nominal.append((measured - APPLIED) / NOMINAL_LSB)
        measured = decode.interval(start_word, *start_captures, stop_word, *stop_captures, lsb=lsb)
        own.append((measured - APPLIED) / lsb)
        codes.append(code_at(words, start, vdd))
        print(f"* conversion at {start * 1e9:.4f} ns: start {start_word} tap {decode.edge_position(start_word)} "
              f"captures {start_captures}; stop {stop_word} tap {decode.edge_position(stop_word)} "
              f"captures {stop_captures}; error {nominal[-1]:+.3f} LSB nominal, {own[-1]:+.3f} LSB own")
    print(f"conversion_code_min = {min(codes)}")
    print(f"conversion_code_max = {max(codes)}")
    print(f"conversion_error_max_lsb = {max(abs(value) for value in nominal):.3f}")

    # each pair spans one LSB of phase; the rows take the pair mean of largest magnitude
    print(f"interval_error_lsb = {extract.worst_pair_mean(nominal, PAIRS):.4f}")
    print(f"interval_error_own_lsb = {extract.worst_pair_mean(own, PAIRS):.4f}")


if __name__ == "__main__":
    main()
