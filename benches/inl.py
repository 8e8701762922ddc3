"""inl: trim at 27 C and 1.2 V, then tap thresholds at the corner with the flip-flops' sampling offsets, end-point fit."""

from trim_common import sampling_offsets, search, thresholds, trimmed_code

from achtic import extract

PERIOD_TAPS = 32

code, header, netlist, folder, vdd = trimmed_code()

taps, leaves = search.line_times(header, netlist, folder, code, vdd)
offsets = sampling_offsets(header, netlist, folder, vdd)
errors = extract.inl(thresholds(taps, leaves, offsets)[:PERIOD_TAPS + 1])
print(f"lsb_ps = {extract.lsb_from_crossings(taps) * 1e12:.3f}")
print(f"inl_max_lsb = {max(abs(value) for value in errors):.4f}")
