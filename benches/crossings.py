#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, and their table (make crossings)."""
import argparse
import hashlib
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
LIMITS = ["signoff/achtic.limits.toml", "signoff/achtic.toml"]

# the longest first, so that the short ones fill in behind them
BENCHES = ["clockstop", "lsb", "hold", "dac", "tap_load"]
SKIPPED = {
    "macro": "the whole macro with its trim, 48 to 78 CPU minutes a run in the clean-clone runs",
    "linearity": "23 runs of 7 to 14 CPU minutes at sign-off",
    "power": "the whole macro with a search, and its row is set at typical alone",
}


class CrossingError(Exception):
    pass


def crossings(config):
    """The configuration's own corners, by name: (process, vdd, temp, passives)."""
    table = tomllib.loads(config.read_text())
    found = {}
    for corner in table.get("corner", []):
        passives = {corner.get(key) for key in ("res", "cap", "hbt")}
        if len(passives) != 1 or None in passives:
            raise CrossingError(f"{corner['name']}: res, cap and hbt must be set and alike")
        found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]), passives.pop())
    if not found:
        raise CrossingError(f"{config}: no corners")
    return found


def rows(files):
    """Rows of the sign-off configurations by bench: name, figure, min, max, unit."""
    found = {}
    for path in files:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bench, figure = spec["figure"].split(".", 1)
            found.setdefault(bench, []).append(
                {"name": spec["name"], "figure": figure, "min": spec.get("min"), "max": spec.get("max"),
                 "unit": spec.get("unit", ""), "at": spec.get("at", {})})
    return found


# one run

def run(bench, crossing, point, out):
    _, vdd, temp, _ = point
    log = out / "logs" / f"{bench}.{crossing}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--at", f"vdd={vdd:g}",
               "--at", f"temp={temp:g}", "-j", "1", "--out", str(out / "runs" / f"{bench}.{crossing}")]
    started = time.time()
    with open(log, "w") as stream:
        stream.write("# " + " ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, which getrusage cannot split between two runs at once
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log, "a") as stream:
        stream.write(f"# exit = {process.returncode}\n")
        stream.write(f"# cpu_s = {usage.ru_utime + usage.ru_stime:.1f}\n")
        stream.write(f"# wall_s = {time.time() - started:.1f}\n")
    print(f"{bench} at {crossing}: exit {process.returncode}", flush=True)


# reading a run's log

def parse_log(text, bench, crossing):
    """Figures, row verdicts, exit code and CPU seconds of one run's log; a run that did not finish fails."""
    figures, verdicts, trailer = None, {}, {}
    figure_line = re.compile(rf"^{re.escape(bench)} {re.escape(crossing)}(?: \S+=\S+)*: (.*)$")
    row_line = re.compile(r"^row (\S+), (met|missed) on the (\w+): (\S+)")
    for line in text.splitlines():
        if match := figure_line.match(line):
            if figures is not None:
                raise CrossingError(f"two figure lines for {bench} at {crossing}")
            figures = {}
            # signoff sim cuts a long line short with "and N more"; the rows below still give those figures
            for item in re.sub(r" and \d+ more$", "", match.group(1)).split(", "):
                name, _, value = item.partition("=")
                # a figure printed more than once comes as its least and greatest value, 1.2..3.4
                try:
                    figures[name] = tuple(float(part) for part in value.split(".."))
                except ValueError:
                    raise CrossingError(f"unparsed figure '{item}' of {bench} at {crossing}") from None
                if not name or len(figures[name]) > 2:
                    raise CrossingError(f"unparsed figure '{item}' of {bench} at {crossing}")
        elif match := row_line.match(line):
            verdicts[match.group(1)] = (match.group(2), match.group(3), float(match.group(4)))
        elif line.startswith("row "):
            raise CrossingError(f"unparsed row line of {bench} at {crossing}: {line}")
        elif match := re.match(r"^# (exit|cpu_s) = (\S+)$", line):
            trailer[match.group(1)] = float(match.group(2))
    if "exit" not in trailer or "cpu_s" not in trailer:
        raise CrossingError(f"{bench} at {crossing}: the run did not finish")
    if figures is None:
        raise CrossingError(f"{bench} at {crossing}: no figures (exit {trailer['exit']:g})")
    # signoff sim exits 1 on a missed row, which is a result; any other failure is not
    if trailer["exit"] not in (0, 1) or (trailer["exit"] == 1) != any(v[0] == "missed" for v in verdicts.values()):
        raise CrossingError(f"{bench} at {crossing}: exit {trailer['exit']:g} with rows {verdicts}")
    return figures, verdicts, trailer["cpu_s"]


