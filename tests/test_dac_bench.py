import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac  # noqa: E402


def settled_log(delays_ps, drift_ps=0.0, late=None):
    """A settled deck's echo lines: each code's two periods and the second period's tap-32 crossings."""
    lines = ["Circuit: trim dac steps with the loaded line running"]
    for code, _, first, end in dac.settled_schedule():
        later = delays_ps[code] * 1e-12
        earlier = later - drift_ps * 1e-12
        crossing = (end - 0.5) * 1e-9 if code != late else (end + 0.1) * 1e-9
        lines.append(f"settled {code} {earlier:.6e} {later:.6e} {crossing - 1e-9:.6e} {crossing:.6e}")
    return "\n".join(lines) + "\n"


def line_delays(base=36, floor=25.0, starved=1800.0):
    return {code: floor + starved / (base + code) for code in dac.SETTLED_CODES}


def test_settled_delays_known_answer():
    delays = line_delays()
    found = dac.settled_delays(settled_log(delays))
    assert set(found) == set(dac.SETTLED_CODES)
    for code, value in delays.items():
        assert found[code] == pytest.approx(value, abs=1e-4)


def test_neighbour_steps_pick_code_and_next():
    delays = line_delays()
    steps = dac.neighbour_steps(delays)
    assert set(steps) == {0, 1, 2, 3, 7, 15}
    assert steps[0] == pytest.approx(1800 / 36 - 1800 / 37)
    assert max(steps, key=steps.get) == 0


def test_largest_step_found_in_both_orders():
    rising = {0: 80.0, 1: 78.0, 2: 75.0, 3: 74.0}
    falling = {0: 80.0, 1: 77.0, 2: 75.0, 3: 74.0}
    assert max(dac.neighbour_steps(rising).values()) == pytest.approx(3.0)
    assert max(dac.neighbour_steps(falling).values()) == pytest.approx(3.0)


def test_no_neighbours_fails():
    with pytest.raises(SystemExit):
        dac.neighbour_steps({0: 80.0, 2: 75.0})


def test_unsettled_bias_fails():
    with pytest.raises(SystemExit):
        dac.settled_delays(settled_log(line_delays(), drift_ps=0.1))


def test_edge_after_the_code_change_fails():
    with pytest.raises(SystemExit):
        dac.settled_delays(settled_log(line_delays(), late=7))


def test_missing_code_fails():
    text = "".join(line for line in settled_log(line_delays()).splitlines(True) if not line.startswith("settled 3 "))
    with pytest.raises(SystemExit):
        dac.settled_delays(text)


def test_garbled_line_fails():
    text = settled_log(line_delays()).replace("settled 4 ", "settled 4 nan? ", 1)
    with pytest.raises(SystemExit):
        dac.settled_delays(text)


def test_schedule_holds_every_code_past_its_settle():
    previous = None
    for code, start, first, end in dac.settled_schedule():
        settle = dac.FIRST_SETTLE_NS if previous is None else dac.SETTLE_BASE_NS
        assert 0.2 + dac.CLOCK_PERIOD_NS * (first - 1) >= start + settle
        assert end - (0.2 + dac.CLOCK_PERIOD_NS * first + 1.05) >= dac.SPAN_NS - 1e-9
        previous = code
