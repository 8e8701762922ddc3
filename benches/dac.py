#!/usr/bin/env python3
"""Trim DAC bench: floor and tap delay at all 32 codes on the loaded drawn line, the step between neighbouring codes
with the whole loaded line running and its bias settled, and bias settling after code steps.

With --reach it runs only the floor and the sweep's two ends, codes 0 and 31, for the trim's reach rows at 27 C and
1.2 V: the same decks as the whole bench's at those two codes, each code a transient of its own from its own
operating point."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

LSB_PS = 62.5
CODES = 32
PAIRS = 3
MEASURED = 4
# starve load in delay_cell equivalents: 22 line cells, and in each of the two launch paths three cells and the
# fractional stage, whose doubled starve devices weigh as much as one cell's two inverters
LOAD_CELLS = 22 + 2 * (3 + 1)
LINE_CELLS = 22
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from achtic import search  # noqa: E402


# each bank's route from a tap, as the bank netlist carries it
ROUTE_FF = search.bank_route_ff()
SETTLE_STEP_NS = 1.0
SETTLE_STOP_NS = 41.0
CLOCK_PERIOD_NS = 2.0
RUN_NS = 2.2
# the search decks' step cap and reltol, for the sweep and the settled deck
STEP_PS = search.STEP_PS
RELTOL = search.RELTOL

# Settled steps: codes 0 and 1 and both sides of every carry, in one transient of the whole loaded line. The first
# code starts from its DC point, whose bias takes a kick once the line starts to run and recovers with a time
# constant near 3.5 ns at ff, 125 C, 1.32 V; each later code is held until the bias has settled again.
SETTLED_CODES = (16, 15, 8, 7, 4, 3, 2, 1, 0)
SETTLED_SPAN = 32
FIRST_SETTLE_NS = 18.0
SETTLE_BASE_NS = 10.0
SETTLE_PER_CODE_NS = 0.6
# an edge needs this long from the clock source to tap 32 at code 0 on the slow corner
SPAN_NS = 4.0
# the mean tap delay of the two measured periods may differ by this much, in percent of 62.5 ps; at ff, 125 C,
# 1.32 V the slowest codes still moved 0.03 ps a period, and neighbouring codes move alike
DRIFT_MAX_PCT = 0.1


def fail(message):
    print(f"dac bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            fail(f"{name} is not a file: {os.environ[name]}")
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]))


def starve_devices(netlist):
    """Summed starve widths of one delay_cell, read from its netlist, for the lumped bias load."""
    text = netlist.read_text()
    match = re.search(r"^\.subckt\s+delay_cell\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        fail("delay_cell is not in the netlist")
    if match.group(0).split("\n")[0].split()[2:9] != ["in", "mid", "out", "vbp", "vbn", "vdd", "vss"]:
        fail("delay_cell ports are not in mid out vbp vbn vdd vss")
    for cell in ["bias_dac", "tg_dff"]:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            fail(f"{cell} is not in the netlist")
    found = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        model, gate = fields[5].lower(), fields[2].lower()
        if gate not in ("vbp", "vbn"):
            continue
        values = dict(re.findall(r"(\w+)=([\w.+-]+)", line))
        width = float(values["w"].rstrip("u"))
        entry = found.setdefault(gate, {"model": model, "w": 0.0, "ng": 0, "l": values["l"]})
        if entry["l"] != values["l"]:
            fail(f"starve devices on {gate} have unequal lengths")
        entry["w"] += width
        entry["ng"] += int(values.get("ng", 1))
    if set(found) != {"vbp", "vbn"}:
        fail("no starve devices found on vbp and vbn in delay_cell")
    return found


def lumped_load(starve, cells):
    """Static starve devices of `cells` cells, drain and source on their rail, as one device a bias line."""
    p, n = starve["vbp"], starve["vbn"]
    return [
        f"xload_p vdd vbp vdd vdd {p['model']} w={p['w'] * cells:.3f}u l={p['l']} ng={p['ng'] * cells}",
        f"xload_n 0 vbn 0 0 {n['model']} w={n['w'] * cells:.3f}u l={n['l']} ng={n['ng'] * cells}",
    ]


def wiring_load(netlist):
    """The drawn line's own wiring on vbp and vbn, every extracted capacitor on them summed into one kit wiring
    capacitor to ground."""
    text = netlist.read_text()
    match = re.search(r"^\.subckt\s+delay_line\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        fail("delay_line is not in the netlist")
    total = {"vbp": 0.0, "vbn": 0.0}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        for node in fields[1:3]:
            if node.lower() in total:
                total[node.lower()] += float(fields[3])
    if min(total.values()) <= 0:
        fail("no extracted wiring on vbp or vbn in delay_line")
    return [f"xwire_{name} {name} 0 cparasitic C={value * 1e15:.4g}f" for name, value in total.items()]


def deck_head(title, header, netlist, vdd):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        f"vdd vdd 0 {vdd}",
    ]


def dac_instance():
    return ["iref 0 iref 20u", "xdac iref code0 code1 code2 code3 code4 vbp vbn vdd 0 bias_dac"]


def bits(code, vdd):
    return [vdd if code >> i & 1 else 0.0 for i in range(5)]


def taps():
    return [f"tap{i}" for i in range(2 * PAIRS)]


def line_instance(source, bias_p, bias_n):
    names = " ".join(f"tap{i}" for i in range(40))
    return [f"xline {source} {names} s0in {bias_p} {bias_n} vdd 0 delay_line"]


def segment(vdd, bias_p, bias_n):
    """The drawn line, with both banks' flip-flop inputs and their routes on the first PAIRS pairs' taps. The
    taps further on carry no bank, which the measured taps do not see."""
    # Only the two first edges are run. At ff, 27 C, 1.2 V they gave code 0 within 0.4 ps and code 31 within
    # 0.01 ps of the second edges of a longer run, since an internal node recovers well inside a half period.
    lines = [f"vclk clk_source 0 pulse({vdd} 0 0.2n 50p 50p {CLOCK_PERIOD_NS / 2 - 0.05}n {CLOCK_PERIOD_NS}n)",
             "rclk clk_source clk 50"]
    lines += line_instance("clk", bias_p, bias_n)

    # start and stop bank inputs on every tap, clocks held low (clk and ckd low, ckb high) so the master switches track
    for tap in taps():
        for bank in ["start", "stop"]:
            lines.append(f"xroute_{bank}_{tap} {tap} 0 cparasitic C={ROUTE_FF}f")
            lines.append(f"xff_{bank}_{tap} {tap} 0 vdd 0 q_{bank}_{tap} vdd 0 tg_dff")
    return lines


def loaded_line(vdd, bias_p, bias_n):
    """The drawn line with both banks' flip-flop inputs and their routes on every tap, clocks held low, and the
    launch paths' starve devices as a static load."""
    lines = line_instance("clk", bias_p, bias_n)
    for tap in range(40):
        for bank in ["start", "stop"]:
            lines.append(f"xroute_{bank}_{tap} tap{tap} 0 cparasitic C={ROUTE_FF}f")
            lines.append(f"xff_{bank}_{tap} tap{tap} 0 vdd 0 q_{bank}_{tap} vdd 0 tg_dff")
    return lines


