"""linearity: DNL and INL of each bank and the start-to-stop offset, from tap thresholds at the searched code."""

from trim_common import sampling_offsets, search, trimmed_code

from achtic import extract

PERIOD_TAPS = 32

code, header, netlist, folder, vdd = trimmed_code()
taps, start_leaves, stop_leaves = search.line_times(header, netlist, folder, code, vdd)
lsb = extract.lsb_from_crossings(taps)
print(f"lsb_ps = {lsb * 1e12:.3f}")
print(f"leaf_skew_start_ps = {(max(start_leaves) - min(start_leaves)) * 1e12:.2f}")
print(f"leaf_skew_stop_ps = {(max(stop_leaves) - min(stop_leaves)) * 1e12:.2f}")

# Each bank's offsets come from its own draw of flip-flops of the bank's statistics.
banks = {}
for name, leaves in (("start", start_leaves), ("stop", stop_leaves)):
    (folder / name).mkdir(exist_ok=True)
    offsets = sampling_offsets(header, netlist, folder, vdd, name)
    banks[name] = extract.thresholds(taps, leaves, offsets)[:PERIOD_TAPS + 1]

dnl = {name: extract.worst_dnl(values) for name, values in banks.items()}
inl = {name: extract.worst_inl(values) for name, values in banks.items()}
for name in banks:
    print(f"dnl_{name}_lsb = {dnl[name]:.4f}")
    print(f"inl_{name}_lsb = {inl[name]:.4f}")
print(f"dnl_max_lsb = {max(abs(value) for value in dnl.values()):.4f}")
print(f"inl_max_lsb = {max(abs(value) for value in inl.values()):.4f}")
print(f"offset_lsb = {extract.offset_from_thresholds(banks['start'], banks['stop'], PERIOD_TAPS):.4f}")
