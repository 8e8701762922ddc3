"""Trim search and line measurements for the command benches, on DC-settled transients of the whole macro."""

import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

from achtic import decode

ROOT = Path(__file__).resolve().parent.parent
TAPS = 40
PERIOD_TAPS = 32
CODE_BITS = 5

# The clock starts at 0 from a DC point at the trial code. A search deck launches in the low phase before the edge
# at 2 ns: the DC line is the state that follows a falling edge, so the word then already shows the edge of 0 ns 32
# taps behind the edge of 2 ns, and it reads as the word of a later edge does. At typical, code 10 gave the same word
# launched before the 2 ns edge and read at 4.4 ns as launched before the 4 ns edge and read at 6.4 ns. The word is
# read at 3.9 ns: at 27 C and 1.2 V the start tree's first leaf rose at 3.04 (tt), 3.19 (ss) and 2.95 ns (ff), and
# the last bit left the band between a quarter and three quarters of the supply at 3.24, 3.63 and 3.12 ns (search
# decks at the three processes' searched codes with their word saved, read as waveforms).
# A line deck times edge 2 (at 2 ns) at every tap and fires the pins once it has left tap 39 on the slow process.
SEARCH_TIMES = (1.1, 3.9, 4.0)   # launch, read, stop in ns
EVENT_TIMES = (2.0, 6.0, 7.0)    # timed edge, pins, stop in ns
TIMED_EDGE = 2
LEAVES = 8

# Against a 1 ps run of the event deck, a 7 ps cap at reltol 1e-3 moved DNL and INL by under 0.002 LSB and the mean
# tap delay by 0.18 ps, for three quarters of the CPU of a 5 ps cap at reltol 1e-4 (make steps).
STEP_PS = 7
RELTOL = 1e-3


class SimulationError(RuntimeError):
    pass


