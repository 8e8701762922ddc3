#!/usr/bin/env python3
"""Trim DAC bench: tap delay at all 32 codes, and bias settling after code steps."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

LSB_PS = 62.5
CODES = 32
STAGES = 5
# 44 line cells, six launch stages and the half stage, which counts twice
LINE_CELLS = 52
SETTLE_STEP_NS = 1.0
SETTLE_STOP_NS = 41.0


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


def deck_head(title, header, netlist, vdd):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        f"vdd vdd 0 {vdd}",
        "iref 0 iref 20u",
        "xdac iref code0 code1 code2 code3 code4 vbp vbn vdd 0 bias_dac",
    ]


def bits(code, vdd):
    return [vdd if code >> i & 1 else 0.0 for i in range(5)]


def sweep_deck(header, netlist, vdd, starve):
    lines = deck_head("trim dac code sweep on a loaded line segment", header, netlist, vdd)
    lines += [f"vcode{i} code{i}_source 0 0" for i in range(5)]
    lines += [f"rcode{i} code{i}_source code{i} 50" for i in range(5)]

    # clock and segment
    lines += [f"vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 0.95n 2n)", "rclk clk_source clk 50"]
    nodes = ["clk", "dummy_in1", "s0in"] + [f"tap{i}" for i in range(STAGES)] + ["dummy_end1", "dummy_end2"]
    for i in range(len(nodes) - 1):
        lines.append(f"xcell{i} {nodes[i]} {nodes[i + 1]} vbp vbn vdd 0 delay_cell")

    # start and stop bank inputs on every tap, clocks held low (clk and ckd low, ckb high)
    for i in range(STAGES):
        for bank in ["start", "stop"]:
            lines.append(f"xff_{bank}{i} tap{i} 0 vdd 0 q_{bank}{i} vdd 0 tg_dff")
    lines += lumped_load(starve, LINE_CELLS - len(nodes) + 1)

    half = vdd / 2
    last = f"tap{STAGES - 1}"
    lines += [".control", "set num_threads=1", "save tap0 " + last]
    order = [0] + list(range(1, CODES))
    for n, code in enumerate(order):
        for i, level in enumerate(bits(code, vdd)):
            lines.append(f"alter vcode{i} dc={level}")
        # code 0 is the slowest line, so its edge time bounds the window of every other code
        lines.append("tran 5p 12n 0 5p" if n == 0 else "tran 5p $window 0 5p")
        lines.append(f"meas tran first{code} when v(tap0)={half} rise=2")
        lines.append(f"meas tran last{code} when v({last})={half} rise=2")
        if n == 0:
            lines.append(f"let stop = last{code} + 0.4e-9")
            lines.append('set window = "$&stop"')
        lines.append(f"echo tapdelay {code} $&first{code} $&last{code}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist, vdd, starve, start, end, data):
    lines = deck_head(f"trim dac settling from code {start} to {end}", header, netlist, vdd)
    for i, (a, b) in enumerate(zip(bits(start, vdd), bits(end, vdd))):
        t0, t1 = SETTLE_STEP_NS, SETTLE_STEP_NS + 0.05
        lines.append(f"vcode{i} code{i}_source 0 pwl(0 {a} {t0}n {a} {t1}n {b})")
        lines.append(f"rcode{i} code{i}_source code{i} 50")
    lines += lumped_load(starve, LINE_CELLS)
    lines += [".control", "set num_threads=1", "save vbp vbn", f"tran 20p {SETTLE_STOP_NS}n 0 50p",
              f"wrdata {data} v(vbp) v(vbn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(header, netlist, vdd, starve, codes):
    lines = deck_head("trim dac bias voltages", header, netlist, vdd)
    lines += [f"vcode{i} code{i} 0 0" for i in range(5)]
    lines += lumped_load(starve, LINE_CELLS)
    lines += [".control", "set num_threads=1"]
    for code in codes:
        for i, level in enumerate(bits(code, vdd)):
            lines.append(f"alter vcode{i} dc={level}")
        lines += ["op", f"echo bias {code} $&v(vbp) $&v(vbn)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode} on {name}.sp")
    for pattern in [r"^Error", r"simulation\(s\) aborted", r"timestep too small", r"no such vector"]:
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


def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    starve = starve_devices(netlist)

    # bias voltages at DC
    log = ngspice(folder, "bias", op_deck(header, netlist, vdd, starve, [0, 15, 16, 31]))
    bias = rows(log, "bias", 2)
    if set(bias) != {0, 15, 16, 31}:
        fail("missing operating points")
    for code in [0, 16, 31]:
        print(f"vbp_code{code}_v = {bias[code][0]:.4f}")
        print(f"vbn_code{code}_v = {bias[code][1]:.4f}")

    # tap delay against code
    log = ngspice(folder, "sweep", sweep_deck(header, netlist, vdd, starve))
    edges = rows(log, "tapdelay", 2)
    if set(edges) != set(range(CODES)):
        fail(f"tap delay missing at codes {sorted(set(range(CODES)) - set(edges))}")
    delay = {code: (last - first) / (STAGES - 1) * 1e12 for code, (first, last) in edges.items()}
    if any(value <= 0 for value in delay.values()):
        fail("non-positive tap delay")
    steps = [delay[code] - delay[code + 1] for code in range(CODES - 1)]
    print(f"lsb_code0_ps = {delay[0]:.3f}")
    print(f"lsb_code31_ps = {delay[CODES - 1]:.3f}")
    print(f"step_max_pct = {max(abs(s) for s in steps) / LSB_PS * 100:.3f}")
    print(f"step_min_pct = {min(steps) / LSB_PS * 100:.3f}")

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

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
