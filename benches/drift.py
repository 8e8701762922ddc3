"""drift: LSB at the corner's supply and temperature with the code that the search gave at 27 C and 1.2 V."""

from trim_common import search, trimmed_code

from achtic import extract

code, header, netlist, folder, vdd = trimmed_code()

taps, _ = search.line_times(header, netlist, folder, code, vdd)
print(f"lsb_ps = {extract.lsb_from_crossings(taps) * 1e12:.3f}")

# one code higher, as a search that kept one step too many would leave it
if code < 31:
    taps, _ = search.line_times(header, netlist, folder, code + 1, vdd)
    print(f"lsb_code_plus_one_ps = {extract.lsb_from_crossings(taps) * 1e12:.3f}")
