"""inl: trim at 27 C and 1.2 V, then tap thresholds at the corner, end-point fit."""

from trim_common import search, thresholds, trimmed_code

from achtic import extract

PERIOD_TAPS = 32

code, header, netlist, folder, vdd = trimmed_code()

taps, leaves = search.line_times(header, netlist, folder, code, vdd)
errors = extract.inl(thresholds(taps, leaves)[:PERIOD_TAPS + 1])
print(f"lsb_ps = {extract.lsb_from_crossings(taps) * 1e12:.3f}")
print(f"inl_max_lsb = {max(abs(value) for value in errors):.4f}")
