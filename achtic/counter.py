"""The chip's coarse counter as the benches emulate it from the clk_count waveform."""

import numpy as np


class CounterError(ValueError):
    pass


def captures(rise_times, fall_times, event):
    """Counts of clk_count rising edges that the counter holds for one event.

    The rising-edge capture is the count just before the first rising edge after the event, and the falling-edge
    capture is the count at the first falling edge after it. Edges are numbered from 1 in the record.
    An event within 1 fs of an edge counts as on it, so that 3.0 * 1e-9 and 3e-9 agree.
    """
    tol = 1e-15
    rise_times = np.sort(np.asarray(rise_times, float))
    fall_times = np.sort(np.asarray(fall_times, float))
    if not np.any(rise_times > event + tol) or not np.any(fall_times > event + tol):
        raise CounterError(f"the record ends before a clk_count edge follows the event at {event:.4g} s")
    if not np.any(rise_times <= event + tol):
        raise CounterError(f"no clk_count rising edge precedes the event at {event:.4g} s")
    rising = int(np.count_nonzero(rise_times <= event + tol))
    next_fall = fall_times[fall_times > event + tol][0]
    falling = int(np.count_nonzero(rise_times <= next_fall + tol))
    return rising, falling
