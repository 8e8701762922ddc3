Design review
=============

The project's own table of the faults found in the plan (the plan's design review, findings R1 to R10), of the
cases of the second review of the plan (S1 to S5), of the findings of the drawn line (L1 to L5), of the review of
the model and the flow (M1 to M12) and of the findings after the sign-off (D1). Each row names the test or run that covers it and what that run gave.
"Sign-off run" is ``.ci/run`` on a clean clone of commit f4c6d22 (2026-12-27), the whole ``signoff run`` of both
configurations that CI makes (README, Results), with the drawn line extracted, its parallel fingers merged, the DAC
on its 36-unit base with 1.0/2.0 um mirror units and the other blocks on their schematics. The findings of the drawn line name the sign-off run at 539c894, the earlier ``make test`` made before
the supply term's change. "Session run" is a ``signoff sim`` run made while designing, named in the row or in
Design failures. A row whose run has not been made says so and stands in ``signoff/pending``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 22 18

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - The launch path had an odd count of inversions beyond clk_in, so the start flip-flops fired on the opposite
       clock edge and no rising edge was found in taps 0 to 7.
     - high
     - The launch path adds starved stages and half stages, an even count of inversions whose delay tracks the LSB.
       One polarity rule: a rising clock edge is a 1 at tap i and a 0 at tap i+1.
     - Trim-mode core run at code 10 (session run); macro bench's trim word at every corner; decoder tests
       ``test_falling_edge_is_not_taken_for_rising``, ``test_inverted_word_moves_edge_by_half_period``,
       ``test_reversed_edge_in_the_trim_window_fails``.
     - Decoder tests pass. Macro bench, sign-off run, extracted line: the search's words hold the first rising transition in tap 4 at tt and ff and tap 3 at ss, with counts of 29 to 34 taps, e.g. ``1111100000000000000001111111111111111000`` at tt, code 9, count 32; the searched code meets the criterion at tt (code 9) and ff (code 12).
   * - R2
     - The word's reference edge and the chip's counter were not aligned: 19 % of start phases decoded a period off.
     - high
     - Output clk_count for the counter, a rising- and a falling-edge capture of each event, and the capture half a
       period from the event's edge.
     - Macro bench, eight phases across the period with N - M from clk_count; decoder tests
       ``test_capture_choice_at_the_boundaries``, ``test_coarse_count_recovers_the_edge_on_a_trimmed_line``,
       ``test_event_just_after_a_clock_edge``.
     - Decoder tests pass. Macro bench, sign-off run, extracted line: function 0.432 LSB (tt), 0.495 LSB (ff), -0.768 LSB (ss, search saturated); function_typ 0.700 LSB at tt.
   * - R3
     - The bias could not settle in three search cycles.
     - high
     - Starve devices near 0.8 um2 at minimum length; bias diodes for a time constant under 5 ns.
     - dac bench: vbp, vbn and the tap delay after code steps 0 to 16 and 16 to 15 at every corner; row
       trim_cycles.
     - dac bench, sign-off run (row dac_settle, at most 20 ns): 11.466 ns (tt), 10.224 ns (ss), 15.760 ns (ff), inside the 24 ns that the search waits; trim_cycles 25 at tt and ff.
   * - R4
     - The searched code was lost on leaving trim mode.
     - high
     - A search that ends without error keeps its code until reset or a new search; the mux select is busy.
     - Logic bench (``tests/rtl/tb_trim_search.sv`` through ``test_logic_bench``): code held after done, fuse after
       reset; macro bench prints the code at each conversion.
     - Logic bench passes. Macro bench, sign-off run: every conversion at each corner runs at the searched code (9 at tt, 12 at ff, 31 at ss).
   * - R5
     - adc_bridge's unknown band gave two clock events per edge.
     - high
     - in_low = in_high = vdd/2 on every bridge; all delays and levels set; an unknown clk_search stops the search.
     - Macro bench prints launch widths, gated pulses per launch and logic events per clk_search edge;
       ``benches/cosim_check.sp``; logic bench case "error on unknown clock".
     - Logic bench passes. Macro bench, sign-off run: exactly one gated clk_ref pulse per launch, five launches of 8 ns, 1.000 logic events per clk_search edge at every corner.
   * - R6
     - A stale word after a lost clock was taken as fresh.
     - medium
     - A witness bit, inverted before each launch and sampled on a start-tree leaf (tw), with a mirrored dummy.
     - Logic bench case "stale word" (clock stopped during the third bit); the stopped-clock deck
       (``benches/clock_stop.sp``, rows clock_stop and clock_stop_code): clk_ref stops before the first launch.
     - Logic bench passes. Stopped-clock deck, sign-off run: error rises at search cycle 5 and code returns to fuse (rows clock_stop and clock_stop_code met), with no gated pulse and tw unmoved.
   * - R7
     - The trim range shrank with partial starving and saturated at ss.
     - medium
     - Starving near 70 %, base branch near 40, saturated flag at codes 0 and 31.
     - dac bench: LSB at codes 0 and 31 at every corner.
     - Fixed with the pair cell and the DAC sized from its floor (R11, R23, L1). dac bench, sign-off run, extracted line: codes 0 and 31 give 68.990 and 49.714 ps at tt_1v20_27, 81.883 and 64.661 ps at ss_1v08_m40, 74.802 and 49.385 ps at ff_1v32_125; at 27 C and 1.2 V 74.169 and 55.100 ps (ss), 66.787 and 46.502 ps (ff).
   * - R8
     - Supply drift left no margin at full starving.
     - medium
     - About 70 % starving, so the inverter's own drive cancels half of the supply term.
     - drift bench at its 12 points, with the searched code and code plus one; row lsb_drift.
     - lsb bench, sign-off run (row lsb_drift, 53.125 to 71.875 ps): 60.102 to 65.065 ps (tt, code 9), 59.184 to 71.650 ps (ss, code 13), 59.951 to 67.620 ps (ff, code 5): met.
   * - R9
     - The macro bench's CPU time.
     - medium
     - Measure the step that keeps the figures close to a finer run; each bench's minutes above its measured time.
     - Step comparison on the trim-mode core deck (whole macro, code 10, tt): caps of 2, 5, 10 and 20 ps;
       CPU time of each bench in the README.
     - ``make steps`` against a 1 ps run: a 7 ps cap at reltol 1e-3 keeps differences of crossings within 0.2 ps
       for a fifth of the 1 ps run's CPU (Design failures, "The step cap and reltol, measured against a 1 ps
       run"); every macro deck runs at 7 ps. Sign-off run: macro runs 51.8 to 55.5 minutes each with 8 to 11 runs at once (README, CPU time of the benches).
   * - R10
     - The power budget left out whole terms.
     - low
     - Every term in the budget; the power bench prints each group.
     - power bench at typical, by group.
     - power bench, sign-off run: 1.6165 mW at code 9 (line 0.737, banks 0.335, clock 0.260, bias 0.284 mW); unmet, pending.

