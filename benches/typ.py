"""typ: the whole macro trimmed by a short search, then one conversion of 1.3 ns with both words decoded."""

import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import counter, decode, extract, search, waves  # noqa: E402

APPLIED = 1.3e-9
NOMINAL_LSB = 62.5e-12
TIMED_EDGE = 2
EDGES = ["clk_count", "ev_start", "ev_stop"]

# Start fires 1.55 ns after the clock's edge at 2 ns, so the start word holds that edge near tap 21 and the stop
# word the edge at 4 ns near tap 10, both well inside the line. The words are read 1.5 ns after stop and compared
# with a read 0.25 ns earlier. The run ends after the first clk_count rise that follows ev_stop (0.8 ns after a
# clock edge at typical), which the counter needs for its rising-edge capture.
START_NS = 3.55
READ_AFTER_NS = 1.5
SETTLE_CHECK_NS = 0.25
STOP_NS = 7.0


class ConversionError(ValueError):
    pass


def conversion_deck(header, netlist, code, vdd):
    stop_ns = START_NS + APPLIED * 1e9
    read_ns = stop_ns + READ_AFTER_NS
    sources = f"""vbusy busy 0 0
vlaunch launch 0 0
vstart start_source 0 pwl(0 0 {START_NS:.4f}n 0 {START_NS + 0.05:.4f}n {{vdd}})
rstart start_source start 50
vstop stop_source 0 pwl(0 0 {stop_ns:.4f}n 0 {stop_ns + 0.05:.4f}n {{vdd}})
rstop stop_source stop 50"""

    # the clock's rising edge falls at even taps
    measures = [f"meas tran line_{index} when v(xdut.tap{index})={vdd / 2:.6g} "
                f"{'rise' if index % 2 else 'fall'}={TIMED_EDGE}" for index in range(search.TAPS)]
    for prefix, bank in (("start", "ts"), ("stop", "tp")):
        for index in range(search.TAPS):
            measures.append(f"meas tran {prefix}_{index} find v({bank}{index}) at={read_ns:.4f}n")
            measures.append(f"meas tran {prefix}_early_{index} find v({bank}{index}) "
                            f"at={read_ns - SETTLE_CHECK_NS:.4f}n")
    measures.append("wrdata typ_edges.txt " + " ".join(EDGES))

    saves = " ".join([f"ts{index} tp{index} xdut.tap{index}" for index in range(search.TAPS)] + EDGES)
    return search._macro_deck(f"typ: one conversion of 1.3 ns at code {code}", header, netlist, code, vdd, sources,
                              measures, saves, STOP_NS)


def word_from(values, prefix, vdd):
    """A word of 40 bits, tap 0 first, from the measures prefix_0 to prefix_39; a level more than 10 % of the
    supply from either rail is no bit."""
    bits = []
    for index in range(search.TAPS):
        key = f"{prefix}_{index}"
        if key not in values:
            raise ConversionError(f"no measure {key}")
        level = values[key]
        if abs(level - vdd / 2) < 0.4 * vdd:
            raise ConversionError(f"{key} = {level:.3f} V is no valid logic level")
        bits.append("1" if level > vdd / 2 else "0")
    return "".join(bits)


def conversion(values, edges, vdd, start_s, stop_s):
    """Words, taps, captures, LSB and interval of one conversion from the deck's measures and edges."""
    words = {}
    for prefix in ("start", "stop"):
        words[prefix] = word_from(values, prefix, vdd)
        early = word_from(values, f"{prefix}_early", vdd)
        if early != words[prefix]:
            raise ConversionError(f"the {prefix} word still moved in the last {SETTLE_CHECK_NS} ns: "
                                  f"{early} then {words[prefix]}")

    lsb = extract.lsb_from_crossings([values[f"line_{index}"] for index in range(search.TAPS)])

    count_rise = waves.crossings(*edges["clk_count"], vdd / 2, "rise")
    count_fall = waves.crossings(*edges["clk_count"], vdd / 2, "fall")
    captures, events = {}, {}
    for prefix, pin in (("start", start_s), ("stop", stop_s)):
        rises = waves.crossings(*edges[f"ev_{prefix}"], vdd / 2, "rise")
        rises = rises[rises > pin]
        if len(rises) != 1:
            raise ConversionError(f"ev_{prefix} rose {len(rises)} times after its pin, not once")
        events[prefix] = float(rises[0])
        captures[prefix] = counter.captures(count_rise, count_fall, events[prefix])

    arguments = (words["start"], *captures["start"], words["stop"], *captures["stop"])
    return {
        "words": words,
        "taps": {prefix: decode.edge_position(words[prefix]) for prefix in words},
        "captures": captures,
        "events": events,
        "lsb": lsb,
        "interval_own": decode.interval(*arguments, lsb=lsb),
        "interval_nominal": decode.interval(*arguments, lsb=NOMINAL_LSB),
    }


def report(result, code):
    print(f"* code {code}")
    for prefix in ("start", "stop"):
        rising, falling = result["captures"][prefix]
        print(f"* {prefix:5s} word {result['words'][prefix]} tap {result['taps'][prefix]:2d} "
              f"clk_count captures {rising} rising, {falling} falling")
    print(f"* applied 1.300 ns, measured {result['interval_own'] * 1e9:.4f} ns with the run's own LSB of "
          f"{result['lsb'] * 1e12:.2f} ps, {result['interval_nominal'] * 1e9:.4f} ns with 62.5 ps")
    print(f"start_tap = {result['taps']['start']}")
    print(f"stop_tap = {result['taps']['stop']}")
    for prefix in ("start", "stop"):
        rising, falling = result["captures"][prefix]
        print(f"{prefix}_capture_rising = {rising}")
        print(f"{prefix}_capture_falling = {falling}")
    print(f"lsb_ps = {result['lsb'] * 1e12:.3f}")
    print(f"interval_ns = {result['interval_own'] * 1e9:.4f}")
    print(f"interval_nominal_ns = {result['interval_nominal'] * 1e9:.4f}")
    print(f"interval_error_lsb = {(result['interval_own'] - APPLIED) / result['lsb']:.3f}")
    print(f"interval_error_nominal_lsb = {(result['interval_nominal'] - APPLIED) / NOMINAL_LSB:.3f}")


def main():
    began = time.monotonic()
    header, netlist, folder, vdd, _ = search.environment()
    code = search.search(header, netlist, folder, vdd)
    print(f"code = {code}")

    values = search.run(conversion_deck(header, netlist, code, vdd), folder, f"typ_{code:02d}")
    edges = waves.read_wrdata(folder / "typ_edges.txt", EDGES)
    start_s = START_NS * 1e-9
    result = conversion(values, edges, vdd, start_s, start_s + APPLIED)
    report(result, code)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (search.SimulationError, ConversionError, decode.WordError, counter.CounterError,
            waves.WaveError) as error:
        sys.exit(f"typ: {error}")
