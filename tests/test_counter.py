import numpy as np
import pytest

from achtic.counter import CounterError, captures

# clk_count at 2 ns: rising edges at 1, 3, 5, 7 ns, falling edges at 2, 4, 6, 8 ns
RISE = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9
FALL = np.array([2.0, 4.0, 6.0, 8.0]) * 1e-9


@pytest.mark.parametrize(
    "event, expected",
    [
        (2.9e-9, (1, 2)),
        (3.001e-9, (2, 2)),
        (2.999e-9, (1, 2)),
        (2.001e-9, (1, 2)),
        (1.999e-9, (1, 1)),
        (1.001e-9, (1, 1)),
        (4.001e-9, (2, 3)),
        (6.5e-9, (3, 4)),
    ],
)
def test_captures_around_the_edges(event, expected):
    assert captures(RISE, FALL, event) == expected


def test_event_on_a_rising_edge_counts_that_edge():
    assert captures(RISE, FALL, 3e-9) == (2, 2)


def test_unsorted_edges():
    rise = RISE[[2, 0, 3, 1]]
    fall = FALL[[3, 1, 0, 2]]
    assert captures(rise, fall, 2.9e-9) == (1, 2)
    assert captures(rise, fall, 1.999e-9) == (1, 1)
    assert captures(rise, fall, 4.5e-9) == (2, 3)


def test_captures_are_counts_of_the_record():
    # Edges are numbered from 1 in the record, whatever time it starts at
    assert captures(RISE + 100e-9, FALL + 100e-9, 102.9e-9) == (1, 2)


@pytest.mark.parametrize("event", [0.5e-9, 0.999e-9])
def test_event_before_the_first_rising_edge_fails(event):
    with pytest.raises(CounterError, match="no clk_count rising edge precedes"):
        captures(RISE, FALL, event)


@pytest.mark.parametrize(
    "rise, fall, event",
    [
        (RISE, FALL, 7.5e-9),
        (RISE, FALL[:3], 6.5e-9),
        (RISE[:3], FALL, 5.5e-9),
        (RISE, FALL, 9e-9),
    ],
)
def test_record_ending_before_an_edge_fails(rise, fall, event):
    with pytest.raises(CounterError, match="record ends"):
        captures(rise, fall, event)
