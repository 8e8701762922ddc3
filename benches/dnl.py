"""dnl: trim on this sample, then code widths from tap crossings and tree arrivals."""

from trim_common import search, thresholds, trimmed_code

from achtic import extract

PERIOD_TAPS = 32

code, header, netlist, folder, vdd = trimmed_code()

taps, leaves = search.line_times(header, netlist, folder, code, vdd)
widths = extract.dnl(thresholds(taps, leaves)[:PERIOD_TAPS + 1])
print(f"lsb_ps = {extract.lsb_from_crossings(taps) * 1e12:.3f}")
print(f"dnl_max_lsb = {max(abs(value) for value in widths):.4f}")