def applies(row, point):
    """Whether a row's own supply and temperature take in the crossing's; a row pinned elsewhere is shown only."""
    _, vdd, temp, _ = point
    for name, value in (("vdd", vdd), ("temp", temp)):
        allowed = row.get("at", {}).get(name)
        if allowed is None:
            continue
        allowed = allowed if isinstance(allowed, list) else [allowed]
        if not any(abs(float(level) - value) < 1e-9 for level in allowed):
            return False
    return True


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if row["min"] is not None else f"at most {row['max']:g}"


def margin(row, value):
    """Distance to the nearer limit, negative where the row is missed."""
    sides = []
    if row["min"] is not None:
        sides.append(value - row["min"])
    if row["max"] is not None:
        sides.append(row["max"] - value)
    return min(sides)


def line_view(folder):
    """Which line a run simulated, from the netlists that signoff copied into its folder."""
    for name, view in [("delay_line.spice", "extracted line"), ("delay_cell.schematic.spice", "schematic line")]:
        path = folder / "netlists" / name
        if path.is_file():
            return f"{view} ({hashlib.md5(path.read_bytes()).hexdigest()[:8]})"
    return "no line in this bench"


def table(out, points, bench_rows, benches):
    """build/crossings/table.md from every run's log; any failed run or missing figure fails afterwards."""
    errors, lines, misses, cpu = [], [], [], {}
    for bench in benches:
        results = {}
        for crossing in points:
            log = out / "logs" / f"{bench}.{crossing}.log"
            try:
                if not log.is_file():
                    raise CrossingError(f"{bench} at {crossing}: no log {log}")
                results[crossing] = parse_log(log.read_text(), bench, crossing)
            except CrossingError as error:
                errors.append(str(error))
                lines.append(f"| {bench} | {crossing} | run failed | | | | |")
        expected = {row["figure"] for row in bench_rows.get(bench, [])}
        for figures, _, _ in results.values():
            expected |= set(figures)
        for crossing, (figures, verdicts, cpu_s) in results.items():
            cpu[f"{bench}.{crossing}"] = (cpu_s, line_view(out / "runs" / f"{bench}.{crossing}"))
            # a figure cut from a long figure line is still printed on its row's line
            for row in bench_rows.get(bench, []):
                if row["figure"] not in figures and row["name"] in verdicts:
                    figures[row["figure"]] = (verdicts[row["name"]][2],)
            for name in sorted(expected - set(figures)):
                errors.append(f"{bench} at {crossing}: figure {name} missing")
                lines.append(f"| {bench} | {crossing} | {name} | missing | | | |")
            judged = {}
            for row in bench_rows.get(bench, []):
                if row["name"] not in verdicts:
                    errors.append(f"{bench} at {crossing}: no verdict for row {row['name']}")
                    continue
                if row["figure"] in figures:
                    judged.setdefault(row["figure"], []).append(row)
            for name in sorted(set(figures) & expected):
                values = figures[name]
                value = "..".join(f"{part:g}" for part in values)
                if name not in judged:
                    lines.append(f"| {bench} | {crossing} | {name} | {value} | no row | | |")
                for row in judged.get(name, []):
                    status, view, _ = verdicts[row["name"]]
                    room = min(margin(row, part) for part in values)
                    if (room >= 0) != (status == "met"):
                        errors.append(f"{bench} at {crossing}: row {row['name']} {status} at margin {room:g}")
                    verdict = "pass" if status == "met" else "miss"
                    if not applies(row, points[crossing]):
                        verdict = f"not judged here, {'within' if status == 'met' else 'outside'}"
                    lines.append(f"| {bench} | {crossing} | {name} | {value} | {row['name']}: {limit_text(row)} "
                                 f"{row['unit']} | {room:.4g} | {verdict} |")
                    if verdict == "miss":
                        misses.append(f"{bench}:{crossing}:{row['name']} = {value} {row['unit']} "
                                      f"({limit_text(row)}, {view})")

    text = ["# Crossings", "",
            f"Generated by benches/crossings.py from the runs in {out}/logs, {date.today().isoformat()}.", "",
            "| crossing | process | vdd (V) | temp (C) | res, cap, hbt |", "|---|---|---|---|---|"]
    text += [f"| {name} | {p} | {v:g} | {t:g} | {r} |" for name, (p, v, t, r) in points.items()]
    text += ["", "| bench | crossing | figure | value | row and limit | margin | pass/miss |",
             "|---|---|---|---|---|---|---|"] + lines
    text += ["", "Not run: " + "; ".join(f"{name} ({reason})" for name, reason in SKIPPED.items()) + ".", ""]
    text += ["| run | CPU s | line netlist |", "|---|---|---|"]
    text += [f"| {name} | {seconds:.1f} | {view} |" for name, (seconds, view) in cpu.items()]
    text += ["", f"Misses: {len(misses)}"] + [f"- {miss}" for miss in misses]
    text += ["", f"Errors: {len(errors)}"] + [f"- {error}" for error in errors]
    (out / "table.md").write_text("\n".join(text) + "\n")
    return errors, misses


