#!/usr/bin/env python3
"""Flow bench: trim_search through the stock OpenROAD flow, then timed at the slow and fast Liberty corners."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": LIBERTY_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SDC = ROOT / "flow" / "trim_search.sdc"
RESULTS = Path("results") / "ihp-sg13g2" / "trim_search" / "base"
LOGS = Path("logs") / "ihp-sg13g2" / "trim_search" / "base"
REPORTS = Path("reports") / "ihp-sg13g2" / "trim_search" / "base"
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]
# a slack beyond this is OpenSTA's infinity: no path was timed
SLACK_LIMIT_NS = 1e3

STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_spef {spef}

set ::clock_tree_built 1
source {sdc}
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {{slew cap fanout}} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {{slew cap fanout}} -digits 4
report_design_area

puts "flow_sta corner = {corner}"
puts "flow_sta setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "flow_sta hold_slack_ns = [format %.4f [worst_slack -min]]"
"""


class ReportError(Exception):
    pass


def fail(message):
    print(f"flow bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# Report parsers

def route_violations(log_text):
    """Violations left by the last iteration of detailed routing, from the route step's log."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise ReportError("the route log has no violation count")
    if not re.search(r"Complete detail routing|DRT-0198", log_text):
        raise ReportError("the route log does not reach the end of detailed routing")
    return int(counts[-1])


def violations_left(log_text, report_text):
    """Violations after detailed routing, where the route log and its DRC report agree."""
    counted = route_violations(log_text)
    listed = drc_report_count(report_text)
    if listed != counted:
        raise ReportError(f"the route log counts {counted} violations and its DRC report lists {listed}")
    return counted


def drc_report_count(report_text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith((" ", "\t")):
            raise ReportError(f"unexpected line in the DRC report: {line.strip()!r}")
    return count


def corner_slacks(log_text, corner):
    """Worst setup and hold slack (ns) that one timing session printed."""
    # check_setup: unconstrained ports or endpoints, loops, clock problems
    problems = re.findall(r"^Warning: There (?:is|are) \d+ .*$", log_text, re.M)
    if problems:
        raise ReportError(f"the constraints are incomplete at the {corner} corner: {'; '.join(problems)}")
    unannotated(log_text)
    figures = {}
    for key, value in re.findall(r"^flow_sta (\w+) = (\S+)\s*$", log_text, re.M):
        if key in figures:
            raise ReportError(f"{key} printed twice")
        figures[key] = value
    if figures.get("corner") != corner:
        raise ReportError(f"the timing log is not of the {corner} corner")
    slacks = {}
    for key in ["setup_slack_ns", "hold_slack_ns"]:
        if key not in figures:
            raise ReportError(f"{key} missing at the {corner} corner")
        try:
            value = float(figures[key])
        except ValueError:
            raise ReportError(f"{key} at the {corner} corner is not a number: {figures[key]!r}") from None
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise ReportError(f"{key} at the {corner} corner is {figures[key]}: no path was timed")
        slacks[key] = value
    return slacks


def unannotated(log_text):
    """Drivers that the SPEF leaves out; only the clock tree's dummy loads, which drive no net, may be among them."""
    lines = log_text.splitlines()
    found = []
    for kind in ["unannotated", "partially unannotated"]:
        heads = [index for index, line in enumerate(lines) if re.fullmatch(rf"Found (\d+) {kind} drivers\.", line)]
        if len(heads) != 1:
            raise ReportError(f"the parasitic annotation report has no single count of {kind} drivers")
        count = int(re.match(r"Found (\d+)", lines[heads[0]]).group(1))
        names = [line.strip() for line in lines[heads[0] + 1:heads[0] + 1 + count]]
        if len(names) != count or not all(names) or any(" " in name for name in names):
            raise ReportError(f"the list of {kind} drivers is cut short")
        found += names
    loaded = [name for name in found if not re.fullmatch(r"clkload\d+/\w+", name)]
    if loaded:
        raise ReportError(f"the SPEF leaves out {', '.join(loaded)}")
    return found


def worst_slacks(per_corner):
    """The worst setup and hold slack over the corners, each corner required."""
    missing = [corner for corner in CORNERS if corner not in per_corner]
    if missing:
        raise ReportError(f"no timing for {', '.join(missing)}")
    return {key: min(per_corner[corner][key] for corner in CORNERS) for key in ["setup_slack_ns", "hold_slack_ns"]}


def design_size(metrics_text):
    """Standard-cell count and area from the flow's final metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the final metrics are not JSON: {error}") from None
    keys = {"cells": "finish__design__instance__count__stdcell", "area_um2": "finish__design__instance__area__stdcell"}
    found = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ReportError(f"{key} missing from the final metrics")
        found[name] = value
    return found


def cpu_seconds(time_text):
    """User plus system time from /usr/bin/time -v."""
    found = {}
    for key in ["User time (seconds)", "System time (seconds)"]:
        match = re.search(re.escape(key) + r":\s*([0-9.]+)", time_text)
        if not match:
            raise ReportError(f"'{key}' missing from the time log")
        found[key] = float(match.group(1))
    return sum(found.values())


# Tool runs

def run_logged(command, folder, name):
    log = folder / f"{name}.log"
    timing = folder / f"{name}.time"
    with open(log, "w") as handle:
        status = subprocess.run(["/usr/bin/time", "-v", "-o", str(timing), *command], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        fail("\n".join([f"{name} exited with {status}, see {log}", *tail]))
    return log.read_text(errors="replace"), cpu_seconds(read(timing))


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    elif len(sys.argv) == 2:
        folder = Path(sys.argv[1])
    else:
        fail("give a run folder, or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path("/usr/bin/time").is_file():
        fail("/usr/bin/time is missing")
    for corner, liberty in CORNERS.items():
        if not liberty.is_file():
            fail(f"the {corner} Liberty is missing: {liberty}")

    # An earlier flow's results in the folder would pass as up to date.
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    try:
        _, flow_cpu = run_logged(["bash", str(ROOT / "flow" / "run.sh"), str(folder)], folder, "flow")

        violations = violations_left(read(folder / LOGS / "5_2_route.log"),
                                     read(folder / REPORTS / "5_route_drc.rpt"))
        size = design_size(read(folder / LOGS / "6_report.json"))

        odb = folder / RESULTS / "6_final.odb"
        spef = folder / RESULTS / "6_final.spef"
        for path in [odb, spef]:
            if not path.is_file():
                raise ReportError(f"{path} is missing")

        # one Liberty a session, so no corner's clock latency leaks into the other's
        per_corner = {}
        sta_cpu = 0.0
        for corner, liberty in CORNERS.items():
            script = folder / f"sta_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(odb=odb, liberty=liberty, spef=spef, sdc=SDC, corner=corner))
            text, cpu = run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(script)], folder,
                                   f"sta_{corner}")
            per_corner[corner] = corner_slacks(text, corner)
            sta_cpu += cpu
        worst = worst_slacks(per_corner)
    except ReportError as error:
        fail(str(error))

    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {per_corner[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {per_corner[corner]['hold_slack_ns']:.4f}")
    print(f"cells = {size['cells']}")
    print(f"area_um2 = {size['area_um2']:.1f}")
    print(f"# cpu_s = {flow_cpu + sta_cpu:.1f} (flow {flow_cpu:.1f}, timing {sta_cpu:.1f}; from /usr/bin/time -v)")


if __name__ == "__main__":
    main()
