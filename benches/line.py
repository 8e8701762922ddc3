"""line: mean tap delay of the line alone at the largest code whose clock period spans at most 32 taps."""

import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from achtic import extract, search  # noqa: E402


# each bank's route into every tap, as the bank netlist carries it until the banks are drawn
ROUTE_FF = search.bank_route_ff()

TAPS = search.TAPS
PERIOD_TAPS = search.PERIOD_TAPS
CODE_BITS = search.CODE_BITS
CLOCK_PERIOD = 2e-9

# The DC point starts vbp and vbn at the trial code, but the switching line kicks them and its own inner nodes
# start from rest. At typical and code 4 the mean tap delay read 61.22, 61.48, 61.59, 61.63 and 61.65 ps on edges 2
# to 6, so we time edge 4 (at 6 ns). Code 0 on the slow process at 69 ps a tap leaves tap 39 near 9.5 ns.
TIMED_EDGE = 4
STOP_NS = 10.5


def deck(header, netlist, code, vdd):
    """The line at one code, fed by the DAC and the macro's clock input cell, loaded as in the macro.

    Both banks' samplers and routes sit on every tap, the samplers' clocks held low from the rails as between
    events. The count buffer loads stage 0's input as clk_count does in the macro. Measures in a .control block
    cannot read parameters, so the half-supply level is written as a number."""
    taps = " ".join(f"tap{index}" for index in range(TAPS))
    code_sources = "\n".join(
        f"vcode{bit} code{bit}_source 0 {{{(code >> bit) & 1}*vdd}}\nrcode{bit} code{bit}_source code{bit} 50"
        for bit in range(CODE_BITS))
    samplers = "\n".join(f"x{bank}_route{index} tap{index} 0 cparasitic C={ROUTE_FF}f\n"
                         f"x{bank}{index} tap{index} 0 vdd 0 {bank}_q{index} vdd 0 tg_dff"
                         for index in range(TAPS) for bank in ("start", "stop"))
    # every stage inverts: the clock's rising edge falls at even taps
    measures = "\n".join(f"meas tran tap_{index} when v(tap{index})={vdd / 2:.6g} "
                         f"{'rise' if index % 2 else 'fall'}={TIMED_EDGE}" for index in range(TAPS))
    return f"""* line at code {code}
.include {header}
.include {netlist}

* supply, reference current and code pins
vsupply vdd 0 {{vdd}}
iref vdd iref 20u
{code_sources}

* clock through the macro's own input cell
vclk clk_source 0 pulse(0 {{vdd}} 0 50p 50p 0.95n 2n)
rclk clk_source clk_ref 50
xclock clk_ref line_in vdd 0 clk_in

xdac iref code0 code1 code2 code3 code4 vbp vbn vdd 0 bias_dac
xline line_in {taps} stage0_in vbp vbn vdd 0 delay_line
xcount stage0_in clk_count vdd 0 in_buf

* start and stop bank samplers
{samplers}

.control
set num_threads=1
save {taps}
option reltol={search.RELTOL:g}
tran {search.STEP_PS}p {STOP_NS}n 0 {search.STEP_PS}p
{measures}
rusage time
.endc
.end
"""


def span_taps(crossings, period=CLOCK_PERIOD):
    """Taps that one clock period spans from tap 0, interpolated between the edge's crossings.

    None when the edge is still on the line one period after it crossed tap 0, which is more than the line holds."""
    times = [float(time) for time in crossings]
    extract.lsb_from_crossings(times)
    reach = times[0] + period
    for index in range(1, len(times)):
        if times[index] >= reach:
            return index - 1 + (reach - times[index - 1]) / (times[index] - times[index - 1])
    return None


def whole_taps(span):
    """Whole taps of a span, as the trim count reads them: a count c is a period of c to c + 1 taps, so the period
    spans at most 32 taps while it is under 33. None stays more than the line holds."""
    return None if span is None else math.floor(span)


def kept(span):
    count = whole_taps(span)
    return count is not None and count <= PERIOD_TAPS


def predicted_code(span, first=search.FIRST_CODE):
    """The code that the first deck's span (at code first) points to: the last code before the span reaches 33 taps.

    The same rule as the macro benches' search, which reads a whole count c as the span c + 0.5."""
    taps = TAPS if span is None else span
    code = math.floor(first - (taps - (PERIOD_TAPS + 1)) / search.TAPS_PER_CODE)
    return min(max(code, 0), 2 ** CODE_BITS - 1)


def find_code(span_at):
    """The largest code whose period spans at most 32 taps, walked from the first deck's prediction.

    Raises when no code keeps the criterion, since the figure is defined only at such a code."""
    first = search.first_code()
    code = search.walk(lambda trial: whole_taps(span_at(trial)), predicted_code(span_at(first), first))
    if not kept(span_at(code)):
        raise search.SimulationError("no code keeps the clock period within 32 taps")
    return code


def main():
    header, netlist, folder, vdd, _ = search.environment()
    crossings = {}

    def span_at(code):
        if code not in crossings:
            values = search.run(deck(header, netlist, code, vdd), folder, f"line_{code:02d}")
            crossings[code] = [values[f"tap_{index}"] for index in range(TAPS)]
            span = span_taps(crossings[code])
            shown = "more than the line" if span is None else f"{span:.2f} taps"
            lsb = extract.lsb_from_crossings(crossings[code]) * 1e12
            print(f"line code {code:2d} lsb {lsb:.3f} ps period {shown} {'kept' if kept(span) else 'dropped'}")
        return span_taps(crossings[code])

    code = find_code(span_at)
    print(f"lsb_ps = {extract.lsb_from_crossings(crossings[code]) * 1e12:.3f}")
    print(f"code = {code}")
    print(f"period_taps = {whole_taps(span_at(code))}")
    print(f"period_span_taps = {span_at(code):.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {len(crossings)} decks, ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (search.SimulationError, ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
