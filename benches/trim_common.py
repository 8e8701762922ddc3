"""Search at 27 C and 1.2 V on the corner's process, shared by the lsb, linearity and power benches."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import sampling, search  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.2
STOP_SEED_STEP = 100000   # above any sample's own seed, so no stop draw repeats a start draw


def trimmed_code():
    header, netlist, folder, vdd, temp = search.environment()
    trim_header = folder / "header_trim.spice"
    trim_header.write_text(search.header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
    code = search.search(trim_header, netlist, folder, TRIM_VDD)
    print(f"trim_code = {code}")
    return code, header, netlist, folder, vdd


def sampling_offsets(header, netlist, folder, vdd, name):
    """Each flip-flop's sampling offset under this sample, in the direction its tap takes on a rising clock edge.

    The start and the stop bank each take their own draw: the stop bank's decks run under the sample's seed plus
    STOP_SEED_STEP, since one deck under one seed would give both banks the same flip-flops."""
    if name == "stop":
        text = header.read_text()
        text, found = re.subn(r"(?im)(^\.option\b.*\bseed\s*=\s*)(\d+)",
                              lambda match: f"{match[1]}{int(match[2]) + STOP_SEED_STEP}", text)
        if found != 1:
            raise search.SimulationError(f"{header}: no single seed option for the stop bank's own draw")
        header = folder / "header_stop.spice"
        header.write_text(text)
    values = sampling.offsets(header, netlist, folder / name, vdd, sampling.tap_polarities(search.TAPS))
    even = [value for index, value in enumerate(values) if index % 2 == 0]
    odd = [value for index, value in enumerate(values) if index % 2 == 1]
    print(f"{name}_offset_falling_ps = {sum(even) / len(even) * 1e12:.2f}")
    print(f"{name}_offset_rising_ps = {sum(odd) / len(odd) * 1e12:.2f}")
    print(f"{name}_offset_spread_ps = {(max(values) - min(values)) * 1e12:.2f}")
    return values
