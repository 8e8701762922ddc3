"""Sampling offset of each flip-flop of a bank, by bisection over short decks under one mismatch sample.

A flip-flop's sampling offset is the time, after its own leaf's clock crosses half supply, before which a tap's
transition must cross half supply to be taken as the new value. A line threshold (tap crossing less leaf arrival)
moves by minus this offset. The decks hold eight tree_leaf cells, each driving the clock phases of five flip-flops
and one dummy as in a bank, under the sample's own header. Each flip-flop's tap is a 1 kohm source with an 80 ps
edge in the direction that its tap takes on a rising clock edge: falling at even taps, rising at odd taps. Every
flip-flop's q is its tap inverted, and odd flip-flops drive the restoring inverter as in the bank.

Every deck repeats the same netlist with only source times changed, so a fixed seed gives every iteration the same
mismatch. The flip-flops here are drawn from the same statistics as the bank's, not the bank's own instances.
"""

from pathlib import Path

from achtic import search

FLIP_FLOPS_PER_LEAF = 5
LEAVES = 8
CLOCK_NS = (0.2, 1.0)          # two rising edges: the first clears the word to the old level, the second samples
CLOCK_HIGH_NS = 0.35           # q took the old level 0.23 ns after its leaf rose, 0.12 ns before the leaf fell (*)
READ_NS = 1.6                  # 0.6 ns after the sampling edge: q crossed 0.16 to 0.23 ns after its leaf (*)
STOP_NS = 1.65
STEP_PS = 7                    # differences of crossings within 0.2 ps of a 1 ps run (make steps)
EDGE_PS = 80.0
PROBE_NS = 0.2                 # the probe's taps cross this long before the sampling edge, the master open again
BRACKET_PS = (-104.0, -8.0)    # run means lay 34.5 to 71.6 ps before the leaf, spreads at most 22 ps (**)
ITERATIONS = 6                 # 96 ps / 2**6 = 1.5 ps; the offsets enter thresholds that need 2.5 ps
RESOLUTION_PS = (BRACKET_PS[1] - BRACKET_PS[0]) / 2 ** ITERATIONS
# (*) a probe deck of this module at ss_1v08_m40, nominal, the slowest corner, with its waveforms read
# (**) the linearity bench's 23 runs in the clean-clone run of 59688be, with a bracket of -120 to +8 ps