def git_state():
    """The commit, what differs from it, and the drawn line, since other work may change the tree during a run."""
    head = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True, text=True).stdout
    status = subprocess.run(["git", "status", "--short", "cells", "spice", "benches", "achtic", "signoff", "layout"],
                            cwd=ROOT, capture_output=True, text=True).stdout
    layout = ROOT / "build" / "layout" / "delay_line.gds"
    digest = hashlib.md5(layout.read_bytes()).hexdigest() if layout.is_file() else "missing"
    return f"commit {head.strip()}\n{status}delay_line.gds md5 {digest}\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="rebuild the table from the logs in OUT")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="these benches alone")
    parser.add_argument("--crossing", action="append", help="these crossings alone; the other logs are kept")
    args = parser.parse_args()
    out = args.out.resolve()
    benches = args.bench or BENCHES
    try:
        points = crossings(ROOT / CONFIG)
        bench_rows = rows([ROOT / path for path in LIMITS])
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")

    if not args.table_only:
        chosen = args.crossing or list(points)
        unknown = set(chosen) - set(points)
        if unknown:
            sys.exit(f"crossings: no crossing {', '.join(sorted(unknown))} in {CONFIG}")
        (out / "logs").mkdir(parents=True, exist_ok=True)
        for bench in benches:
            for crossing in chosen:
                (out / "logs" / f"{bench}.{crossing}.log").unlink(missing_ok=True)
        (out / "state_start.txt").write_text(git_state())
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(run, bench, crossing, points[crossing], out)
                    for bench in benches for crossing in chosen]
            for job in jobs:
                job.result()
        (out / "state_end.txt").write_text(git_state())

    errors, misses = table(out, points, bench_rows, benches)
    print(f"{out / 'table.md'}: {len(misses)} misses")
    if errors:
        print("\n".join(errors), file=sys.stderr)
        sys.exit(f"crossings: {len(errors)} errors")


if __name__ == "__main__":
    main()
