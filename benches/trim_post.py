"""trim: code, period in taps and search cycles of a trim search that trim.sp stopped once done rose."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import decode, waves  # noqa: E402

EDGES = ["clk_search", "start_trim", "busy", "launch", "done", "error", "saturated"]
WORDS = [f"code{bit}" for bit in (4, 3, 2, 1, 0)] + [f"ts{index}" for index in range(40)]
SEARCH_PERIOD = 8e-9
# the logic reads each launch's word at the next search edge; the bench reads it 100 ps before
READ_BEFORE = 0.1e-9


class TrimError(ValueError):
    pass


def clip(signals, end):
    """Drop the samples after end: linearize fills the rest of the requested span once the run stopped early."""
    clipped = {}
    for name, (time, value) in signals.items():
        keep = time <= end + 1e-15
        clipped[name] = (time[keep], value[keep])
    return clipped


def code_at(words, when, vdd):
    return sum(waves.bit_at(*words[f"code{bit}"], when, vdd) << bit for bit in range(5))


def word_at(words, when, vdd):
    return "".join(str(waves.bit_at(*words[f"ts{index}"], when, vdd)) for index in range(40))


def rose(signal, half):
    return len(waves.crossings(*signal, half, "rise")) > 0


def usage(text):
    """CPU and wall seconds from ngspice's rusage: (analysis time, elapsed time)."""
    found = {}
    for key, label in (("cpu", "Total analysis time"), ("wall", "Total elapsed time")):
        match = re.search(label + r" \(seconds\) = ([0-9.eE+-]+)", text)
        if not match:
            raise TrimError(f"rusage holds no line '{label}'")
        found[key] = float(match.group(1))
    return found["cpu"], found["wall"]


def search_result(edges, words, vdd):
    """Code, flags, cycles to done and each launch's trial, word and count of a search that ended on done."""
    half = vdd / 2
    end = edges["done"][0][-1]
    words = clip(words, end)

    requests = waves.crossings(*edges["start_trim"], half)
    if len(requests) != 1:
        raise TrimError(f"start_trim rose {len(requests)} times, not once")
    search_edges = waves.crossings(*edges["clk_search"], half)
    search_edges = search_edges[search_edges > requests[0]]
    if len(search_edges) == 0:
        raise TrimError("no clk_search edge follows start_trim")
    first_edge = search_edges[0]
    done = waves.crossings(*edges["done"], half)
    if len(done) == 0:
        raise TrimError(f"done never rose by {end * 1e9:.1f} ns")

    # the code has stood since the last decision, four search cycles before done
    code = code_at(words, done[0] - SEARCH_PERIOD / 2, vdd)

    trials = []
    for up in waves.crossings(*edges["launch"], half):
        trial = code_at(words, up, vdd)
        word = word_at(words, up + SEARCH_PERIOD - READ_BEFORE, vdd)
        trials.append((trial, word, decode.trim_count(word)))
    if not trials:
        raise TrimError("launch never rose")

    return {
        "code": code,
        "error": int(rose(edges["error"], half)),
        "saturated": int(rose(edges["saturated"], half)),
        "done_cycle": int(np.ceil((done[0] - first_edge) / SEARCH_PERIOD)) + 1,
        "done_ns": done[0] * 1e9,
        "trials": trials,
    }


def period_taps(result):
    """Count at the searched code, from the last launch that tried it."""
    at_code = [count for trial, _, count in result["trials"] if trial == result["code"]]
    if not at_code:
        raise TrimError(f"no launch tried code {result['code']}, so its period in taps was never sampled")
    if at_code[-1] is None:
        raise TrimError(f"the word at code {result['code']} holds no second rising transition")
    return at_code[-1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    edges = waves.read_wrdata(folder / "trim_edges.txt", EDGES)
    words = waves.read_wrdata(folder / "trim_words.txt", WORDS)
    result = search_result(edges, words, vdd)

    for trial, word, count in result["trials"]:
        print(f"* trial {trial:2d} word {word} count {count}")
    print(f"code = {result['code']}")
    print(f"error = {result['error']}")
    print(f"saturated = {result['saturated']}")
    print(f"done_cycle = {result['done_cycle']}")
    print(f"done_ns = {result['done_ns']:.3f}")

    cpu, wall = usage((folder / "trim_rusage.txt").read_text())
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")

    # last, since a code that no launch tried has no period to print
    print(f"period_taps = {period_taps(result)}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, decode.WordError, waves.WaveError, OSError) as error:
        sys.exit(f"trim: {error}")
