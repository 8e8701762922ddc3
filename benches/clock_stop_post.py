"""clock_stop: flags and code at the end of a search whose clk_ref stopped before the first launch."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import waves  # noqa: E402

NAMES = ["clk_ref", "clk_search", "start_trim", "code4", "code3", "code2", "code1", "code0", "busy", "launch",
         "witness", "done", "error", "saturated", "tw", "gated"] + [f"events{bit}" for bit in range(9, -1, -1)]

SEARCH_PERIOD = 8e-9
FUSE = 0b01010
RUN_END = 43.5e-9


def code_at(signals, when, vdd):
    return sum(waves.bit_at(*signals[f"code{bit}"], when, vdd) << bit for bit in range(5))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    signals = waves.read_wrdata(folder / "clock_stop.txt", NAMES)
    half = vdd / 2
    end = signals["error"][0][-1]
    if end < RUN_END:
        raise SystemExit(f"the record ends at {end * 1e9:.3f} ns, before {RUN_END * 1e9:.1f} ns")

    # search schedule
    trim_request = waves.crossings(*signals["start_trim"], half)
    if len(trim_request) != 1:
        raise SystemExit(f"start_trim rose {len(trim_request)} times")
    search_edges = waves.crossings(*signals["clk_search"], half)
    first_edge = search_edges[search_edges > trim_request[0]][0]
    launch_up = waves.crossings(*signals["launch"], half)
    if len(launch_up) == 0:
        raise SystemExit("launch never rose")
    last_clock = waves.crossings(*signals["clk_ref"], half)[-1]
    print(f"launch_count = {len(launch_up)}")
    print(f"last_clk_ref_rise_to_launch_ns = {(launch_up[0] - last_clock) * 1e9:.3f}")

    # The start tree must see no edge at all, so tw keeps the level it powered up with.
    gated = waves.crossings(*signals["gated"], half)
    print(f"gated_pulses = {int(np.count_nonzero(gated > launch_up[0]))}")
    print(f"tw_moved = {int(waves.bit_at(*signals['tw'], first_edge, vdd) != waves.bit_at(*signals['tw'], end, vdd))}")
    print(f"code_during_search = {code_at(signals, launch_up[0], vdd)}")

    error_rise = waves.crossings(*signals["error"], half)
    if len(error_rise):
        print(f"error_cycle = {int(np.ceil((error_rise[0] - first_edge) / SEARCH_PERIOD))}")

    # flags and code at the end of the run
    print(f"error = {waves.bit_at(*signals['error'], end, vdd)}")
    print(f"code_is_fuse = {int(code_at(signals, end, vdd) == FUSE)}")
    print(f"busy = {waves.bit_at(*signals['busy'], end, vdd)}")
    print(f"done = {waves.bit_at(*signals['done'], end, vdd)}")

    # logic clock events per clk_search edge
    changes = len(search_edges) + len(waves.crossings(*signals["clk_search"], half, "fall"))
    events = sum(waves.bit_at(*signals[f"events{bit}"], end, vdd) << bit for bit in range(10))
    print(f"clock_events_per_edge = {events / changes:.3f}")

    # ngspice's own account of the run
    usage = folder / "clock_stop_rusage.txt"
    found = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", usage.read_text()) if usage.is_file() else None
    if not found:
        raise SystemExit(f"{usage}: no analysis time")
    print(f"# ngspice analysis time {float(found.group(1)):.1f} CPU s for {end * 1e9:.1f} ns")


if __name__ == "__main__":
    main()
