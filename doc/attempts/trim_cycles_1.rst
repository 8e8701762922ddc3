Trim convergence at ss_1v08_m40, attempt 1: one starved inverter a stage
=========================================================================

The first cut tapped one current-starved inverter a stage, with the transmission-gate flip-flops on the taps and a
DAC whose current range was near 2.55 : 1. The dac bench at ss_1v08_m40 (schematic line) gave 99.0 ps at code 0
and 84.1 ps at code 31, so every code lay above the search's criterion of 2 ns / 32.5 = 61.5 ps. Every trial bit
was kept and the search ended saturated at code 31, so row trim_cycles had no figure there.

The starved inverter's own floor set most of the delay on the slow process, so the range could not reach down to
62.5 ps. The next design became the inverter pair of the specification, sized from its measured floor.

Source: Design failures, "The trim range covers typical only" and "The slow corner cannot converge" (dac bench at
ss_1v08_m40, first cut).
