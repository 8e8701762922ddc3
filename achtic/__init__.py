"""Achtic TDC macro: word decoding and measurement extraction."""

from achtic.decode import (
    WordError,
    coarse_count,
    edge_position,
    event_time,
    filter_bubbles,
    interval,
    parse_word,
    read_words,
    trim_count,
)
from achtic.extract import (
    dnl,
    inl,
    lsb_from_crossings,
    offset_lsb,
    read_numbers,
    worst,
)

__all__ = [
    "WordError",
    "coarse_count",
    "dnl",
    "edge_position",
    "event_time",
    "filter_bubbles",
    "inl",
    "interval",
    "lsb_from_crossings",
    "offset_lsb",
    "parse_word",
    "read_numbers",
    "read_words",
    "trim_count",
    "worst",
]