def deck(header, netlist, vdd, crossings_ns, polarities):
    """One deck: the source of flip-flop i crosses half supply at crossings_ns[i], after the first clock edge."""
    edge = EDGE_PS * 1e-3
    lines = [f"* sampling offsets of {len(crossings_ns)} flip-flops", f".include {header}", f".include {netlist}",
             f".include {search.kit_cells()}", "",
             "vsupply vdd 0 {vdd}",
             f"vclk clk_source 0 pwl(0 0 {CLOCK_NS[0]}n 0 {CLOCK_NS[0] + 0.05:g}n {{vdd}} "
             f"{CLOCK_NS[0] + CLOCK_HIGH_NS:g}n {{vdd}} {CLOCK_NS[0] + CLOCK_HIGH_NS + 0.05:g}n 0 "
             f"{CLOCK_NS[1]}n 0 {CLOCK_NS[1] + 0.05:g}n {{vdd}})",
             "rclk clk_source clk 50"]
    for leaf in range(LEAVES):
        lines.append(f"xleaf{leaf} clk {_phases(leaf)} vdd 0 tree_leaf")
        lines.append(f"xdummy{leaf} 0 {_phases(leaf)} qdummy{leaf} vdd 0 tg_dff")
    measures = [f"meas tran leaf_{leaf} when v(ck{leaf})={vdd / 2:.6g} rise=2" for leaf in range(LEAVES)]
    for index, (middle, rising) in enumerate(zip(crossings_ns, polarities)):
        old, new = (0, 1) if rising else (1, 0)
        lines.append(f"vd{index} d{index}_source 0 pwl(0 {{{old}*vdd}} {middle - edge / 2:.5f}n {{{old}*vdd}} "
                     f"{middle + edge / 2:.5f}n {{{new}*vdd}})")
        lines.append(f"rd{index} d{index}_source d{index} 1k")
        lines.append(f"xff{index} d{index} {_phases(index // FLIP_FLOPS_PER_LEAF)} q{index} vdd 0 tg_dff")
        if index % 2:
            lines.append(f"xrestore{index} word{index} q{index} vdd 0 sg13g2_inv_1")
            lines.append(f"xload{index} qload{index} word{index} vdd 0 sg13g2_inv_1")
        else:
            lines.append(f"xload{index} qload{index} q{index} vdd 0 sg13g2_inv_1")
        measures.append(f"meas tran q_{index} find v(q{index}) at={READ_NS}n")
        measures.append(f"meas tran tap_{index} when v(d{index})={vdd / 2:.6g} cross=1")
    lines += ["", ".control", "set num_threads=1", f"option reltol={search.RELTOL:g}", f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _phases(leaf):
    return f"ck{leaf} ckb{leaf} ckd{leaf}"


def _taken(values, index, rising, vdd):
    """True when flip-flop index holds its tap's new level, False for the old one, None between the rails.
    The flip-flop's q is its tap inverted."""
    level = values[f"q_{index}"]
    if abs(level - vdd / 2) < vdd / 4:
        return None
    return (level < vdd / 2) == bool(rising)


def offsets(header, netlist, folder, vdd, polarities, log=None):
    """Sampling offset in seconds of each flip-flop (len(polarities) of them, at most 40), by parallel bisection.

    A first deck with every tap PROBE_NS before the clock finds each leaf's arrival; the bisection then places
    each tap node's crossing against its leaf within BRACKET_PS. A flip-flop whose offset lies outside the
    bracket takes every trial alike, so its bisection ends on the bracket's end, which is an error: the bisection
    checks the bracket without decks of its own."""
    count = len(polarities)
    if not 0 < count <= LEAVES * FLIP_FLOPS_PER_LEAF:
        raise ValueError(f"between 1 and {LEAVES * FLIP_FLOPS_PER_LEAF} flip-flops, not {count}")
    probe = search.run(deck(header, netlist, vdd, [CLOCK_NS[1] - PROBE_NS] * count, polarities), folder,
                       "sampling_probe")
    leaves = [probe[f"leaf_{leaf}"] for leaf in range(LEAVES)]
    # the tap node crosses a little after its source's ramp midpoint: the input's load on 1 kohm
    lags = [probe[f"tap_{index}"] - (CLOCK_NS[1] - PROBE_NS) * 1e-9 for index in range(count)]
    for index, rising in enumerate(polarities):
        if _taken(probe, index, rising, vdd) is not True:
            raise search.SimulationError(f"flip-flop {index} missed a tap {PROBE_NS * 1e3:.0f} ps before its clock")
    leaf_of = [leaves[index // FLIP_FLOPS_PER_LEAF] for index in range(count)]
    low = [BRACKET_PS[0]] * count     # the flip-flop takes the new value with the tap node crossing here
    high = [BRACKET_PS[1]] * count    # and keeps the old value here
    for step in range(ITERATIONS):
        trial = [(a + b) / 2 for a, b in zip(low, high)]
        sources = [(leaf_of[index] + trial[index] * 1e-12 - lags[index]) * 1e9 for index in range(count)]
        values = search.run(deck(header, netlist, vdd, sources, polarities), folder, f"sampling_{step}")
        # the taps' kick on the flip-flops' clock inputs moves a leaf by a few tenths of a picosecond; more means
        # that the decks did not repeat one mismatch sample
        if max(abs(values[f"leaf_{leaf}"] - leaves[leaf]) for leaf in range(LEAVES)) > 1e-12:
            raise search.SimulationError("leaf arrivals moved between decks: the decks do not repeat one sample")
        for index, rising in enumerate(polarities):
            taken = _taken(values, index, rising, vdd)
            if taken is None:
                # an output still between the rails at the read lies at the decision itself
                low[index] = high[index] = trial[index]
            elif taken:
                low[index] = trial[index]
            else:
                high[index] = trial[index]
        if log:
            log(f"sampling bisection {step + 1}: widest bracket {max(b - a for a, b in zip(low, high)):.2f} ps")
    for index in range(count):
        if high[index] <= BRACKET_PS[0] + RESOLUTION_PS:
            raise search.SimulationError(f"flip-flop {index} missed a tap {-BRACKET_PS[0]:.0f} ps before its leaf")
        if low[index] >= BRACKET_PS[1] - RESOLUTION_PS:
            raise search.SimulationError(f"flip-flop {index} took a tap {-BRACKET_PS[1]:.0f} ps before its leaf")
    return [(a + b) / 2 * 1e-12 for a, b in zip(low, high)]


def tap_polarities(count):
    """On a rising clock edge even taps fall and odd taps rise: every stage inverts."""
    return [index % 2 == 1 for index in range(count)]


__all__ = ["deck", "offsets", "tap_polarities"]

if __name__ == "__main__":
    raise SystemExit("run by the dnl bench through signoff")
