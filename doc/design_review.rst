Design review
=============

The project's own table of the faults found in the plan (the plan's design review, findings R1 to R10) and of the
cases of the second review of the plan (S1 to S5). Each row names the test or run that covers it and what that run
gave. "Session run" is a run made while designing, with its command in the README's results; "sign-off" is the
whole ``signoff run signoff/achtic.toml``; figures are from the schematic. A row whose run has not been made says
so and stands in ``signoff/pending``.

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
     - Core run, tt_1v20_27: ``1111100000000000000001111111111111111000``, transitions at taps 4/5 and 36/37,
       32 taps apart. Decoder tests pass. Macro bench at the corners: not finished (time-out, pending).
   * - R2
     - The word's reference edge and the chip's counter were not aligned: 19 % of start phases decoded a period off.
     - high
     - Output clk_count for the counter, a rising- and a falling-edge capture of each event, and the capture half a
       period from the event's edge.
     - Macro bench, eight phases across the period with N - M from clk_count; decoder tests
       ``test_capture_choice_at_the_boundaries``, ``test_coarse_count_recovers_the_edge_on_a_trimmed_line``,
       ``test_event_just_after_a_clock_edge``.
     - Decoder tests pass. Macro bench: no run has finished (time-out at 16 minutes in the sign-off run), so the
       conversions across the period are pending.
   * - R3
     - The bias could not settle in three search cycles.
     - high
     - Starve devices near 0.8 um2 at minimum length; bias diodes for a time constant under 5 ns.
     - dac bench: vbp, vbn and the tap delay after code steps 0 to 16 and 16 to 15 at every corner; row
       trim_cycles.
     - dac bench, sign-off run: settled to a quarter code in 14.1 ns (ss), 15.0 ns (tt) and 16.6 ns (ff), inside
       the 24 ns that the search waits. trim_cycles: the macro run times out, pending.
   * - R4
     - The searched code was lost on leaving trim mode.
     - high
     - A search that ends without error keeps its code until reset or a new search; the mux select is busy.
     - Logic bench (``tests/rtl/tb_trim_search.sv`` through ``test_logic_bench``): code held after done, fuse after
       reset; macro bench prints the code at each conversion.
     - Logic bench passes. Macro bench: no run has finished (time-out, pending).
   * - R5
     - adc_bridge's unknown band gave two clock events per edge.
     - high
     - in_low = in_high = vdd/2 on every bridge; all delays and levels set; an unknown clk_search stops the search.
     - Macro bench prints launch widths, gated pulses per launch and logic events per clk_search edge;
       ``benches/cosim_check.sp``; logic bench case "error on unknown clock".
     - Logic bench passes. Macro bench: no run has finished (time-out, pending).
   * - R6
     - A stale word after a lost clock was taken as fresh.
     - medium
     - A witness bit, inverted before each launch and sampled on a start-tree leaf (tw), with a mirrored dummy.
     - Logic bench case "stale word" (clock stopped during the third bit); a macro bench case with clk_ref stopped.
     - Logic bench passes. The macro bench case is not built (pending).
   * - R7
     - The trim range shrank with partial starving and saturated at ss.
     - medium
     - Starving near 70 %, base branch near 40, saturated flag at codes 0 and 31.
     - dac bench: LSB at codes 0 and 31 at every corner.
     - Fails at the corners: the range at codes 0 and 31 is 72.1 to 56.1 ps at tt, 99.0 to 84.1 ps at ss and 59.2
       to 43.4 ps at ff (sign-off run of 2026-12-25). 62.5 ps lies inside at tt only. Pending (``dac_range``).
   * - R8
     - Supply drift left no margin at full starving.
     - medium
     - About 70 % starving, so the inverter's own drive cancels half of the supply term.
     - drift bench at its 12 points, with the searched code and code plus one; row lsb_drift.
     - drift bench, sign-off run: 53.871 to 72.739 ps at tt (code 12), unmet at -40 C and 1.08 V; 57.695 to
       69.114 ps at ff (code 1); ss (code 31) 54.380 to 83.655 ps in the CI run after the read-time fix. Pending.
   * - R9
     - The macro bench's CPU time.
     - medium
     - Measure the step that keeps the figures close to a finer run; each bench's minutes above its measured time.
     - Step comparison on the trim-mode core deck (whole macro, code 10, tt): caps of 2, 5, 10 and 20 ps;
       CPU time of each bench in the README.
     - A 5 ps cap keeps every tap delay within 0.14 ps of a 2 ps run (thresholds within 2.4 ps); 10 ps moves tap
       delays by up to 0.6 ps and thresholds by 7 ps, 20 ps with reltol 1e-3 by 48 ps. The benches keep 5 ps. At
       that step the whole macro costs about 14 to 20 CPU seconds a simulated nanosecond, so a macro run (376 ns)
       takes about two hours against a budget of 16 minutes: failure noted, pending.
       In the sign-off run of 2026-12-25 every other bench is also over its budget a run (README), and the
       whole spec check took 102 minutes.
   * - R10
     - The power budget left out whole terms.
     - low
     - Every term in the budget; the power bench prints each group.
     - power bench at typical, by group.
     - power bench, sign-off run: 1.539 mW (line 0.914, banks 0.137, clock 0.217, bias 0.271 mW), unmet. Pending.