def bank_route_ff():
    """Each bank's route capacitance into a tap in fF, read from the generator that writes it into spice/bank.spice,
    so that a bench which loads the line with the banks' routes carries the same value as the bank netlist."""
    spec = importlib.util.spec_from_file_location("bank", ROOT / "spice" / "bank.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.ROUTE_FF


def header_at(text, temp=None, vdd=None):
    """The corner's header with its temperature and supply replaced, for a search at 27 C and 1.2 V."""
    if temp is not None:
        text, found = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if found != 1:
            raise SimulationError("the header has no single .temp line")
    if vdd is not None:
        text, found = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if found != 1:
            raise SimulationError("the header has no single .param vdd line")
    return text


def kit_cells():
    """The kit's standard-cell netlist: the banks restore odd taps and the benches load each word bit with its
    inverter, and a command bench's netlist holds only the project's own cells."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"the kit's standard-cell netlist is missing: {path}")
    return path


def _bits(prefix):
    return " ".join(f"{prefix}{index}" for index in range(TAPS))


def _macro_deck(title, header, netlist, code, vdd, sources, measures, saves, stop_ns):
    levels = "\n".join(f".include {ROOT / name}" for name in
                       ("spice/tree.spice", "spice/bank.spice", "spice/achtic.spice",
                        "benches/word_load.spice"))
    code_sources = "\n".join(
        f"vcode{bit} code{bit}_source 0 {{{(code >> bit) & 1}*vdd}}\nrcode{bit} code{bit}_source code{bit} 50"
        for bit in range(CODE_BITS))
    return f"""* {title}
.include {header}
.include {netlist}
.include {kit_cells()}
{levels}

vsupply vdd 0 {{vdd}}
vclk clk_source 0 pulse(0 {{vdd}} 0 50p 50p 0.95n 2n)
rclk clk_source clk_ref 50
iref vdd iref 20u
{code_sources}
{sources}

xdut clk_ref start stop iref code0 code1 code2 code3 code4 busy launch 0
+ {_bits("ts")}
+ {_bits("tp")}
+ tw clk_count ev_start ev_stop vdd 0 achtic
xload_ts {_bits("ts")} vdd 0 word_load
xload_tp {_bits("tp")} vdd 0 word_load
xload_tw tw_load tw vdd 0 sg13g2_inv_1
xload_count count_load clk_count vdd 0 sg13g2_inv_1
xload_ev_start ev_start_load ev_start vdd 0 sg13g2_inv_1
xload_ev_stop ev_stop_load ev_stop vdd 0 sg13g2_inv_1

.control
set num_threads=1
save {saves}
option reltol={RELTOL:g}
tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p
{chr(10).join(measures)}
rusage time
.endc
.end
"""


def core_deck(header, netlist, code, vdd):
    """Whole macro in trim mode at a fixed code: one launch, the start word read after it.

    Measures in a .control block cannot read parameters, so the half-supply level is written as a number."""
    launch_ns, read_ns, stop_ns = SEARCH_TIMES
    sources = f"""vlaunch launch_source 0 pwl(0 0 {launch_ns}n 0 {launch_ns + 0.05:.2f}n {{vdd}})
rlaunch launch_source launch 50
vbusy busy_source 0 {{vdd}}
rbusy busy_source busy 50
vstart start 0 0
vstop stop 0 0"""
    measures = [f"meas tran word_{index} find v(ts{index}) at={read_ns}n" for index in range(TAPS)]
    measures.append(f"meas tran witness_bit find v(tw) at={read_ns}n")
    return _macro_deck(f"trim core at code {code}", header, netlist, code, vdd, sources, measures,
                       f"{_bits('ts')} tw", stop_ns)


def event_deck(header, netlist, code, vdd):
    """Whole macro in normal mode at a fixed code: the crossings of one clock edge at every tap, then start and
    stop fired together from their pins, with the arrival of each tree's eight leaves.

    The pins fire after the timed edge has left tap 39, so both banks load the line as they do between events."""
    edge_ns, pins_ns, stop_ns = EVENT_TIMES
    pulse = f"pwl(0 0 {pins_ns}n 0 {pins_ns + 0.05:.2f}n {{vdd}})"
    sources = f"""vbusy busy 0 0
vlaunch launch 0 0
vstart start_source 0 {pulse}
rstart start_source start 50
vstop stop_source 0 {pulse}
rstop stop_source stop 50"""
    # every stage inverts: the clock's rising edge falls at even taps
    measures = [f"meas tran line_{index} when v(xdut.tap{index})={vdd / 2:.6g} "
                f"{'rise' if index % 2 else 'fall'}={TIMED_EDGE}" for index in range(TAPS)]
    for tree in ("sck", "pck"):
        measures += [f"meas tran {tree}_{leaf} when v(xdut.{tree}{leaf})={vdd / 2:.6g} rise=1"
                     for leaf in range(LEAVES)]
    saves = " ".join([f"xdut.tap{index}" for index in range(TAPS)] +
                     [f"xdut.{tree}{leaf}" for tree in ("sck", "pck") for leaf in range(LEAVES)])
    return _macro_deck(f"line and trees at code {code}", header, netlist, code, vdd, sources, measures, saves,
                       stop_ns)


def run(deck_text, folder, name):
    """Run one deck with ngspice in this run's folder; every measure must have run. Returns {name: value}."""
    return _simulate(deck_text, folder, name)


def _simulate(deck_text, folder, name):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|timestep too small|aborted", done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed on {deck}; see {log}")
    values = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout):
        values[match[1].lower()] = float(match[2])
    wanted = re.findall(r"(?m)^meas tran (\w+)", deck_text)
    missing = [key for key in wanted if key.lower() not in values]
    if missing:
        raise SimulationError(f"{deck}: measures did not run: {', '.join(missing[:5])}")
    return values


def word_of(values, vdd):
    return "".join("1" if values[f"word_{index}"] > vdd / 2 else "0" for index in range(TAPS))


