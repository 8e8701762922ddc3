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
logic's from Icarus and the routed logic. Each figure names its bench and run. "Sign-off run" is ``.ci/run`` on a
clean clone of commit 54fe898 (2026-12-27) with an empty HOME, the whole ``signoff run`` of ``signoff/achtic.toml``
and ``signoff/line.toml`` that CI makes (figures in ``build/signoff/*/spec/values.csv``); "session run" is a
``signoff sim`` run of one bench named in the README or in Design failures.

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

A conversion, from ``make typ`` at typical (session run made before the supply term got its second diode, code 7
from its own search then, start and stop 1.3 ns apart through 50 ohm with 50 ps edges, start 1.55 ns after a clock
edge):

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

which is 61.5 to 63.0 ps for the largest step at 27 C and 1.2 V (2.267 % of 62.5 ps on ff), or -1.5 % to +0.7 %
of 62.5 ps. This is the residual error of the production trim at 27 C and 1.2 V, before mismatch of the launch
path. The search takes four search cycles a bit: at one edge the word is read, the bit decided and the next trial
code applied, and the bias settles for three cycles before the next launch. Done rises at cycle 25 (macro bench,
sign-off run).

The command benches (lsb, linearity, power) apply the same criterion on transistors at 27 C and 1.2 V, one
DC-settled transient a trial code. They start at the code that the process searched in earlier runs and walk
from the code that its count points to, which finds the code of the logic's MSB-first search since the count grows
with the code. In the sign-off run they find code 11 at typical (60.522 ps a tap), code 15 on the slow process
(62.656 ps) and code 7 on the fast process (61.598 ps) on the extracted line (lsb bench). At typical the logic's own
search in the macro bench finds the same code 11 (61.062 ps a stage there). These lie under the bound above, which
assumed the first transition half a stage into its tap. In the macro bench the first transition lies 0.73 of a tap
past tap 4 at typical, 1.11 to 1.17 of a tap past tap 4 at ff_1v32_125 and 1.45 to 1.50 past tap 3 at
ss_1v08_m40, later than the half stage that the bound assumes, so the kept code is faster. The trimmed LSB at typical is 3.2 % under 62.5 ps, inside row
lsb_trimmed's 5 %.

.. image:: lsb_vs_code.png
   :alt: mean tap delay against trim code at the three sign-off corners

The figure is generated by ``doc/plot_lsb_code.py`` (``make plots``) from the dac and reach benches' logs of the
sign-off run, on the extracted line. The grey band is 62.5 ps within 5 %. Solid lines are the sign-off corners,
each at its own supply and temperature; the round points are codes 0 and 31 of the slow and fast processes at 27 C
and 1.2 V, where production trims: code 0 lies above the band and code 31 below it, so the band lies inside the DAC's
range on every process there. At ss_1v08_m40 the line at code 31 stays above the search's 61.5 ps, so a
search at that corner ends saturated (Design failures, "The slow corner cannot converge").

Figures
-------

Every row of the specification and of the project's own configuration, with the nearer limit's margin (negative
where the row is missed). "Sign-off run" is ``.ci/run`` on a clean clone of commit 54fe898 (2026-12-27, README,
Results). The analog blocks other than the line are their schematics in every row.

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
     - 60.522 ps (code 11)
     - 1.147 ps
     - tt, 27 C, 1.2 V
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 62.656 ps (code 15)
     - 2.969 ps
     - ss, 27 C, 1.2 V
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 61.598 ps (code 7)
     - 2.223 ps
     - ff, 27 C, 1.2 V
     - extracted line
     - lsb, sign-off run
   * - lsb_trimmed_line
     - 62.5 ps within 5 %
     - 60.791 ps (tt, code 11), 61.033 ps (ss, code 18), 61.129 ps (ff, code 8)
     - 1.416 ps
     - 27 C, 1.2 V, each process
     - extracted line, fixtures included
     - line, sign-off run (SIGNOFF PASS)
   * - lsb_drift
     - 62.5 ps within 15 %
     - 59.895 to 64.810 ps
     - 6.770 ps
     - tt, -40 and 125 C, 1.08 and 1.32 V
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 58.680 to 71.195 ps
     - 0.680 ps
     - ss, four points
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 60.063 to 67.940 ps
     - 3.935 ps
     - ff, four points
     - extracted line
     - lsb, sign-off run
   * - trim_cycles
     - at most 40
     - 25 (tt, code 11), 25 (ff, code 14); at ss_1v08_m40 saturated at code 31, no figure (pending)
     - 15
     - each corner
     - extracted line
     - macro, sign-off run, from the macro bench's post.log, since signoff gave the row an error on the locked
       out_of_reach records
   * - function_typ
     - within 1 LSB
     - 0.700 LSB, decoded with 62.5 ps
     - 0.300 LSB
     - tt_1v20_27
     - extracted line
     - macro, sign-off run
   * - function
     - within 1 LSB
     - 0.464 LSB (tt), 0.484 LSB (ff), -0.774 LSB (ss, search saturated), in the run's own LSB
     - 0.226 LSB
     - each corner
     - extracted line
     - macro, sign-off run
   * - dac_step
     - at most 3 % of 62.5 ps
     - 2.943 % (ff), 2.133 % (tt), 2.070 % (ss); 2.267 % (ff) and 2.165 % (ss) at 27 C, 1.2 V in the
       clean-clone run of 59688be, where the whole dac bench also ran at the reach rows' points
     - 0.057 %
     - each corner
     - extracted line
     - dac, sign-off run
   * - dnl
     - at most 0.5 LSB
     - 0.3271 LSB (sample 12); 0.1807 to 0.3271 LSB over 20 samples
     - 0.173 LSB
     - tt_1v20_27, 20 samples
     - extracted line
     - linearity, sign-off run
   * - inl
     - at most 1 LSB
     - 0.0294 (tt), 0.0634 (ss), 0.0446 LSB (ff); 0.3933 LSB at worst over the 20 samples
     - 0.937 LSB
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
     - -0.2587 to 0.2187 LSB
     - 0.741 LSB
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
     - 1.616 mW at code 11, unmet (pending)
     - -0.416 mW
     - tt_1v20_27
     - extracted line
     - power, sign-off run
   * - model_lsb
     - within 2 %
     - -0.056 % (tt), -0.114 % (ss), 0.245 % (ff), at code 12
     - 1.755 %
     - each corner
     - model against the extracted line
     - model, sign-off run
   * - model_dnl (stretch)
     - at most 0.3 LSB
     - 0.0573 LSB (INL 0.0723 LSB), 100,000 hits at the model's code 9
     - 0.243 LSB
     - tt_1v20_27
     - model
     - density, sign-off run
   * - logic_bench
     - no failure
     - 0 failures in 178 checks
     - met
     - none (Icarus)
     - logic and model
     - logic, sign-off run
   * - logic_reset
     - no unknown output
     - 0 of 95 bits
     - met
     - none (Icarus)
     - logic and model
     - logic, sign-off run
   * - flow_setup
     - at least 0 ns
     - 0.085 ns (launch at slow, timed from the clk_search pin)
     - 0.085 ns
     - slow and fast Liberty, 5 % derate
     - routed logic
     - flow, sign-off run
   * - flow_hold
     - at least 0 ns
     - 0.096 ns (fuse to code at fast)
     - 0.096 ns
     - slow and fast Liberty, 5 % derate
     - routed logic
     - flow, sign-off run
   * - flow_route
     - no violation
     - 0 after detailed routing
     - met
     - slow and fast Liberty
     - routed logic
     - flow, sign-off run
   * - reach_slow_end (own)
     - code 31 at most 61.5 ps
     - 55.237 (ss), 49.967 (tt), 46.889 ps (ff)
     - 6.263 ps
     - 27 C, 1.2 V, each process
     - extracted line
     - reach, sign-off run
   * - reach_fast_end (own)
     - code 0 at least 64 ps
     - 69.989 (ff), 71.891 (tt), 76.868 ps (ss)
     - 5.989 ps
     - 27 C, 1.2 V, each process
     - extracted line
     - reach, sign-off run
   * - dac_settle (own)
     - at most 20 ns
     - 11.032 (tt), 9.343 (ss), 15.260 ns (ff)
     - 4.740 ns
     - each corner
     - extracted line
     - dac, sign-off run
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

Power at typical, 1.2 V and 27 C at the searched code 11, with one conversion every 100 ns (10 MHz), from the power
bench of the sign-off run on the extracted line. The line and the bias take their share whether or not the macro
converts, since the clock runs down the line every period.

=====================================================  =========
group                                                  power
=====================================================  =========
delay line (44 starved stages with the dummies)        0.737 mW
both banks (80 flip-flops, the witness and its dummy)  0.335 mW
clock input, launch paths, trees and input buffers     0.260 mW
bias DAC and its supply term                           0.284 mW
total                                                  1.616 mW
=====================================================  =========

The total misses the specification's 1.2 mW (Design failures, "Power against drift and reach: three attempts").

Model
-----

``model/achtic_model.sv`` is a real-number model for system simulation in Icarus, with the macro's logic-facing
ports. A clock edge runs down the 40 stages with the delay of a rising or a falling output at the present code,
interpolated in 1 / (32 + code) between the codes 0, 8, 16, 24 and 31 of a block run of the drawn line. Each event
samples every tap at its tree leaf's arrival less the flip-flop's sampling offset. The model bench takes these
parameters from block runs at the corner and compares the model's LSB at code 12 with the whole macro's (row
model_lsb, within 0.25 % at the three corners). The model has no mismatch, so its code-density histogram
(``make density``) shows the counting noise of 100,000 hits and the alternation of rising and falling stages, not
the transistors' DNL, which the linearity bench gives.

.. image:: density.png
   :alt: the model's code-density histogram and its DNL and INL at typical

The figure is generated by ``doc/plot_density.py`` from the density bench of the sign-off run (100,000 start events,
fixed seed, at the model's trimmed code 9).

.. image:: dnl_inl.png
   :alt: DNL and INL after trim of one mismatch sample and of the worst of twenty

The figure is generated by ``doc/plot_linearity.py`` from the linearity bench's logs of the sign-off run, on the
extracted line. It shows sample 1 and sample 12, whose stop bank has the worst DNL of the twenty samples
(0.3271 LSB). Each sample's thresholds are the tap crossings less the leaf arrivals and the flip-flops'
sampling offsets, and the bank of the two with the larger DNL is drawn.

Not signed off
--------------

The sign-off of ``signoff/achtic.toml`` ends SIGNOFF OPEN, not PASS: every row that fails is listed in
``signoff/pending``. These are the rows that stand unmet or not built:

- power at typical (1.616 mW against 1.2 mW), after three recorded attempts;
- trim_cycles at ss_1v08_m40, where code 31 still gives 31 taps a period, so the search ends saturated; the
  locked limits carry the row's three attempts as out_of_reach records, which signoff 1.6c reads as file names,
  so in the sign-off run the row is an error and its figures at tt and ff come from the macro bench's own log;
- the banks' flip-flops are transmission-gate flip-flops, not the TSPC flip-flops that the specification names;
- benches run over the plan's CPU budget a run: in the sign-off run the macro (65.3 to 72.0 minutes against
  60), linearity, hold, the first lsb runs and the line configuration's bench, on a machine that ran the previous
  decks in 99.7 to 103.3 minutes; the sign-off run itself took 86 min 27 s, past the project's 80 (README, CPU
  time of the benches).

The banks, trees, DAC and launch cells are not drawn, so their wiring is estimated (1 fF a bank on each tap's
route). The model's figures are from the model and its block runs, not from a layout. The logic's flow is timed on
the flow's own typical-RC extraction at both Liberty corners, not on the sign-off's corner extraction.
