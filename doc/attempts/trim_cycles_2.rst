Trim convergence at ss_1v08_m40, attempt 2: pair cells with a 5-unit mirror input
==================================================================================

The line became 20 pair cells, two starved inverters each with both outputs tapped, with switches of 5 um (PMOS)
and 2.5 um (NMOS) and starve devices four times as wide, and the DAC's mirror input at 5 units. The dac bench at
ss_1v08_m40 (schematic line) gave 65.791 ps at code 31, still above the search's 61.5 ps, so the search at that
corner ended saturated at code 31 and row trim_cycles had no figure there. At 27 C and 1.2 V the same design
reached 62.5 ps on every process (rows reach_slow_end and reach_fast_end).

Source: Design failures, "The line became 20 pair cells, sized from the floor", "The line was too fast once the tap
load fell" and "The slow corner cannot converge" (dac bench at ss_1v08_m40).
