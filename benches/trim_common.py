"""Search at 27 C and 1.2 V on the corner's process, shared by the lsb, linearity and power benches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import sampling, search  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.2


def trimmed_code():
    header, netlist, folder, vdd, temp = search.environment()
    trim_header = folder / "header_trim.spice"
    trim_header.write_text(search.header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
    code = search.search(trim_header, netlist, folder, TRIM_VDD)
    print(f"trim_code = {code}")
    return code, header, netlist, folder, vdd


def sampling_offsets(header, netlist, folder, vdd, name):
    """Each flip-flop's sampling offset under this sample, in the direction its tap takes on a rising clock edge."""
    values = sampling.offsets(header, netlist, folder / name, vdd, sampling.tap_polarities(search.TAPS))
    even = [value for index, value in enumerate(values) if index % 2 == 0]
    odd = [value for index, value in enumerate(values) if index % 2 == 1]
    print(f"{name}_offset_falling_ps = {sum(even) / len(even) * 1e12:.2f}")
    print(f"{name}_offset_rising_ps = {sum(odd) / len(odd) * 1e12:.2f}")
    print(f"{name}_offset_spread_ps = {(max(values) - min(values)) * 1e12:.2f}")
    return values
