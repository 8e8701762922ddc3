"""Search at 27 C and 1.2 V on the corner's process, shared by the drift, dnl and inl benches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import search  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.2


def trimmed_code():
    header, netlist, folder, vdd, temp = search.environment()
    trim_header = folder / "header_trim.spice"
    trim_header.write_text(search.header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
    code = search.search(trim_header, netlist, folder, TRIM_VDD)
    print(f"trim_code = {code}")
    return code, header, netlist, folder, vdd


def thresholds(taps, leaves):
    """Time of each tap's decision against the start edge: the line crossing less the sampling leaf's arrival."""
    return [tap - leaves[index // 5] for index, tap in enumerate(taps)]
