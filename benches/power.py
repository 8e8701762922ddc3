"""power: the macro at its searched code, idle power over whole clock periods plus one conversion's energy at 10 MHz."""

from trim_common import search, trimmed_code

RATE_HZ = 10e6
IDLE_NS = (6.0, 10.0)          # two clock periods once the line has filled
CONVERSION_NS = (10.0, 18.0)   # four periods holding one conversion: start at 10.3 ns, stop 1.3 ns later
GROUPS = ("line", "banks", "clock", "bias")


def deck(header, netlist, code):
    codes = "\n".join(f"vcode{bit} code{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(search.CODE_BITS))
    measures = []
    for group in GROUPS:
        for window, (begin, end) in (("idle", IDLE_NS), ("conversion", CONVERSION_NS)):
            measures.append(f"meas tran {group}_{window} avg i(v{group}) from={begin}n to={end}n")
    return f"""* power at code {code}
.include {header}
.include {netlist}
.include {search.kit_cells()}
.include {search.ROOT / 'spice/tree.spice'}
.include {search.ROOT / 'spice/bank.spice'}
.include {search.ROOT / 'benches/word_load.spice'}
.include {search.ROOT / 'benches/power_macro.spice'}

vclk_ref clk_ref_source 0 pulse(0 {{vdd}} 0 50p 50p 0.95n 2n)
rclk_ref clk_ref_source clk_ref 50
iref vdd_bias iref 20u
{codes}
vstart start_source 0 pwl(0 0 10.3n 0 10.35n {{vdd}} 11.8n {{vdd}} 11.85n 0)
rstart start_source start 50
vstop stop_source 0 pwl(0 0 11.6n 0 11.65n {{vdd}} 12.8n {{vdd}} 12.85n 0)
rstop stop_source stop 50
vbusy busy 0 0
vlaunch launch 0 0
vwitness witness 0 0

* loads outside the macro, on the bench's own supply
vloads vdd_loads 0 {{vdd}}
xload_ts {search._bits("ts")} vdd_loads 0 word_load
xload_tp {search._bits("tp")} vdd_loads 0 word_load
xload_tw tw_load tw vdd_loads 0 sg13g2_inv_1
xload_count count_load clk_count vdd_loads 0 sg13g2_inv_1
xload_ev_start ev_start_load ev_start vdd_loads 0 sg13g2_inv_1
xload_ev_stop ev_stop_load ev_stop vdd_loads 0 sg13g2_inv_1

.control
set num_threads=1
save {' '.join(f'v{group}#branch' for group in GROUPS)}
option reltol={search.RELTOL:g}
tran {search.STEP_PS}p {CONVERSION_NS[1]}n 0 {search.STEP_PS}p
rusage time
{chr(10).join(measures)}
.endc
.end
"""


code, header, netlist, folder, vdd = trimmed_code()
values = search.run(deck(header, netlist, code), folder, "power")

# The group sources sink the current they deliver, so it reads negative.
total = 0.0
idle_window = (IDLE_NS[1] - IDLE_NS[0]) * 1e-9
conversion_window = (CONVERSION_NS[1] - CONVERSION_NS[0]) * 1e-9
for group in GROUPS:
    idle = -values[f"{group}_idle"] * vdd
    energy = (-values[f"{group}_conversion"] * vdd - idle) * conversion_window
    power = idle + energy * RATE_HZ
    total += power
    print(f"{group}_idle_mw = {idle * 1e3:.4f}")
    print(f"{group}_conversion_pj = {energy * 1e12:.3f}")
    print(f"{group}_mw = {power * 1e3:.4f}")
print(f"power_mw = {total * 1e3:.4f}")
