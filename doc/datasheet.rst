Achtic datasheet
================

Achtic is a time-to-digital converter macro for IHP SG13G2 (sg13_lv MOS, one 1.2 V supply). It times the start and
the stop edge of an interval each to one LSB of 62.5 ps inside the 2 ns period of a 500 MHz reference clock. The
chip's counter adds the whole periods, and the interval is

    T = (N - M) Tclk + T1 - T2,   T1 = Tclk - N1 LSB,   T2 = Tclk - N2 LSB

where N1 and N2 are the decoded taps of the start and stop words and N - M the count of clk_count periods between
the two events. The clock runs down a line of 20 pair cells, two current-starved inverters each with both outputs
tapped, so 40 stages. A buffer tree lets each event sample all 40 taps at once, and a 5-bit current DAC sets the
starving; its current rises as the supply falls, which holds the LSB across supply. The trim search (``rtl/trim_search.sv``) counts the taps
that one clock period spans and searches the code until it is 32. Production trims once at 27 C and 1.2 V and keeps
the code on the fuse pins.

The delay line is drawn, and every transistor figure below simulates its extracted netlist with the other blocks on
their schematics; the model's figures come from the real-number model with its parameters from block runs, and the
logic's from Icarus and the routed logic. Each figure names its bench and run. "Sign-off run" is ``make test`` at
commit 539c894 (2026-12-25), the whole ``signoff run`` of ``signoff/achtic.toml`` and ``signoff/line.toml`` that CI
makes (figures in ``build/signoff/*/spec/values.csv``); "session run" is a ``signoff sim`` run of one bench named in
the README or in Design failures.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 60

   * - pin
     - dir
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - clk_ref
     - in
     - 500 MHz reference clock, 50 % duty
   * - start, stop
     - in
     - rising edges to be timed; each stays high at least 1 ns and low at least 1 ns
   * - iref
     - in
     - 20 uA sourced into the pin; the pin sits near one NMOS Vgs
   * - code[4:0]
     - in
     - starving code, from trim_search (0 slowest, 31 fastest)
   * - busy
     - in
     - 1 routes the start tree to the launch path instead of the start pin
   * - launch
     - in
     - launch enable, taken by the clock gate while clk_ref is low; the gate passes one clk_ref pulse per launch
   * - witness
     - in
     - bit that trim_search inverts before each launch
   * - ts[39:0], tp[39:0]
     - out
     - start and stop thermometer words, each bit loaded by one standard-cell input
   * - tw
     - out
     - witness bit as sampled by the start tree
   * - clk_count
     - out
     - buffered clock at the input of stage 0, for the chip's counter
   * - ev_start, ev_stop
     - out
     - buffered leaf edge of the start and the stop tree, the event at which the counter captures

The trim search has clk_search (125 MHz, rising at falling edges of clk_ref), rst_n, start_trim, fuse[4:0], ts and
tw in, and code[4:0], busy, launch, witness, done, error and saturated out. After reset the code follows fuse. A
search that ends without error keeps its code until the next reset or search.

Operating conditions
--------------------

=====================  ====================================
supply                 1.08 to 1.32 V
temperature            -40 to 125 C
reference clock        500 MHz (2 ns), 50 % duty
search clock           125 MHz
reference current      20 uA
sign-off corners       tt_1v20_27, ss_1v08_m40, ff_1v32_125
=====================  ====================================

Reading a word
--------------

A rising clock edge shows as a 1 at tap i and a 0 at tap i + 1, tap 0 being nearest the clock input. For example
a start word ``1111000000000000000011111111111111110000`` (tap 0 first, a trial of the search in the macro bench at
typical on the schematic line, in the CI run before the line was drawn) holds rising edges at taps 3 and 35, 32 taps apart,
and the decoder takes the most recent one, tap 3. A single-tap bubble is removed by a majority of three. A word with no
rising edge, with edges out of place, with the wrong length or with characters other than 0 and 1 raises an
error naming the word (``achtic.decode``).

The counter keeps a capture of each event's count on the rising and on the falling edge of clk_count after the
event (ev_start or ev_stop). The decoder takes the falling-edge capture for taps 0 to 7 and 24 to 39, less one for
taps 24 to 39, and the rising-edge capture, the count before its own edge, for taps 8 to 23.

A conversion, from ``make typ`` at typical (session run, code 7 from its own search, start and stop 1.3 ns
apart through 50 ohm with 50 ps edges, start 1.55 ns after a clock edge):

==========  ==============================================  ====  ==============================
event       word (tap 0 first)                              tap   captures (rising, falling)
==========  ==============================================  ====  ==============================
start       ``0000001111111111111111100000000000000001``    22    2, 3 (tap 8 to 23: rising, 2)
stop        ``1111111111100000000000000000111111111111``    10    3, 3 (tap 8 to 23: rising, 3)
==========  ==============================================  ====  ==============================

The interval is (3 - 2) x 2 ns + (10 - 22) LSB, which is 1.250 ns with the nominal 62.5 ps and 1.270 ns with the
run's own tap delay of 60.83 ps, against the 1.300 ns applied: -0.80 and -0.49 LSB, within the one LSB that a
single conversion's quantization allows.

Trim
----

The search keeps a trial bit when one period spans at most 32 taps. The launch path is sized to put the first
rising transition about half a stage into its tap, so a count of at most 32 means that 2 ns / LSB < 32.5, and the
next faster code has a count of at least 33. A flip-flop takes a tap 48.5 to 50.1 ps before its leaf's edge at
tt_1v20_27 (0.8 of a tap; linearity bench, sign-off run). The kept code therefore gives

    2 ns / 32.5 < LSB <= 2 ns / 32.5 + one DAC step

which is 61.5 to 63.2 ps for the largest step below, or -1.5 % to +1.2 % of 62.5 ps. This is the residual error of
the production trim at 27 C and 1.2 V, before mismatch of the launch path's half stage. The search takes four search
cycles a bit: at one edge the word is read, the bit decided and the next trial code applied, and the bias settles
for three cycles before the next launch. Done rises at cycle 25 (macro bench, sign-off run).

The command benches (lsb, linearity, power) apply the same criterion on transistors at 27 C and 1.2 V, one
DC-settled transient a trial code. They start at the code that the process searched in earlier runs and walk
from the code that its count points to, which finds the code of the logic's MSB-first search since the count grows
with the code. In the sign-off run they find
code 7 at typical (60.758 ps a tap), code 10 on the slow process (62.787 ps) and code 5 on the fast process
(61.385 ps) on the extracted line (lsb bench). At typical the logic's own search in the macro bench finds the same
code 7 (61.280 ps a stage there), and the line bench reads 61.031 ps at code 7 (session run). These lie under the
bound above, which assumed the first transition half a stage into its tap: the launch path that sets that place
is still a schematic, and where the transition sits on the extracted line has not been measured. The trimmed LSB
at typical is 2.8 % under 62.5 ps, inside row lsb_trimmed's 5 %.

.. image:: lsb_vs_code.png
   :alt: mean tap delay against trim code at the three sign-off corners

The figure is generated by ``doc/plot_lsb_code.py`` (``make plots``) from the dac bench's logs of the sign-off
run, on the extracted line. The
grey band is 62.5 ps within 5 %. Solid lines are the sign-off corners, each at its own supply and temperature;
dashed lines are the slow and fast processes at 27 C and 1.2 V, where production trims: the band lies inside the
DAC's range on every process there. At ss_1v08_m40 the line at code 31 stays above the search's 61.5 ps, so a
search at that corner ends saturated (Design failures, "The slow corner cannot converge").

Figures
-------

Every row of the specification and of the project's own configuration, with the nearer limit's margin (negative
where the row is missed). "Sign-off run" is ``make test`` at commit 539c894; "session run" is a ``signoff sim`` of
the bench at each corner on 2026-12-26 (README, The model and the logic). The analog blocks other than the line are
their schematics in every row.

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 9 14 11 12

   * - row
     - limit
     - figure
     - margin
     - corner
     - view
     - bench, run
   * - lsb_trimmed
     - 62.5 ps within 5 %
     - 60.758 ps (code 7)
     - 1.383 ps
     - tt, 27 C, 1.2 V
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 62.787 ps (code 10)
     - 2.838 ps
     - ss, 27 C, 1.2 V
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 61.385 ps (code 5)
     - 2.010 ps
     - ff, 27 C, 1.2 V
     - extracted line
     - lsb, sign-off run
   * - lsb_trimmed_line
     - 62.5 ps within 5 %
     - 61.031 ps (tt, code 7), 60.955 ps (ss, code 13), 60.862 ps (ff, code 6)
     - 1.487 ps
     - 27 C, 1.2 V, each process
     - extracted line, fixtures included
     - line, sign-off run (SIGNOFF PASS)
   * - lsb_drift
     - 62.5 ps within 15 %
     - 60.524 to 65.008 ps
     - 6.867 ps
     - tt, -40 and 125 C, 1.08 and 1.32 V
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 59.737 to 71.420 ps
     - 0.455 ps
     - ss, four points
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 56.787 to 69.216 ps
     - 2.659 ps
     - ff, four points
     - extracted line
     - lsb, sign-off run
   * - trim_cycles
     - at most 40
     - 25 (tt, code 7), 25 (ff, code 10); at ss_1v08_m40 saturated at code 31, no figure (pending)
     - 15
     - each corner
     - extracted line
     - macro, sign-off run
   * - function_typ
     - within 1 LSB
     - 0.700 LSB, decoded with 62.5 ps
     - 0.300 LSB
     - tt_1v20_27
     - extracted line
     - macro, sign-off run
   * - function
     - within 1 LSB
     - 0.423 LSB (tt), -0.275 LSB (ff), -0.982 LSB (ss, search saturated), in the run's own LSB
     - 0.018 LSB
     - each corner
     - extracted line
     - macro, sign-off run
   * - dac_step
     - at most 3 % of 62.5 ps
     - 2.659 % (ff), 1.939 % (tt), 1.853 % (ss); 2.084 % (ff) and 1.963 % (ss) at 27 C, 1.2 V
     - 0.341 %
     - each corner
     - extracted line
     - dac, sign-off run
   * - dnl
     - at most 0.5 LSB
     - 0.3315 LSB (sample 10); 0.1643 to 0.3315 LSB over 20 samples
     - 0.169 LSB
     - tt_1v20_27, 20 samples
     - extracted line
     - linearity, sign-off run
   * - inl
     - at most 1 LSB
     - 0.0384 (tt), 0.0640 (ss), 0.0562 LSB (ff); 0.3911 LSB at worst over the 20 samples
     - 0.936 LSB
     - each corner
     - extracted line
     - linearity, sign-off run
   * - offset
     - within 1 LSB
     - 0 LSB at each corner (no mismatch, both banks alike)
     - 1 LSB
     - each corner
     - extracted line
     - linearity, sign-off run
   * - offset_mismatch
     - within 1 LSB
     - -0.1685 to 0.3134 LSB
     - 0.687 LSB
     - tt_1v20_27, 20 samples
     - extracted line
     - linearity, sign-off run
   * - word_hold
     - at least 8 ns
     - 10 ns, no bit flips in the deck's 10 ns window
     - 2 ns
     - ff_1v32_125
     - extracted line
     - hold, sign-off run
   * - power
     - at most 1.2 mW
     - 1.634 mW at code 7, unmet (pending)
     - -0.434 mW
     - tt_1v20_27
     - extracted line
     - power, sign-off run
   * - model_lsb
     - within 2 %
     - -0.139 % (tt), -0.127 % (ss), 0.169 % (ff), at code 12
     - 1.831 %
     - each corner
     - model against the extracted line
     - model, session runs
   * - model_dnl (stretch)
     - at most 0.3 LSB
     - 0.0412 LSB (INL 0.0607 LSB), 100,000 hits at code 6
     - 0.259 LSB
     - tt_1v20_27
     - model
     - density, session run
   * - logic_bench
     - no failure
     - 0 failures
     -  
     - none (Icarus)
     - logic and model
     - logic, session run
   * - logic_reset
     - no unknown output
     - 0 of 95 bits
     -  
     - none (Icarus)
     - logic and model
     - logic, session run
   * - flow_setup
     - at least 0 ns
     - 0.085 ns (launch at slow, timed from the clk_search pin)
     - 0.085 ns
     - slow and fast Liberty, 5 % derate
     - routed logic
     - flow, session run
   * - flow_hold
     - at least 0 ns
     - 0.096 ns (fuse to code at fast)
     - 0.096 ns
     - slow and fast Liberty, 5 % derate
     - routed logic
     - flow, session run
   * - flow_route
     - no violation
     - 0 after detailed routing
     -  
     -  
     - routed logic
     - flow, session run
   * - reach_slow_end (own)
     - code 31 at most 61.5 ps
     - 53.175 (ss), 48.060 (tt), 45.513 ps (ff)
     - 8.325 ps
     - 27 C, 1.2 V, each process
     - extracted line
     - dac, sign-off run
   * - reach_fast_end (own)
     - code 0 at least 64 ps
     - 67.358 (ff), 68.040 (tt), 72.289 ps (ss)
     - 3.358 ps
     - 27 C, 1.2 V, each process
     - extracted line
     - dac, sign-off run
   * - dac_settle (own)
     - at most 20 ns
     - 10.674 (tt), 9.381 (ss), FFVAL ns (ff)
     - FFMARGIN
     - each corner
     - extracted line
     - dac, session runs
   * - tap_load (own)
     - within 2 %
     - -0.141 % (tt), -0.203 % (ss), -0.060 % (ff)
     - 1.797 %
     - each corner
     - schematic sampler
     - tap_load, sign-off run
   * - clock_stop, clock_stop_code (own)
     - error high, code on fuse
     - error high at search cycle 5, code back on fuse
     - met
     - tt_1v20_27
     - extracted line
     - clockstop, sign-off run

Power by group
--------------

Power at typical, 1.2 V and 27 C at the searched code 7, with one conversion every 100 ns (10 MHz), from the power
bench of the sign-off run on the extracted line. The line and the bias take their share whether or not the macro
converts, since the clock runs down the line every period.

=====================================================  =========
group                                                  power
=====================================================  =========
delay line (44 starved stages with the dummies)        0.737 mW
both banks (80 flip-flops, the witness and its dummy)  0.335 mW
clock input, launch paths, trees and input buffers     0.260 mW
bias DAC and its supply term                           0.302 mW
total                                                  1.634 mW
=====================================================  =========

The total misses the specification's 1.2 mW (Design failures, "Power against drift and reach: three attempts").

Model
-----

``model/achtic_model.sv`` is a real-number model for system simulation in Icarus, with the macro's logic-facing
ports. A clock edge runs down the 40 stages with the delay of a rising or a falling output at the present code,
interpolated in 1 / (32 + code) between the codes 0, 8, 16, 24 and 31 of a block run of the drawn line. Each event
samples every tap at its tree leaf's arrival less the flip-flop's sampling offset. The model bench takes these
parameters from block runs at the corner and compares the model's LSB at code 12 with the whole macro's (row
model_lsb, within 0.17 % at the three corners). The model has no mismatch, so its code-density histogram
(``make density``) shows the counting noise of 100,000 hits and the alternation of rising and falling stages, not
the transistors' DNL, which the linearity bench gives.

.. image:: density.png
   :alt: the model's code-density histogram and its DNL and INL at typical

The figure is generated by ``doc/plot_density.py`` from the session run of ``make density`` (100,000 start events,
fixed seed, at the model's trimmed code 6).

.. image:: dnl_inl.png
   :alt: DNL and INL after trim of one mismatch sample and of the worst of twenty

The figure is generated by ``doc/plot_linearity.py`` from the linearity bench's logs of the sign-off run, on the
extracted line. It shows sample 1 and sample 10, whose start bank has the worst DNL of the twenty samples
(-0.3315 LSB at tap 19). Each sample's thresholds are the tap crossings less the leaf arrivals and the flip-flops'
sampling offsets, and the bank of the two with the larger DNL is drawn.

Not signed off
--------------

The sign-off of ``signoff/achtic.toml`` ends SIGNOFF OPEN, not PASS: every row that fails is listed in
``signoff/pending``. These are the rows that stand unmet or not built:

- power at typical (1.634 mW against 1.2 mW), after three recorded attempts;
- trim_cycles at ss_1v08_m40, where code 31 still gives 31 taps a period, so the search ends saturated;
- the trim at 27 C and 1.2 V with ff transistors and wcs passives, which finds no code (README, Crossings);
- the banks' flip-flops are transmission-gate flip-flops, not the TSPC flip-flops that the specification names;
- four benches run over the plan's CPU budget a run.

The banks, trees, DAC and launch cells are not drawn, so their wiring is estimated (1 fF a bank on each tap's
route). The model's figures are from the model and its block runs, not from a layout. The logic's flow is timed on
the flow's own typical-RC extraction at both Liberty corners, not on the sign-off's corner extraction.
