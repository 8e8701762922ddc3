"""lsb: the line's mean tap delay at the point's supply and temperature, with the code of a search at 27 C, 1.2 V."""

from trim_common import search, trimmed_code

from achtic import extract

code, header, netlist, folder, vdd = trimmed_code()

taps, _, _ = search.line_times(header, netlist, folder, code, vdd)
print(f"lsb_ps = {extract.lsb_from_crossings(taps) * 1e12:.3f}")
