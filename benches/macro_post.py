"""macro: figures of the trim search and the conversions from the waveforms that macro.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import counter, decode, waves  # noqa: E402

EDGES = ["clk_ref", "clk_search", "start_trim", "start", "stop", "clk_count", "ev_start", "ev_stop", "busy",
         "launch", "witness", "done", "error", "saturated", "tw", "tap1", "tap39", "gated"]
WORDS = [f"code{bit}" for bit in (4, 3, 2, 1, 0)] + [f"events{bit}" for bit in range(9, -1, -1)] + [f"ts{i}" for i in range(40)] + [f"tp{i}" for i in range(40)]

SEARCH_PERIOD = 8e-9
NOMINAL_LSB = 62.5e-12
APPLIED = 1.3e-9
# each word is read before its own bank's next event (4 ns on); at ss_1v08_m40 a bit still moves 1.4 ns after its event
READ_AFTER = 2.4e-9
CONVERSIONS_FROM = 300e-9
PAIR = 2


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
    done_cycle = (done_rise[0] - first_edge) / SEARCH_PERIOD
    print(f"done_cycle = {int(np.ceil(done_cycle))}")

    # LSB by clock edge, and the cycle from which it stays within 0.5 % of its final value
    times, delays = tap_delays(edges, vdd)
    final = delays[times > CONVERSIONS_FROM]
    if len(final) < 4:
        raise SystemExit("too few clock edges crossed the line after the search")
    lsb = float(np.mean(final))
    outside = times[(np.abs(delays - lsb) > 0.005 * lsb) & (times < CONVERSIONS_FROM)]
    settled = max(outside[-1] if len(outside) else first_edge, done_rise[0])
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"trim_cycles = {int(np.ceil((settled - first_edge) / SEARCH_PERIOD))}")

    # flags and code after the search
    conversions = waves.crossings(*edges["start"], half)
    conversions = conversions[conversions > CONVERSIONS_FROM]
    code = code_at(words, conversions[0], vdd)
    error = waves.bit_at(*edges["error"], conversions[0], vdd)
    saturated = waves.bit_at(*edges["saturated"], conversions[0], vdd)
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

    # trim-mode word of the last bit, read one search cycle after its launch
    last_word = word(words, "ts", launch_up[-1] + SEARCH_PERIOD - 0.2e-9, vdd)
    print(f"* trim word {last_word} count {decode.trim_count(last_word)}")

    # conversions
    count_rise = waves.crossings(*edges["clk_count"], half, "rise")
    count_fall = waves.crossings(*edges["clk_count"], half, "fall")
    ev_start = waves.crossings(*edges["ev_start"], half)
    ev_stop = waves.crossings(*edges["ev_stop"], half)
    errors, codes = [], []
    for start in conversions:
        stop = start + APPLIED
        event_start = ev_start[(ev_start > start) & (ev_start < start + READ_AFTER)][0]
        event_stop = ev_stop[(ev_stop > stop) & (ev_stop < stop + READ_AFTER)][0]
        start_word = word(words, "ts", start + READ_AFTER, vdd)
        stop_word = word(words, "tp", stop + READ_AFTER, vdd)
        start_captures = counter.captures(count_rise, count_fall, event_start)
        stop_captures = counter.captures(count_rise, count_fall, event_stop)
        measured = decode.interval(start_word, *start_captures, stop_word, *stop_captures, lsb=NOMINAL_LSB)
        errors.append((measured - APPLIED) / NOMINAL_LSB)
        codes.append(code_at(words, start, vdd))
        print(f"* conversion at {start * 1e9:.4f} ns: start {start_word} tap {decode.edge_position(start_word)} "
              f"captures {start_captures}; stop {stop_word} tap {decode.edge_position(stop_word)} "
              f"captures {stop_captures}; error {errors[-1]:+.3f} LSB")
    print(f"conversion_code_min = {min(codes)}")
    print(f"conversion_code_max = {max(codes)}")
    print(f"conversion_error_max_lsb = {max(abs(value) for value in errors):.3f}")

    # each pair spans one LSB of phase; the row takes the pair mean of largest magnitude
    means = [float(np.mean(errors[index:index + PAIR])) for index in range(0, len(errors), PAIR)]
    worst = max(means, key=abs)
    print(f"interval_error_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
