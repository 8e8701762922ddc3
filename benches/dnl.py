"""dnl: trim on this sample, then code widths from tap crossings, tree arrivals and flip-flop sampling offsets."""

from trim_common import sampling_offsets, search, thresholds, trimmed_code

from achtic import extract

PERIOD_TAPS = 32

code, header, netlist, folder, vdd = trimmed_code()

taps, leaves = search.line_times(header, netlist, folder, code, vdd)
offsets = sampling_offsets(header, netlist, folder, vdd)
widths = extract.dnl(thresholds(taps, leaves, offsets)[:PERIOD_TAPS + 1])
print(f"lsb_ps = {extract.lsb_from_crossings(taps) * 1e12:.3f}")
print(f"dnl_max_lsb = {max(abs(value) for value in widths):.4f}")
