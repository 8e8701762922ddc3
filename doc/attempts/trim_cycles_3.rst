Trim convergence at ss_1v08_m40, attempt 3: supply-compensated bias, and wider bit units
=========================================================================================

The pair cells kept their sizes and the bias gained the supply term, a current taken from the mirror input that
grows with vdd, so that the starving current rises as the supply falls (row lsb_drift). On the extracted line the
dac bench at ss_1v08_m40 gave 64.704 ps at code 31, and the macro bench's own search there ended saturated at
code 31 with 65.265 ps a stage (sign-off runs), above the search's 61.5 ps.

A scratch copy with the DAC's bit mirrors and their cascodes 1.4 times wider, base branch unchanged, converged at
code 24 in 25 cycles at ss_1v08_m40 (macro bench, session run), but its largest step at ff_1v32_125 rose to
3.362 % of 62.5 ps (dac bench, session run), past row dac_step. With a DAC of equal steps the base current is held
by row reach_fast_end and the unit by row dac_step, so the current at code 31 cannot grow by the 13 % that
convergence there needs.

Source: Design failures, "The passive corner moved the trim", "Function at the slow corner: three attempts" and
"The slow corner cannot converge".