Findings of the review of the first cut
---------------------------------------

"Design review of the architecture" adds R11 to R26 after a review of the first working cut. Figures marked "CI run"
come from ``.ci/run`` on a clean clone (README, Results); "session run" names a ``signoff sim`` command given in the
row or in Design failures.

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
     - Pair cell with starve devices four times the switches, DAC base of 32 units and a mirror input sized from
       the floor measured on the final cell.
     - dac bench at its corners and at 27 C, 1.2 V on ss and ff; rows reach_slow_end, reach_fast_end, dac_step;
       lsb bench (lsb_trimmed) on every process.
     - @R11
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
     - Every bench's CPU a run in the README from the CI run.
     - @R13
   * - R14
     - Power a third over, and bias current cut without regard to settling.
     - medium
     - Bias diodes sized for settling first (4-unit mirror, diodes 1.25 times wider); the power bench searches its
       code and prints each group.
     - dac bench settling at every corner (row dac_settle); power bench.
     - @R14
   * - R15
     - The offset deck had no figure at ff.
     - medium
     - The offset comes from the linearity bench, which trims first.
     - linearity bench at every corner and sample (rows offset, offset_mismatch).
     - @R15
   * - R16
     - The sampler's tap load followed its clock phase.
     - medium
     - A small inverter between tap and master switch in tg_dff.
     - tap_load bench (row tap_load); macro bench conversions at eight places.
     - tap_load: -0.12 % at tt_1v20_27, -0.05 % at ff_1v32_125 (session run with the final tg_dff); @R16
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
     - @R18
   * - R19
     - The gated-edge check contradicted the one-shot.
     - low
     - Exactly one gated clk_ref pulse per launch, and the word steady at least 4 ns before the read.
     - macro bench: gated_pulses_min and _max, word_steady_min_ns.
     - @R19
   * - R20
     - Supply drift on ss looked out of reach.
     - high
     - A starving current that rises as the supply falls (bias_dac's supply term), with the pair cell.
     - lsb bench at its 15 points (row lsb_drift).
     - @R20
   * - R21
     - Function at the extreme corners would judge the LSB twice.
     - medium
     - function judges a conversion in the run's own LSB; function_typ keeps the nominal decode at typical.
     - macro bench prints interval_error_lsb and interval_error_own_lsb at every corner.
     - @R21
   * - R22
     - Power and drift pull against each other.
     - high
     - Three recorded attempts (Design failures, "Power against drift and reach: three attempts").
     - power bench and lsb bench on the final cell.
     - @R22
   * - R23
     - The floors had been measured on another cell.
     - high
     - Floors and codes 0 and 31 measured on the final cell before the DAC was sized.
     - dac bench at 27 C, 1.2 V on every process (floor_ps, lsb_code0_ps, lsb_code31_ps).
     - @R23
   * - R24
     - The CPU budget was short of the runs it listed.
     - medium
     - Every run budgeted at its real length; the macro's minutes set from its first timed run.
     - README table of every run's CPU from the CI run.
     - @R24
   * - R25
     - A trim that cannot converge still passed.
     - medium
     - trim_cycles is printed only for a converged search (done with saturated and error low, the code meeting the
       32-tap criterion).
     - macro bench at every corner (converged, trim_cycles).
     - @R25
   * - R26
     - A fixed starving current could not hold the drift row.
     - high
     - bias_dac takes a current that grows with vdd from its mirror input (rppd resistor and NMOS diode), so the
       starving current rises as vdd falls.
     - lsb bench at its 15 points with the compensated bias; power bench.
     - @R26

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
     - Fixed in the bench; its figure awaits a finished macro run.
   * - S3
     - The search read the start word while the flip-flops sampled again.
     - The launch cell passes one clk_ref pulse per launch (one-shot), so the word is steady before the read.
     - Macro bench prints gated pulses per launch.
     - Fixed in the circuit. The timing-constraint part waits for the logic's flow (pending).
   * - S4
     - The counter saw the pin edge while the word was sampled a tree delay later.
     - Ports ev_start and ev_stop bring out a buffered leaf edge of each tree; the counter's event and the bench's
       captures use them.
     - Macro bench computes its captures from ev_start and ev_stop.
     - Fixed in the circuit and the bench.
   * - S5
     - The DNL bench left out the flip-flops' sampling offsets.
     - ``achtic.sampling`` measures the sampling offset of each of 40 flip-flops under the sample (eight leaves of
       five, bisection to 1 ps), and the dnl and inl benches subtract it from each tap's threshold.
     - ``tests/test_sampling.py`` (known offsets through a stand-in simulator); dnl and inl benches.
     - Fixed. The offsets come from flip-flops of the same statistics as the bank's, not the bank's own
       instances. At typical without mismatch, a falling tap must cross 8.5 ps and a rising tap 17 ps before its
       leaf's edge to be taken (session run, scratch deck of the same form).