# Counts per code, from the dac bench's tap delays at 27 C and 1.2 V: the count 2 ns / LSB grows by about 0.28 taps a
# code on the slow process, 0.36 at typical and 0.43 on the fast one. The searched codes lie at 2 to 8 on the three
# processes (lsb bench), so the first deck runs at code 5, where every process counts 31 to 33 taps and the
# prediction lands within a code or two. At code 16 the typical and fast lines put no second transition in the
# line, which reads as a full line and sent the walk up from code 0: six decks at typical.
FIRST_CODE = 5
TAPS_PER_CODE = 0.36
# Where the process is known, the first deck runs at the code that the lsb bench searched on it at 27 C and 1.2 V
# with the 36-unit DAC base (9 on tt, 13 on ss, 5 on ff, session runs). That code counts 32 taps and points to
# the next code, which breaks the criterion, so two decks decide where a walk from code 5 takes four or more.
FIRST_CODES = {"tt": 9, "ss": 13, "ff": 5}


def first_code(process=None):
    """The first deck's code for a process (SIGNOFF_PROCESS when none is given), FIRST_CODE for any other."""
    if process is None:
        process = os.environ.get("SIGNOFF_PROCESS", "")
    return FIRST_CODES.get(process, FIRST_CODE)


def predicted_code(count, first=FIRST_CODE):
    """The code whose count the first deck's count (at code first) points to; no second transition reads as a full
    line.

    A whole count c means a period of c to c + 1 taps, c + 0.5 at its middle, and the searched code is the last one
    before the period reaches 33 taps: first less (c + 0.5 - 33) / TAPS_PER_CODE, rounded down."""
    taps = TAPS if count is None else count
    code = math.floor(first - (taps + 0.5 - (PERIOD_TAPS + 1)) / TAPS_PER_CODE)
    return min(max(code, 0), 2 ** CODE_BITS - 1)


def search(header, netlist, folder, vdd, log=print):
    """The largest code whose clock period spans at most 32 taps, or 0 when none does, which is the code that the
    logic's MSB-first search finds, since the count grows with the code.

    A first deck at the process's first code points to a code, and the search walks from there one code at a time until it holds a
    code that keeps the criterion and the next code, which breaks it: two or three decks where the prediction is
    right, against five for a deck a bit."""
    counts = {}

    def count_at(code):
        if code not in counts:
            values = run(core_deck(header, netlist, code, vdd), folder, f"search_{code:02d}")
            word = word_of(values, vdd)
            counts[code] = decode.trim_count(word)
            keep = counts[code] is not None and counts[code] <= PERIOD_TAPS
            log(f"search code {code:2d} word {word} count {counts[code]} {'kept' if keep else 'dropped'}")
        return counts[code]

    first = first_code()
    return walk(count_at, predicted_code(count_at(first), first))


def walk(count_at, code):
    """From code, one code at a time, to the largest code whose count is at most 32 (0 when none is)."""
    top = 2 ** CODE_BITS - 1

    def kept(trial):
        count = count_at(trial)
        return count is not None and count <= PERIOD_TAPS

    if kept(code):
        while code < top and kept(code + 1):
            code += 1
        return code
    while code > 0 and not kept(code - 1):
        code -= 1
    return max(code - 1, 0)


def meets_criterion(counts, code):
    """The 32-tap criterion at a searched code, from the counts of the trials: at most 32 taps at the code and more
    at the next. A count of None is more than the line holds. A search keeps code only after trying it and, below
    31, after trying and dropping code + 1, so both must be among the trials."""
    if code not in counts:
        return False
    at_code = counts[code]
    if at_code is None or at_code > PERIOD_TAPS:
        return False
    if code == 2 ** CODE_BITS - 1:
        return False
    if code + 1 not in counts:
        return False
    above = counts[code + 1]
    return above is None or above > PERIOD_TAPS


def line_times(header, netlist, folder, code, vdd):
    """Crossing times of one clock edge at every tap, and each tree's leaf arrivals after start and stop fired
    together, in seconds: (taps, start leaves, stop leaves)."""
    values = run(event_deck(header, netlist, code, vdd), folder, f"line_{code:02d}")
    taps = [values[f"line_{index}"] for index in range(TAPS)]
    start = [values[f"sck_{leaf}"] for leaf in range(LEAVES)]
    stop = [values[f"pck_{leaf}"] for leaf in range(LEAVES)]
    return taps, start, stop


def environment():
    """Header, netlist and folder that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None