Findings of the review of the first cut
---------------------------------------

"Design review of the architecture" adds R11 to R26 after a review of the first working cut. Figures marked
"sign-off run" come from the sign-off run above (README, Results); "session run" names a ``signoff sim`` command
given in the row or in Design failures.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 22 18

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R11
     - The trim range covered the typical process only.
     - high
     - Pair cell with starve devices four times the switches, DAC base of 36 units and a mirror input sized from
       the floor measured on the final cell.
     - dac bench at its corners (dac_step); reach bench (the dac bench's floor and codes 0 and 31) at 27 C, 1.2 V
       on every process (reach_slow_end, reach_fast_end); lsb bench (lsb_trimmed) on every process.
     - code 31 at 27 C, 1.2 V on ss 55.100 ps (at most 61.5); code 0 on ff at 27 C, 1.2 V 66.787 ps (at least 64); dac_step 2.447 % at worst (ff_1v32_125, bias settled); lsb_trimmed 60.685 (tt), 63.067 (ss), 61.446 ps (ff); sign-off run, extracted line.
   * - R12
     - The specification names inverter-pair cells and TSPC flip-flops; the first cut had neither.
     - high
     - delay_cell is a pair of starved inverters with both outputs tapped (20 cells, a dummy pair at each end). The
       banks keep tg_dff after a third TSPC attempt behind polarity-restoring tap buffers.
     - Netlist of delay_cell and delay_line; dac bench prints rise and fall stage delays; Design failures, "TSPC
       behind tap buffers: the third attempt".
     - Pair cell built. TSPC: the third attempt decided rising and falling taps within 7.4 ps but its aperture spread
       150 ps across the corners; ``tspc_bank`` stays pending with the three attempts as its analysis.
   * - R13
     - The macro bench could not run in CI.
     - high
     - Four search cycles a bit, sixteen conversions in 3 ns slots (246 ns in all), lsb_trimmed from the lsb bench,
       one linearity bench, power from idle power and one conversion, shared leaf clock inverters, 7 ps step cap.
     - Every bench's CPU a run in the README from the sign-off run and the run before the CPU cut.
     - Sign-off run: macro 31.9 to 34.6 minutes a run, linearity 5.4 to 7.6 a sample, dac 13.0 to 13.8 (its settled deck, over its budget, pending), lsb 1.0 to 3.1, power 2.4, hold 3.1, line 2.1 to 4.2; the whole CI 46 min 55 s. Clean-clone run of 54fe898 on a slower machine: macro 65.3 to 72.0, linearity 10.5 to 14.7, the whole CI 86 min 27 s (README).
   * - R14
     - Power a third over, and bias current cut without regard to settling.
     - medium
     - Bias diodes sized for settling first (diodes 1.25 times wider, now with a 6-unit mirror input behind the two-diode supply term); the power bench searches its
       code and prints each group.
     - dac bench settling at every corner (row dac_settle); power bench.
     - settling 15.760 ns at worst (ff_1v32_125); bias 273 uW at code 16 at tt; power 1.6165 mW (pending); sign-off run.
   * - R15
     - The offset deck had no figure at ff.
     - medium
     - The offset comes from the linearity bench, which trims first.
     - linearity bench at every corner and sample (rows offset, offset_mismatch).
     - offset 0 LSB at each corner; offset_mismatch -0.2590 to 0.2183 LSB over the 20 samples (sign-off run).
   * - R16
     - The sampler's tap load followed its clock phase.
     - medium
     - A small inverter between tap and master switch in tg_dff.
     - tap_load bench (row tap_load); macro bench conversions at eight places.
     - tap_load, sign-off run: -0.14 % at tt_1v20_27, -0.20 % at ss_1v08_m40, -0.06 % at ff_1v32_125 (within 2 %).
   * - R17
     - The witness check was blind at the first bit.
     - low
     - Before each launch the logic sets witness to the inverse of the tw it reads.
     - Logic bench case with tw held at its power-up value through the first launch (``tests/rtl``, pytest).
     - The case passes in pytest: error rises and the code returns to fuse.
   * - R18
     - The half stage was not half a stage.
     - low
     - The macro bench prints the first transition's place within its tap at each corner.
     - macro bench at every corner (first_transition_place).
     - the first transition lies 1.12 to 1.17 of a tap into its tap at tt, 1.16 to 1.19 at ff and 2.21 to 2.25 at ss.
   * - R19
     - The gated-edge check contradicted the one-shot.
     - low
     - Exactly one gated clk_ref pulse per launch, and the word steady at least 4 ns before the read.
     - macro bench: gated_pulses_min and _max, word_steady_min_ns.
     - gated_pulses_min and _max 1 at every corner; the word steady at least 5.403 ns before its read (ss).
   * - R20
     - Supply drift on ss looked out of reach.
     - high
     - A starving current that rises as the supply falls (bias_dac's supply term), with the pair cell.
     - lsb bench at its 15 points (row lsb_drift).
     - lsb_drift on ss 59.095 to 71.246 ps (code 8): met, 0.629 ps inside.
   * - R21
     - Function at the extreme corners would judge the LSB twice.
     - medium
     - function judges a conversion in the run's own LSB; function_typ keeps the nominal decode at typical.
     - macro bench prints interval_error_lsb and interval_error_own_lsb at every corner.
     - interval_error_lsb and interval_error_own_lsb: 0.700 and 0.432 LSB at tt, 0.700 and 0.495 LSB at ff, -0.800 and -0.768 LSB at ss (sign-off run).
   * - R22
     - Power and drift pull against each other.
     - high
     - Three recorded attempts (Design failures, "Power against drift and reach: three attempts").
     - power bench and lsb bench on the final cell.
     - three attempts: 1.539, 1.802 and 1.701 mW; lsb_drift met on every process with the last; with the drawn line, the narrower starve devices, the two-diode supply term and the 36-unit DAC base 1.6165 mW (sign-off run); power stays pending.
   * - R23
     - The floors had been measured on another cell.
     - high
     - Floors and codes 0 and 31 measured on the final cell before the DAC was sized.
     - reach bench at 27 C, 1.2 V on every process (floor_ps, lsb_code0_ps, lsb_code31_ps); dac bench at the
       corners (floor_ps).
     - floors on the extracted line, sign-off run: 31.481 ps (tt_1v20_27), 50.020 ps (ss_1v08_m40), 23.021 ps (ff_1v32_125); at 27 C and 1.2 V 38.763 ps (ss), 25.501 ps (ff).
   * - R24
     - The CPU budget was short of the runs it listed.
     - medium
     - Every run budgeted at its real length; the macro's minutes set from its first timed run.
     - README table of every run's CPU from the sign-off run and the run before the CPU cut.
     - Sign-off run: macro 31.9 to 34.6 minutes a run, linearity 5.4 to 7.6 a sample, dac 13.0 to 13.8 (its settled deck, over its budget, pending), lsb 1.0 to 3.1, power 2.4, hold 3.1, line 2.1 to 4.2; the whole CI 46 min 55 s. Clean-clone run of 54fe898 on a slower machine: macro 65.3 to 72.0, linearity 10.5 to 14.7, the whole CI 86 min 27 s (README).
   * - R25
     - A trim that cannot converge still passed.
     - medium
     - trim_cycles is printed only for a converged search (done with saturated and error low, the code meeting the
       32-tap criterion).
     - macro bench at every corner (converged, trim_cycles).
     - converged with trim_cycles 25 at tt and ff; at ss_1v08_m40 the search ends saturated at code 31 with 31 taps a period and no figure (pending, Design failures, "The slow corner cannot converge").
   * - R26
     - A fixed starving current could not hold the drift row.
     - high
     - bias_dac takes a current that grows with vdd from its mirror input (rppd resistor and two NMOS diodes), so the
       starving current rises as vdd falls.
     - lsb bench at its 15 points with the compensated bias; power bench.
     - lsb_drift met on every process (row R8); power bench 1.6165 mW (pending); sign-off run.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 22 25 22

   * - #
     - case
     - fix
     - test or run
     - result
   * - S1
     - The coarse count was one period high for transitions in taps 24 to 39 with the falling-edge capture.
     - ``achtic.decode.coarse_count`` subtracts one from the falling-edge capture for taps 24 to 39, and the
       rising-edge capture is the count before its own edge.
     - ``test_capture_choice_at_the_boundaries``, ``test_coarse_count_recovers_the_edge_on_a_trimmed_line``,
       ``test_tap_32_on_a_slow_line``.
     - Fixed; the tests pass.
   * - S2
     - Averaging conversions over the whole clock period hides period errors and a wrong LSB.
     - The macro bench converts in pairs that span one LSB at eight places in the period and reports the pair
       average of largest magnitude.
     - ``test_worst_keeps_sign_of_largest_magnitude``, ``test_worst_dnl_in_both_orders``; macro bench.
     - Fixed in the bench. Macro bench, sign-off run: function_typ 0.700 LSB at tt; function at every corner as in R2.
   * - S3
     - The search read the start word while the flip-flops sampled again.
     - The launch cell passes one clk_ref pulse per launch (one-shot), so the word is steady before the read.
     - Macro bench prints gated pulses per launch.
     - Fixed in the circuit; macro bench, sign-off run: one gated pulse per launch at every corner, the word steady at least 5.006 ns before its read. The logic's SDC gives launch its 1 ns from the clk_search pin (M5), and the flow meets it with 0.085 ns at the slow corner.
   * - S4
     - The counter saw the pin edge while the word was sampled a tree delay later.
     - Ports ev_start and ev_stop bring out a buffered leaf edge of each tree; the counter's event and the bench's
       captures use them.
     - Macro bench computes its captures from ev_start and ev_stop.
     - Fixed in the circuit and the bench; the function rows of the sign-off run take their captures from these ports.
   * - S5
     - The DNL bench left out the flip-flops' sampling offsets.
     - ``achtic.sampling`` measures the sampling offset of each of 40 flip-flops under the sample (eight leaves of
       five, bisection to 1.5 ps), and the dnl and inl benches subtract it from each tap's threshold.
     - ``tests/test_sampling.py`` (known offsets through a stand-in simulator); linearity bench.
     - Fixed. The offsets come from flip-flops of the same statistics as the bank's, not the bank's own
       instances; each bank takes its own draw (Design failures, "The stop bank's sampling offsets were the start
       bank's"). Linearity bench, sign-off run: DNL 0.1810 to 0.3271 LSB over the 20 samples, the start and stop banks' offsets differing in each sample.

Findings of the drawn line
--------------------------

Found while drawing and extracting the line. Here "sign-off run" is the sign-off run at 539c894 (``make test`` of
2026-12-25), before the supply term's change.

.. list-table::
   :header-rows: 1
   :widths: 5 26 22 25 22

   * - #
     - case
     - fix
     - test or run
     - result
   * - L1
     - The extracted line was faster than its schematic: code 0 on ff at 27 C, 1.2 V fell from 65.411 to 56.454 ps,
       missing reach_fast_end by 7.5 ps (Design failures, "The drawn line was faster than its schematic").
     - Starve devices 16 um and 8 um in ``delay_cell``, the same ratio in ``delay_half``.
     - reach bench at 27 C, 1.2 V on every process, on the extracted line (the dac bench there before 3e00612);
       lsb and line benches.
     - dac bench, sign-off run, extracted line: code 0 on ff at 27 C, 1.2 V 67.358 ps (at least 64), code 31 on ss
       53.175 ps (at most 61.5), dac_step 2.659 % at worst (ff_1v32_125); lsb_trimmed 60.758 to 62.787 ps.
   * - L2
     - Magic writes each finger as a transistor, 660 for the line's 176, so every macro deck simulates more
       devices; fingers merged back into ng devices ran 5 % faster in the kit's model.
     - The benches simulate Magic's netlist with each group of parallel fingers written as one finger with the
       multiplier m (``layout/merge_fingers.py``), which keeps Magic's junctions and every capacitance; the ng
       merge was dropped. The dac bench times the drawn line on two edges a code.
     - Scratch copies of the sign-off's line, search and macro decks at typical, Magic's netlist against the
       merged one (Design failures, "CI ran past 80 minutes at the hand-in"); signoff's match of the merged
       netlist against the schematic; CPU of every bench in the sign-off run.
     - Scratch decks: the same DC point and the same crossing at every tap to the last digit, at a 7 ps and a
       2 ps step cap; a line deck 113 s in place of 133, the macro's first 30 ns 482 s in place of 532. Match:
       176 devices and 46 ports. Benches still over their budgets stay in ``bench_cpu_budget``.
   * - L3
     - The wire estimate on each tap (2 fF) also stood for the route into both banks, which the drawn line does not
       hold.
     - The route stays as 1 fF a bank in ``spice/bank.py``; the dac and line benches add the same to the taps
       they load.
     - Extraction: 2.7 fF of wiring a tap in the drawn cell; every bench with a bank.
     - Fixed in the netlists; the figures of the sign-off run include both.
   * - L4
     - A slip in the layout script could leave a bias strap without its gates and still pass DRC.
     - The planted fault ``tests/faults/vbn_strap_open.patch``; LVS compares every gate's net.
     - ``signoff run signoff/line.toml``, faults check.
     - Caught by LVS in the sign-off run: port vbn lacks 44 starve NMOS gates, 181 nets in the layout against
       137 in the schematic.
   * - L5
     - An N+ area far from a substrate tie, or a narrow space beside a wide line, which the kit's deck reports
       only in part (an N+ area with any part within 20 um passes LU.b there; shielding hides a gap between two
       wide lines).
     - ``layout/kit_rules.py`` measures LU.b on every part of each N+ area and the wide-line spacing without
       shielding, and ``make layout`` fails on any violation.
     - ``tests/test_kit_rules.py`` (14 drawn cases with known answers, one a row of pair cells that fails);
       ``make layout``.
     - The tests pass; the drawn line has its farthest N+ 6.35 um from a tie and no violation (sign-off run).

Findings of the review of the model and the flow
------------------------------------------------

A reviewer with only the specification and the plan read the model, its benches and the flow before they were
taken, and ran the logic bench against slipped copies of ``rtl/trim_search.sv`` and edited parameter files.
"Sign-off run" is the one named at the top; the slips are tests in ``tests/test_logic_bench.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 22 18

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - M1
     - The logic bench never tested the witness check: with the check deleted, or with the witness no longer
       inverted before each launch, all 58 checks passed, because the stopped-clock case failed only on a stale
       word whose first transition lay outside taps 0 to 7.
     - high
     - A second stopped-clock case stops clk_ref after the first decision, so the second launch finds the first
       launch's word with its transition at tap 3; only the witness can reject it.
     - ``tests/test_logic_bench.py`` (slips s2, s9); logic bench, sign-off run.
     - Both slips counted as failures (error and code on fuse missed); unchanged RTL: error at cycle 8, code 01010,
       0 failures in 178 checks.
   * - M2
     - The search's sequence was not checked: a launch one cycle after the code change, done without the final
       three-cycle settle, or busy dropped at the fifth decision all passed, since the model's bias settles at once.
     - medium
     - A monitor on clk_search edges from the start edge: code changes only at decision edges, launch three edges
       after each code and low at the next, done and busy at edge 23.
     - ``tests/test_logic_bench.py`` (slips s1, s7, s8); logic bench, sign-off run.
     - The three slips counted as failures; unchanged RTL meets every rule in all five trims.
   * - M3
     - The first-transition window was never exercised: every launch word had its first transition at tap 3, so a
       window of five taps passed.
     - medium
     - The logic bench also trims with the launch path at 7.5 and 8.5 stages (first transition at tap 6 and 7).
     - ``tests/test_logic_bench.py`` (slip s3); logic bench, sign-off run.
     - The slip ends both runs in error; unchanged RTL trims to the criterion's code in both (6 and 4).
   * - M4
     - A first transition at tap 7 cannot count 32: the second transition would sit at tap 39, which a 40-tap word
       cannot show, so a 32-tap period reads as beyond the line and the code is dropped (model at 8.5 stages: code
       4 at 63.5 ps where code 6 would give 61.6 ps).
     - low
     - None in the logic: the launch path puts the first transition at tap 3 or 4 at every corner, three taps from
       the window's end, and the logic bench's 8.5-stage run shows that the search still agrees with the criterion.
     - Macro bench's trim words at every corner (sign-off run); logic bench at 8.5 stages.
     - First transition at tap 4 (tt, ff) and tap 3 (ss) in the sign-off run; the 8.5-stage trim agrees.
   * - M5
     - The SDC timed launch from the registers' mean clock arrival, which moved its 1 ns deadline after the
       clk_search pin edge to 1.27 ns at slow; from the pin the slack was 0.036 ns.
     - medium
     - launch is timed from the clk_search pin (``set_output_delay -clock clk_search``), and the flow repairs the
       path against that.
     - flow bench, sign-off run.
     - Setup slack 0.085 ns at slow on launch, with the 5 % derate.
   * - M6
     - The model's LSB agrees with the transistors' nearly by construction: its table and the comparison run the same
       drawn line with the same loads, so only the interpolation and the segment's loading are tested, and a slip in
       a delay cell, a flip-flop or the trees cannot move model_lsb.
     - medium
     - None to the row, which the specification defines this way. A slip that the table codes miss is planted
       (``tests/faults/dac_bit2_label.patch``), and the cell slips are left to the rows that measure them (lsb,
       dnl, word_hold).
     - Faults check (model_lsb under the DAC slip).
     - The DAC slip moves model_lsb to -3.499 % to -5.436 % at the three corners (at most 2 %), sign-off run.
   * - M7
     - ``launch_stages`` (4.5) and the DAC's base units (32) are constants of the bench, not block runs, so the model
       trims below the transistors at typical (7 against 9 in the sign-off run).
     - low
     - None yet: only the macro bench measures where the first transition lies inside its tap (0.73 of a tap past
       tap 4 at typical), and benches share no results. The difference is stated with the model's figures.
     - Logic bench and macro bench at typical.
     - Model code 7, transistors code 9 at typical in the sign-off run (README, The model and the logic).
   * - M8
     - ``clock_in_ps`` is measured at code 12 and holds the input dummy pair's two starved stages, so at code 0 the
       model's line runs 22 ps (0.35 LSB) early against clk_ref and the pins, and 18 ps late at code 31.
     - low
     - None yet: it moves clk_count against the words, where the coarse count's capture sits half a period from the
       edge it could confuse, and no row reads it.
     - Logic bench conversions at code 6 (13 conversions within 1 LSB).
     - Met; not measured at codes 0 and 31.
   * - M9
     - The density histogram comes from a model without mismatch, so its DNL is counting noise and the alternation
       of rising and falling stages, not a figure for the dnl row.
     - low
     - Said with the figure in the datasheet and README; the dnl row is the linearity bench's.
     - density bench, sign-off run.
     - 0.0541 LSB at 100,000 hits in the sign-off run (counting noise near 0.018 LSB a code).
   * - M10
     - The logic bench's parameter file was typed by hand, with the stop leaves a copy of the start leaves.
     - low
     - The file is now the one the model bench wrote at typical, with its generator named.
     - ``tests/cases/model/params_tt.txt``; logic bench, sign-off run.
     - 0 failures, 0 unknown outputs.
   * - M11
     - The flow's slow and fast figures share one typical-RC extraction.
     - low
     - Stated beside the flow's figures.
     - flow bench.
     - Not changed.
   * - M12
     - The density bench repeats the model bench's block runs.
     - low
     - None: benches share no results, so each makes its own block runs at its corner (about 3 CPU minutes).
     - CPU table (README).
     - Kept.

Findings after the sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 22 18 22

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - D1
     - Settled under the running line, code 0 to 1 stepped 3.025 % at ff_1v32_125.
     - medium
     - Settled deck; 36-unit base, mirror units of twice the area.
     - dac bench
     - 2.447 % at worst (sign-off run); at most 2.44 % in five mismatch samples (session run).
   * - D2
     - Datasheet bounded one conversion by 1 LSB, gave no read time.
     - low
     - Wrap error, 2.4 ns read time, offsets' basis stated.
     - macro bench
     - Wrap conversion 1.200 LSB; word settled 1.98 ns after pin (sign-off run).
   * - D3
     - Runs read decks that another run simulated (memo).
     - high
     - Memo removed; every run simulates its own decks.
     - clean-clone CI run
     - Same figures; 355 CPU minutes against 321 (run of a6cd219).
