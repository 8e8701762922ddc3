"""Bisection of flip-flop sampling offsets against a stand-in for ngspice with known offsets."""

import re
from pathlib import Path

import pytest

from achtic import sampling, search


VDD = 1.2
LAG = 2.0e-12                       # tap node behind its source's ramp midpoint
LEAF = [sampling.CLOCK_NS[1] * 1e-9 + 0.1e-9 + leaf * 1.0e-12 for leaf in range(8)]   # 100 ps after the clock edge


def fake_run(known_offsets):
    """Answers a sampling deck as flip-flops whose offsets against their leaves are known_offsets."""
    def run(deck_text, folder, name):
        values = {f"leaf_{leaf}": LEAF[leaf] for leaf in range(8)}
        for match in re.finditer(r"(?m)^vd(\d+) \S+ 0 pwl\(0 \{(\d)\*vdd\} ([\d.]+)n \S+ ([\d.]+)n \{(\d)\*vdd\}\)",
                                 deck_text):
            index, old, start, end, new = int(match[1]), int(match[2]), float(match[3]), float(match[4]), int(match[5])
            crossing = (start + end) / 2 * 1e-9 + LAG
            values[f"tap_{index}"] = crossing
            taken = crossing < LEAF[index // 5] + known_offsets[index]
            # every flip-flop's q is its tap inverted
            values[f"q_{index}"] = (1 - (new if taken else old)) * VDD
        return values
    return run


def test_bisection_finds_known_offsets(monkeypatch):
    known = [(-57.3 if index % 2 else -48.6) * 1e-12 + index * 0.37e-12 for index in range(40)]
    monkeypatch.setattr(sampling.search, "run", fake_run(known))
    found = sampling.offsets(Path("h"), Path("n"), Path("."), VDD, sampling.tap_polarities(40))
    assert len(found) == 40
    for got, want in zip(found, known):
        assert abs(got - want) <= sampling.RESOLUTION_PS / 2 * 1e-12


def test_offset_outside_the_bracket_fails(monkeypatch):
    known = [-50e-12] * 40
    known[7] = 0.0
    monkeypatch.setattr(sampling.search, "run", fake_run(known))
    with pytest.raises(search.SimulationError, match="flip-flop 7 took a tap 8 ps before its leaf"):
        sampling.offsets(Path("h"), Path("n"), Path("."), VDD, sampling.tap_polarities(40))


def test_a_flip_flop_that_never_takes_the_tap_fails(monkeypatch):
    known = [0.0] * 40
    known[3] = -400e-12
    monkeypatch.setattr(sampling.search, "run", fake_run(known))
    with pytest.raises(search.SimulationError, match="flip-flop 3 missed a tap 200 ps before its clock"):
        sampling.offsets(Path("h"), Path("n"), Path("."), VDD, sampling.tap_polarities(40))


def test_polarities_alternate_from_a_falling_tap_0():
    assert sampling.tap_polarities(4) == [False, True, False, True]


@pytest.mark.parametrize("count", [0, 41])
def test_bank_size_is_checked(count):
    with pytest.raises(ValueError):
        sampling.offsets(Path("h"), Path("n"), Path("."), VDD, [True] * count)


def test_a_flip_flop_that_needs_the_tap_too_early_fails(monkeypatch):
    known = [-50e-12] * 40
    known[12] = -130e-12
    monkeypatch.setattr(sampling.search, "run", fake_run(known))
    with pytest.raises(search.SimulationError, match="flip-flop 12 missed a tap 104 ps before its leaf"):
        sampling.offsets(Path("h"), Path("n"), Path("."), VDD, sampling.tap_polarities(40))


def test_deck_builds_leaves_and_flip_flops_as_the_bank_does():
    text = sampling.deck(Path("h"), Path("n"), VDD, [2.0] * 10, sampling.tap_polarities(10))
    assert "xleaf3 clk ck3 ckb3 ckd3 vdd 0 tree_leaf" in text
    assert "xdummy3 0 ck3 ckb3 ckd3 qdummy3 vdd 0 tg_dff" in text
    assert "xff7 d7 ck1 ckb1 ckd1 q7 vdd 0 tg_dff" in text
    # odd taps are restored by an inverter, even taps drive the word load directly
    assert "xrestore7 word7 q7 vdd 0 sg13g2_inv_1" in text
    assert "xrestore6 " not in text and "xload6 qload6 q6 vdd 0 sg13g2_inv_1" in text


def test_bisection_takes_a_probe_and_one_deck_an_iteration(monkeypatch):
    known = [-50e-12 + index * 0.5e-12 for index in range(40)]
    decks = []
    answer = fake_run(known)

    def counting_run(deck_text, folder, name):
        decks.append(name)
        return answer(deck_text, folder, name)
    monkeypatch.setattr(sampling.search, "run", counting_run)
    sampling.offsets(Path("h"), Path("n"), Path("."), VDD, sampling.tap_polarities(40))
    assert decks == ["sampling_probe"] + [f"sampling_{step}" for step in range(sampling.ITERATIONS)]