def settled_schedule():
    """(code, start, falling-edge index of the first measured period, end) of each held code, in ns. The clock
    falls at 0.2 ns and every 2 ns after; the two measured periods start at falling edges n - 1 and n, and the
    code is held until the later period's rising edge has left tap SETTLED_SPAN."""
    schedule = []
    start, previous = 0.0, None
    for code in SETTLED_CODES:
        settle = FIRST_SETTLE_NS if previous is None else SETTLE_BASE_NS + SETTLE_PER_CODE_NS * abs(code - previous)
        first = int(-(-(start + settle - 0.2) // CLOCK_PERIOD_NS)) + 1
        end = 0.2 + CLOCK_PERIOD_NS * first + CLOCK_PERIOD_NS / 2 + 0.05 + SPAN_NS
        schedule.append((code, start, first, end))
        start, previous = end, code
    return schedule


def settled_deck(header, netlist, vdd, starve):
    lines = deck_head("trim dac steps with the loaded line running", header, netlist, vdd)
    lines += dac_instance()
    schedule = settled_schedule()
    for i in range(5):
        points = [f"0 {bits(schedule[0][0], vdd)[i]}"]
        for (previous, *_), (code, start, _, _) in zip(schedule, schedule[1:]):
            points += [f"{start:.3f}n {bits(previous, vdd)[i]}", f"{start + 0.05:.3f}n {bits(code, vdd)[i]}"]
        lines.append(f"vcode{i} code{i}_source 0 pwl({' '.join(points)})")
        lines.append(f"rcode{i} code{i}_source code{i} 50")
    lines += [f"vclk clk_source 0 pulse({vdd} 0 0.2n 50p 50p {CLOCK_PERIOD_NS / 2 - 0.05}n {CLOCK_PERIOD_NS}n)",
              "rclk clk_source clk 50"]
    lines += loaded_line(vdd, "vbp", "vbn")
    lines += lumped_load(starve, LOAD_CELLS - LINE_CELLS)
    far = f"tap{SETTLED_SPAN}"
    lines += [".control", "set num_threads=1", f"save tap0 {far}", f"option reltol={RELTOL:g}",
              f"tran {STEP_PS}p {schedule[-1][3]:.3f}n 0 {STEP_PS}p"]
    half = vdd / 2
    for code, _, first, _ in schedule:
        # each period's mean tap delay is taken in ngspice, since an echoed time keeps six digits
        values = []
        for index in (first, first + 1):
            # even taps rise on a falling clock edge
            for direction in ("rise", "fall"):
                for tap in ("tap0", far):
                    lines.append(f"meas tran {direction}_{tap}_{index} when v({tap})={half} {direction}={index}")
            lines.append(f"let period_{index} = ((rise_{far}_{index} - rise_tap0_{index}) + (fall_{far}_{index} - "
                         f"fall_tap0_{index})) / {2 * SETTLED_SPAN}")
            values.append(f"$&period_{index}")
        values += [f"$&rise_{far}_{first + 1}", f"$&fall_{far}_{first + 1}"]
        lines.append(f"echo settled {code} {' '.join(values)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_delays(log):
    """Mean tap delay in ps of each held code's last measured period, checked against the period before it and
    against the code's own hold."""
    table = rows(log, "settled", 4)
    if set(table) != set(SETTLED_CODES):
        fail(f"settled delay missing at codes {sorted(set(SETTLED_CODES) - set(table))}")
    delays = {}
    for code, _, _, end in settled_schedule():
        earlier, later, rise_far, fall_far = table[code]
        if max(rise_far, fall_far) >= end * 1e-9:
            fail(f"code {code}: the measured edge left tap {SETTLED_SPAN} after the code changed")
        periods = [earlier * 1e12, later * 1e12]
        if abs(periods[1] - periods[0]) > DRIFT_MAX_PCT / 100 * LSB_PS:
            fail(f"code {code}: the tap delay still moves {periods[1] - periods[0]:.4f} ps a period")
        delays[code] = periods[1]
    return delays


def neighbour_steps(delays):
    """{code: delay at code less delay at code + 1} for every code whose next code was measured too."""
    steps = {code: delays[code] - delays[code + 1] for code in sorted(delays) if code + 1 in delays}
    if not steps:
        fail("no two neighbouring codes were measured")
    return steps


def edge_measures(vdd, label):
    """Crossings of taps 0..MEASURED on the first falling and the first rising clock edge. The clock starts high
    and falls at 0.2 ns. Even taps carry the inverted clock."""
    half = vdd / 2
    lines = []
    for i in range(MEASURED + 1):
        on_rise = "fall" if i % 2 == 0 else "rise"
        on_fall = "rise" if i % 2 == 0 else "fall"
        lines.append(f"meas tran r{label}_{i} when v(tap{i})={half} {on_rise}=1")
        lines.append(f"meas tran f{label}_{i} when v(tap{i})={half} {on_fall}=1")
    values = " ".join(f"$&r{label}_{i}" for i in range(MEASURED + 1))
    values += " " + " ".join(f"$&f{label}_{i}" for i in range(MEASURED + 1))
    lines.append(f"echo edges {label} {values}")
    return lines


def sweep_deck(header, netlist, vdd, starve, codes=range(CODES)):
    lines = deck_head("trim dac code sweep on a loaded line segment", header, netlist, vdd)
    lines += dac_instance()
    lines += [f"vcode{i} code{i}_source 0 0" for i in range(5)]
    lines += [f"rcode{i} code{i}_source code{i} 50" for i in range(5)]
    lines += segment(vdd, "vbp", "vbn")
    lines += lumped_load(starve, LOAD_CELLS - LINE_CELLS)
    lines += [".control", "set num_threads=1", "save " + " ".join(taps()[:MEASURED + 1]), f"option reltol={RELTOL:g}"]
    for code in codes:
        for i, level in enumerate(bits(code, vdd)):
            lines.append(f"alter vcode{i} dc={level}")
        lines.append(f"tran {STEP_PS}p {RUN_NS}n 0 {STEP_PS}p")
        lines += edge_measures(vdd, code)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def floor_deck(header, netlist, vdd):
    """Starve gates at the rails: the fastest the cell can be."""
    lines = deck_head("line floor with the starve devices fully on", header, netlist, vdd)
    lines += segment(vdd, "0", "vdd")
    lines += [".control", "set num_threads=1", "save " + " ".join(taps()[:MEASURED + 1]),
              f"tran 5p {RUN_NS}n 0 5p"]
    lines += edge_measures(vdd, 99)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist, vdd, starve, start, end, data):
    lines = deck_head(f"trim dac settling from code {start} to {end}", header, netlist, vdd)
    lines += dac_instance()
    for i, (a, b) in enumerate(zip(bits(start, vdd), bits(end, vdd))):
        t0, t1 = SETTLE_STEP_NS, SETTLE_STEP_NS + 0.05
        lines.append(f"vcode{i} code{i}_source 0 pwl(0 {a} {t0}n {a} {t1}n {b})")
        lines.append(f"rcode{i} code{i}_source code{i} 50")
    lines += lumped_load(starve, LOAD_CELLS)
    lines += wiring_load(netlist)
    lines += [".control", "set num_threads=1", "save vbp vbn", f"tran 20p {SETTLE_STOP_NS}n 0 50p",
              f"wrdata {data} v(vbp) v(vbn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(header, netlist, vdd, starve, codes):
    lines = deck_head("trim dac bias voltages", header, netlist, vdd)
    lines += dac_instance()
    lines += [f"vcode{i} code{i} 0 0" for i in range(5)]
    lines += lumped_load(starve, LOAD_CELLS)
    lines += [".control", "set num_threads=1"]
    for code in codes:
        for i, level in enumerate(bits(code, vdd)):
            lines.append(f"alter vcode{i} dc={level}")
        lines += ["op", "let supply = i(vdd)", f"echo bias {code} $&v(vbp) $&v(vbn) $&supply", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode} on {name}.sp")
    patterns = [r"^Error", r"simulation\(s\) aborted", r"timestep too small", r"no such vector", r"failed",
                r"out of interval"]
    for pattern in patterns:
        if re.search(pattern, log, re.M | re.I):
            fail(f"ngspice reported '{pattern}' in {name}.log")
    return log


def rows(log, tag, count):
    table = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != [tag]:
            continue
        try:
            table[int(fields[1])] = [float(x) for x in fields[2:2 + count]]
        except ValueError:
            fail(f"unparsed line: {line}")
        if len(table[int(fields[1])]) != count:
            fail(f"short line: {line}")
    return table


def stage_delays(crossings):
    """Mean, rising-output and falling-output stage delay in ps from the tap crossings of one run."""
    count = MEASURED + 1
    on_rise, on_fall = crossings[:count], crossings[count:]
    for times in (on_rise, on_fall):
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            fail(f"tap crossings out of order: {times}")
    rising, falling = [], []
    for i in range(1, count):
        # on a rising clock edge odd taps rise
        step_rise, step_fall = on_rise[i] - on_rise[i - 1], on_fall[i] - on_fall[i - 1]
        (rising if i % 2 else falling).append(step_rise)
        (falling if i % 2 else rising).append(step_fall)
    mean = ((on_rise[-1] - on_rise[0]) + (on_fall[-1] - on_fall[0])) / (2 * MEASURED)
    return mean * 1e12, sum(rising) / len(rising) * 1e12, sum(falling) / len(falling) * 1e12


def settle_time(data, final, tolerance):
    """Time from the code edge until both bias lines stay within a quarter code of their final values."""
    worst = 0.0
    samples = []
    for line in Path(data).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4:
            samples.append((float(fields[0]), float(fields[1]), float(fields[3])))
    if len(samples) < 100:
        fail(f"too few samples in {data}")
    if samples[-1][0] < SETTLE_STOP_NS * 1e-9 * 0.99:
        fail(f"{data} ends early")
    for k, name in [(1, "vbp"), (2, "vbn")]:
        outside = [t for t, *v in samples if abs(v[k - 1] - final[name]) > tolerance[name]]
        if outside and outside[-1] >= samples[-1][0]:
            fail(f"{name} has not settled within {SETTLE_STOP_NS} ns")
        last = outside[-1] * 1e9 - SETTLE_STEP_NS if outside else 0.0
        worst = max(worst, last)
    return worst


def floor_delays(header, netlist, folder, vdd):
    log = ngspice(folder, "floor", floor_deck(header, netlist, vdd))
    edges = rows(log, "edges", 2 * (MEASURED + 1))
    if set(edges) != {99}:
        fail("floor measures missing")
    floor, floor_rise, floor_fall = stage_delays(edges[99])
    print(f"floor_ps = {floor:.3f}")
    print(f"floor_rise_ps = {floor_rise:.3f}")
    print(f"floor_fall_ps = {floor_fall:.3f}")


def reach(header, netlist, folder, vdd, starve):
    """The floor, and the tap delay at the two ends of the code range only."""
    floor_delays(header, netlist, folder, vdd)
    ends = [0, CODES - 1]
    log = ngspice(folder, "sweep", sweep_deck(header, netlist, vdd, starve, codes=ends))
    edges = rows(log, "edges", 2 * (MEASURED + 1))
    if set(edges) != set(ends):
        fail(f"tap delay missing at codes {sorted(set(ends) - set(edges))}")
    print_ends({code: stage_delays(edges[code]) for code in ends})
    print_cpu()


def print_ends(delays):
    """Mean, rising-output and falling-output stage delay at codes 0 and 31, from {code: stage_delays(...)}."""
    for code in [0, CODES - 1]:
        mean, rise, fall = delays[code]
        print(f"lsb_code{code}_ps = {mean:.3f}")
        print(f"rise_code{code}_ps = {rise:.3f}")
        print(f"fall_code{code}_ps = {fall:.3f}")


def print_cpu():
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--reach"]):
        fail(f"unknown arguments {' '.join(arguments)}; the only one is --reach")
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    starve = starve_devices(netlist)
    if arguments == ["--reach"]:
        reach(header, netlist, folder, vdd, starve)
        return

    # bias voltages at DC
    log = ngspice(folder, "bias", op_deck(header, netlist, vdd, starve, [0, 15, 16, 31]))
    bias = rows(log, "bias", 3)
    if set(bias) != {0, 15, 16, 31}:
        fail("missing operating points")
    for code in [0, 16, 31]:
        print(f"vbp_code{code}_v = {bias[code][0]:.4f}")
        print(f"vbn_code{code}_v = {bias[code][1]:.4f}")
    print(f"bias_power_code16_uw = {-bias[16][2] * vdd * 1e6:.2f}")

    # floor
    floor_delays(header, netlist, folder, vdd)

    # tap delay against code
    log = ngspice(folder, "sweep", sweep_deck(header, netlist, vdd, starve))
    edges = rows(log, "edges", 2 * (MEASURED + 1))
    if set(edges) != set(range(CODES)):
        fail(f"tap delay missing at codes {sorted(set(range(CODES)) - set(edges))}")
    delays = {code: stage_delays(values) for code, values in edges.items()}
    delay = {code: values[0] for code, values in delays.items()}
    steps = [delay[code] - delay[code + 1] for code in range(CODES - 1)]
    print_ends(delays)

    # neighbouring codes with the whole loaded line running, bias settled
    log = ngspice(folder, "settled", settled_deck(header, netlist, vdd, starve))
    settled = settled_delays(log)
    settled_steps = list(neighbour_steps(settled).values())
    for code in sorted(settled):
        print(f"settled_code{code}_ps = {settled[code]:.3f}")
    print(f"step_settled_max_pct = {max(abs(s) for s in settled_steps) / LSB_PS * 100:.3f}")
    print(f"step_max_pct = {max(abs(s) for s in steps + settled_steps) / LSB_PS * 100:.3f}")
    print(f"step_min_pct = {min(steps + settled_steps) / LSB_PS * 100:.3f}")

    # settling with the whole line load
    tolerance = {name: 0.25 * abs(bias[16][k] - bias[15][k]) for k, name in enumerate(["vbp", "vbn"])}
    worst = 0.0
    for start, end in [(0, 16), (16, 15)]:
        data = folder / f"settle_{start}_{end}.txt"
        ngspice(folder, f"settle_{start}_{end}", settle_deck(header, netlist, vdd, starve, start, end, data))
        final = {"vbp": bias[end][0], "vbn": bias[end][1]}
        value = settle_time(data, final, tolerance)
        print(f"settle_{start}_{end}_ns = {value:.3f}")
        worst = max(worst, value)
    print(f"settle_ns = {worst:.3f}")
    print_cpu()


if __name__ == "__main__":
    main()
