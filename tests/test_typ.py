import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest
from ramps import EDGE, VDD, digital

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "typ"
sys.path.insert(0, str(ROOT))

from achtic import waves  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


typ = load("typ")
trim_post = load("trim_post")

# words of a conversion at typical (macro bench): start at tap 29, stop at tap 18
START_WORD = "0000000000000011111111111111110000000000"
STOP_WORD = "0011111111111111111000000000000000111111"


def measures(start=START_WORD, stop=STOP_WORD, lsb=61e-12):
    values = {f"line_{index}": 2.2e-9 + index * lsb for index in range(40)}
    for prefix, word in (("start", start), ("stop", stop)):
        for index, bit in enumerate(word):
            values[f"{prefix}_{index}"] = values[f"{prefix}_early_{index}"] = 1.19 if bit == "1" else 0.01
    return values


def conversion_edges(start_event=4.689e-9, stop_event=5.99e-9):
    """clk_count rising 0.79 ns after each 2 ns clock edge, and each tree's event, if any, rising once."""
    time = np.arange(0.0, 9e-9, 5e-12)
    count = sorted([0.79e-9 + 2e-9 * k for k in range(5)] + [1.8e-9 + 2e-9 * k for k in range(4)])
    return {"clk_count": (time, digital(time, count)),
            "ev_start": (time, digital(time, [start_event])),
            "ev_stop": (time, digital(time, [stop_event] if stop_event else []))}


def test_conversion_known_answer():
    result = typ.conversion(measures(), conversion_edges(), VDD, 4.025e-9, 5.325e-9)
    assert result["words"] == {"start": START_WORD, "stop": STOP_WORD}
    assert result["taps"] == {"start": 29, "stop": 18}
    assert result["captures"] == {"start": (2, 3), "stop": (3, 4)}
    assert result["lsb"] == pytest.approx(61e-12)
    # one clock period less eleven taps
    assert result["interval_nominal"] == pytest.approx(2e-9 - 11 * 62.5e-12)
    assert result["interval_own"] == pytest.approx(2e-9 - 11 * 61e-12)


def test_stop_before_start_is_negative():
    swapped = measures(start=STOP_WORD, stop=START_WORD)
    edges = conversion_edges(start_event=5.99e-9, stop_event=4.689e-9)
    result = typ.conversion(swapped, edges, VDD, 5.325e-9, 4.025e-9)
    assert result["captures"] == {"start": (3, 4), "stop": (2, 3)}
    assert result["interval_nominal"] == pytest.approx(-(2e-9 - 11 * 62.5e-12))


def test_a_bit_between_the_rails_fails():
    values = measures()
    values["stop_7"] = 0.6
    with pytest.raises(typ.ConversionError, match="stop_7"):
        typ.conversion(values, conversion_edges(), VDD, 4.025e-9, 5.325e-9)


def test_a_word_that_still_moves_fails():
    values = measures()
    values["start_early_20"] = 0.01
    with pytest.raises(typ.ConversionError, match="still moved"):
        typ.conversion(values, conversion_edges(), VDD, 4.025e-9, 5.325e-9)


def test_a_missing_measure_fails():
    values = measures()
    del values["start_39"]
    with pytest.raises(typ.ConversionError, match="start_39"):
        typ.conversion(values, conversion_edges(), VDD, 4.025e-9, 5.325e-9)


def test_a_stop_event_that_never_came_fails():
    with pytest.raises(typ.ConversionError, match="ev_stop"):
        typ.conversion(measures(), conversion_edges(stop_event=None), VDD, 4.025e-9, 5.325e-9)


# A short search: trim request at 2 ns, search edges from 9 ns, trial 16 (no second transition) launched at
# 33.1 ns and dropped, trial 8 (32 taps) launched at 65.1 ns and kept, done at 81.1 ns. The run stops when done
# passes 0.8 V; the word file runs on to 90 ns with zeros, as linearize leaves it.
DROPPED = "1111100000000000000000111111111111111111"
KEPT = "1111100000000000000011111111111111111000"
DONE = 81.1e-9


def search_waveforms(done=True, second_trial=8):
    stop = DONE + EDGE * 0.8 / VDD if done else 90e-9
    time = np.append(np.arange(0.0, stop, 10e-12), stop)
    search_edges = [t * 1e-9 for k in range(11) for t in (1 + 8 * k, 5 + 8 * k)]
    search_edges = [t for t in search_edges if t < stop]
    edges = {
        "clk_search": (time, digital(time, search_edges)),
        "start_trim": (time, digital(time, [2e-9])),
        "busy": (time, digital(time, [9.1e-9, DONE])),
        "launch": (time, digital(time, [33.1e-9, 41.1e-9, 65.1e-9, 73.1e-9])),
        "done": (time, digital(time, [DONE] if done else [])),
        "error": (time, np.zeros_like(time)),
        "saturated": (time, np.zeros_like(time)),
    }

    grid = np.arange(0.0, 90.05e-9, 0.1e-9)
    words = {}
    for bit in range(5):
        level = ((16 >> bit) & 1) * (grid >= 9.1e-9) * (grid < 41.1e-9) + \
            ((second_trial >> bit) & 1) * (grid >= 41.1e-9)
        words[f"code{bit}"] = (grid, level * VDD)
    for index in range(40):
        level = np.where(grid < 49.1e-9, int(DROPPED[index]), int(KEPT[index])) * VDD
        words[f"ts{index}"] = (grid, np.where(grid <= stop, level, 0.0))
    for name in words:
        if name.startswith("code"):
            words[name] = (grid, np.where(grid <= stop, words[name][1], 0.0))
    return edges, words


def test_search_known_answer():
    result = trim_post.search_result(*search_waveforms(), VDD)
    assert result["code"] == 8
    assert [(trial, count) for trial, _, count in result["trials"]] == [(16, None), (8, 32)]
    assert result["trials"][1][1] == KEPT
    assert result["done_cycle"] == 11
    assert (result["error"], result["saturated"]) == (0, 0)
    assert trim_post.period_taps(result) == 32


def test_a_search_without_done_fails():
    with pytest.raises(trim_post.TrimError, match="done never rose"):
        trim_post.search_result(*search_waveforms(done=False), VDD)


def test_a_code_that_no_launch_tried_has_no_period():
    result = trim_post.search_result(*search_waveforms(), VDD)
    result["code"] = 12
    with pytest.raises(trim_post.TrimError, match="no launch tried code 12"):
        trim_post.period_taps(result)


def test_a_word_bit_between_the_rails_fails():
    edges, words = search_waveforms()
    time, value = words["ts20"]
    words["ts20"] = (time, np.where((time > 70e-9) & (time < 75e-9), VDD / 2, value))
    with pytest.raises(waves.WaveError, match="no valid logic level"):
        trim_post.search_result(edges, words, VDD)


def test_rusage_known_answer_and_garbled():
    assert trim_post.usage((CASES / "rusage.txt").read_text()) == (2711.5, 2746.9)
    with pytest.raises(trim_post.TrimError, match="elapsed"):
        trim_post.usage((CASES / "rusage_garbled.txt").read_text())
