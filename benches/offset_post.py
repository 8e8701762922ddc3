"""offset: start-to-stop offset of a zero interval in this run's LSB, from the words that offset.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import decode, extract, waves  # noqa: E402

EDGES = ["start", "ev_start", "ev_stop", "tap1", "tap39"]
WORDS = [f"ts{i}" for i in range(40)] + [f"tp{i}" for i in range(40)]
# words are read just before the next event; at ss_1v08_m40 a bit still moves 1.4 ns after its event
READ_AFTER = 2.4e-9


def word(words, prefix, when, vdd):
    return "".join(str(waves.bit_at(*words[f"{prefix}{i}"], when, vdd)) for i in range(40))


folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
edges = waves.read_wrdata(folder / "offset_edges.txt", EDGES)
words = waves.read_wrdata(folder / "offset_words.txt", WORDS)

events = waves.crossings(*edges["start"], vdd / 2)
if len(events) != 8:
    raise SystemExit(f"expected 8 events, found {len(events)}")
starts = [word(words, "ts", event + READ_AFTER, vdd) for event in events]
stops = [word(words, "tp", event + READ_AFTER, vdd) for event in events]
for start, stop in zip(starts, stops):
    print(f"* start {start} tap {decode.edge_position(start)}, stop {stop} tap {decode.edge_position(stop)}")

# arrival skew of the two trees' counter outputs, for the record
ev_start = waves.crossings(*edges["ev_start"], vdd / 2)
ev_stop = waves.crossings(*edges["ev_stop"], vdd / 2)
print(f"event_skew_ps = {float(np.mean(ev_stop[:8] - ev_start[:8])) * 1e12:.3f}")

first = waves.crossings(*edges["tap1"], vdd / 2)
last = waves.crossings(*edges["tap39"], vdd / 2)
# odd taps carry the clock's polarity
lsb = np.mean([(last[(last > t + 1.5e-9) & (last < t + 3.3e-9)][0] - t) / 38 for t in first[2:6]])
print(f"lsb_ps = {lsb * 1e12:.3f}")
print(f"offset_lsb = {extract.offset_lsb(starts, stops):.4f}")
