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
clean clone of commit f4c6d22 (2026-12-27) with an empty HOME, the whole ``signoff run`` of ``signoff/achtic.toml``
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
     - start and stop thermometer words, each bit loaded by one standard-cell input; read each word at least 2.4 ns
       after its start or stop pin (the macro bench's read time). They are not settled at ev_start or ev_stop: in
       the sign-off run's macro waveforms at ss_1v08_m40 a bit lay between 10 and 90 % of the supply up to
       1.98 ns after its pin, 0.90 ns after its event
   * - tw
     - out
     - witness bit as sampled by the start tree
   * - clk_count
     - out
     - buffered clock at the input of stage 0, for the chip's counter
   * - ev_start, ev_stop
     - out
     - buffered leaf edge of the start and the stop tree, the event at which the counter captures; 0.49 ns (ff) to
       1.08 ns (ss) after its pin (macro, sign-off run), before the word settles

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
run's own tap delay of 60.83 ps, against the 1.300 ns applied: -0.80 and -0.49 LSB.

A conversion whose start or stop falls where the period wraps can err by more than one LSB with the nominal
62.5 ps. The kept code's period spans more than 32 taps (32.66 at typical in the macro bench, 61.232 ps a stage), so
tap 32 of one period and tap 0 of the next decode to the same time, and that output value is about 1.7 taps wide.
In the sign-off run the macro bench at typical read a 1.3 ns conversion, start at tap 0 and stop at tap 22,
1.200 LSB too long with 62.5 ps (0.769 LSB in the run's own LSB). The function figures (Figures) are the worst
mean of two conversions half a nominal LSB apart in phase, not a bound on one conversion.

Trim
----

The search keeps a trial bit when one period spans at most 32 taps. A flip-flop takes a tap 48.4 to 50.2 ps
before its leaf's edge at tt_1v20_27 (0.8 of a tap; linearity bench, sign-off run), so at the sampling instant the
first rising transition of a trim launch lies near the start of its tap, and a count of 32 passes periods of up
to about 33 taps. The residual error of the production trim is therefore given by the codes that it keeps. In the
sign-off run the lsb bench keeps code 9 at typical (60.685 ps a tap, 33.0 taps a period), code 13 on the slow
process (63.067 ps, 31.7 taps) and code 5 on the fast process (61.446 ps, 32.5 taps) at 27 C and 1.2 V, that is
-2.9 % to +0.9 % of 62.5 ps, before mismatch of the launch path. The search takes four search cycles a bit: at one
edge the word is read, the bit decided and the next trial code applied, and the bias settles for three cycles
before the next launch. Done rises at cycle 25 (macro bench, sign-off run).

The command benches (lsb, linearity, power) apply the same criterion on transistors at 27 C and 1.2 V, one
DC-settled transient a trial code. They start at the code that the process searched in earlier runs and walk
from the code that its count points to, which finds the code of the logic's MSB-first search since the count grows
with the code. At typical the logic's own search in the macro bench finds the same code 9 (61.232 ps a stage
there). In the macro bench the first transition lies, at the leaf clock, 0.73 of a tap past tap 4 at typical, 1.15
to 1.16 of a tap past tap 4 at ff_1v32_125 and 1.46 to 1.50 past tap 3 at ss_1v08_m40. The trimmed LSB at typical
is 2.9 % under 62.5 ps, inside row lsb_trimmed's 5 %.

.. image:: lsb_vs_code.png
   :alt: mean tap delay against trim code at the three sign-off corners

The figure is generated by ``doc/plot_lsb_code.py`` (``make plots``) from the dac and reach benches' logs of the
sign-off run, on the extracted line. The grey band is 62.5 ps within 5 %. Solid lines are the sign-off corners,
each at its own supply and temperature, timed on the first edges after each code's DC point; the crosses are the
codes that the dac bench holds with the whole loaded line running and its bias settled, 1.15 to 1.73 % slower at
ff_1v32_125 and under 1 % at the other corners, which row dac_step judges. The round points are codes 0 and 31 of
the slow and fast processes at 27 C and 1.2 V, where production trims: code 0 lies above the band and code 31 below
it, so the band lies inside the DAC's range on every process there. At ss_1v08_m40 the line at code 31 stays above the search's 61.5 ps, so a
search at that corner ends saturated (Design failures, "The slow corner cannot converge").

Figures
-------

Every row of the specification and of the project's own configuration, with the nearer limit's margin (negative
where the row is missed). "Sign-off run" is ``.ci/run`` on a clean clone of commit f4c6d22 (2026-12-27, README,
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
     - 60.685 ps (code 9)
     - 1.310 ps
     - tt, 27 C, 1.2 V
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 63.067 ps (code 13)
     - 2.558 ps
     - ss, 27 C, 1.2 V
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 61.446 ps (code 5)
     - 2.071 ps
     - ff, 27 C, 1.2 V
     - extracted line
     - lsb, sign-off run
   * - lsb_trimmed_line
     - 62.5 ps within 5 %
     - 60.957 ps (tt, code 9), 60.935 ps (ss, code 17), 61.021 ps (ff, code 6)
     - 1.560 ps
     - 27 C, 1.2 V, each process
     - extracted line, fixtures included
     - line, sign-off run (SIGNOFF PASS)
   * - lsb_drift
     - 62.5 ps within 15 %
     - 60.102 to 65.065 ps
     - 6.810 ps
     - tt, -40 and 125 C, 1.08 and 1.32 V
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 59.184 to 71.650 ps
     - 0.225 ps
     - ss, four points
     - extracted line
     - lsb, sign-off run
   * -  
     -  
     - 59.951 to 67.620 ps
     - 4.255 ps
     - ff, four points
     - extracted line
     - lsb, sign-off run
   * - trim_cycles
     - at most 40
     - 25 (tt, code 9), 25 (ff, code 12); at ss_1v08_m40 saturated at code 31, no figure (pending, out of
       reach after three recorded attempts)
     - 15
     - each corner
     - extracted line
     - macro, sign-off run
   * - function_typ
     - within 1 LSB
     - 0.700 LSB, decoded with 62.5 ps, the worst mean of two conversions half an LSB apart in phase (one
       conversion at the period's wrap 1.200 LSB)
     - 0.300 LSB
     - tt_1v20_27
     - extracted line
     - macro, sign-off run
   * - function
     - within 1 LSB
     - 0.432 LSB (tt), 0.495 LSB (ff), -0.768 LSB (ss, search saturated), in the run's own LSB, each the worst
       mean of two conversions half an LSB apart in phase
     - 0.232 LSB
     - each corner
     - extracted line
     - macro, sign-off run
   * - dac_step
     - at most 3 % of 62.5 ps
     - 2.447 % (ff), 1.850 % (tt), 1.760 % (ss), each with the bias settled under the running line
     - 0.553 %
     - each corner
     - extracted line
     - dac, sign-off run
   * - dnl
     - at most 0.5 LSB
     - 0.3271 LSB (sample 12); 0.1810 to 0.3271 LSB over 20 samples
     - 0.173 LSB
     - tt_1v20_27, 20 samples
     - extracted line
     - linearity, sign-off run
   * - inl
     - at most 1 LSB
     - 0.0304 (tt), 0.0637 (ss), 0.0452 LSB (ff); 0.3937 LSB at worst over the 20 samples. The sampling offsets
       come from taps driven through 1 kohm with 80 ps edges, which leave out most of the split between rising
       and falling taps that the line's own taps give at ss_1v08_m40, so the ss figure, and perhaps the ff one, is low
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
     - -0.2590 to 0.2183 LSB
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
     - 1.6165 mW at code 9, unmet (pending)
     - -0.4165 mW
     - tt_1v20_27
     - extracted line
     - power, sign-off run
   * - model_lsb
     - within 2 %
     - -0.077 % (tt), -0.107 % (ss), 0.208 % (ff), at code 12
     - 1.792 %
     - each corner
     - model against the extracted line
     - model, sign-off run
   * - model_dnl (stretch)
     - at most 0.3 LSB
     - 0.0541 LSB (INL 0.0798 LSB), 100,000 hits at the model's code 7
     - 0.246 LSB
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
     - 55.100 (ss), 49.714 (tt), 46.502 ps (ff)
     - 6.400 ps
     - 27 C, 1.2 V, each process
     - extracted line
     - reach, sign-off run
   * - reach_fast_end (own)
     - code 0 at least 64 ps
     - 66.787 (ff), 68.990 (tt), 74.169 ps (ss)
     - 2.787 ps
     - 27 C, 1.2 V, each process
     - extracted line
     - reach, sign-off run
   * - dac_step_settled (own)
     - at most 3 % of 62.5 ps
     - 2.447 % (ff), 1.850 % (tt), 1.760 % (ss), codes 0 to 4, 7, 8, 15 and 16 on the whole loaded line running
     - 0.553 %
     - each corner
     - extracted line
     - dac, sign-off run
   * - dac_settle (own)
     - at most 20 ns
     - 11.466 (tt), 10.224 (ss), 15.760 ns (ff)
     - 4.240 ns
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

Power at typical, 1.2 V and 27 C at the searched code 9, with one conversion every 100 ns (10 MHz), from the power
bench of the sign-off run on the extracted line. The line and the bias take their share whether or not the macro
converts, since the clock runs down the line every period.

=====================================================  =========
group                                                  power
=====================================================  =========
delay line (44 starved stages with the dummies)        0.737 mW
both banks (80 flip-flops, the witness and its dummy)  0.335 mW
clock input, launch paths, trees and input buffers     0.260 mW
bias DAC and its supply term                           0.284 mW
total                                                  1.6165 mW
=====================================================  =========

The total misses the specification's 1.2 mW (Design failures, "Power against drift and reach: three attempts").

Model
-----

``model/achtic_model.sv`` is a real-number model for system simulation in Icarus, with the macro's logic-facing
ports. A clock edge runs down the 40 stages with the delay of a rising or a falling output at the present code,
interpolated in 1 / (36 + code) between the codes 0, 8, 16, 24 and 31 of a block run of the drawn line. Each event
samples every tap at its tree leaf's arrival less the flip-flop's sampling offset. The model bench takes these
parameters from block runs at the corner and compares the model's LSB at code 12 with the whole macro's (row
model_lsb, within 0.21 % at the three corners). The model has no mismatch, so its code-density histogram
(``make density``) shows the counting noise of 100,000 hits and the alternation of rising and falling stages, not
the transistors' DNL, which the linearity bench gives.

.. image:: density.png
   :alt: the model's code-density histogram and its DNL and INL at typical

The figure is generated by ``doc/plot_density.py`` from the density bench of the sign-off run (100,000 start events,
fixed seed, at the model's trimmed code 7).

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

- power at typical (1.6165 mW against 1.2 mW), after three recorded attempts;
- trim_cycles at ss_1v08_m40, where code 31 still gives 31 taps a period, so the search ends saturated; the row
  stands out of reach after three recorded attempts, which the locked limits name;
- the banks' flip-flops are transmission-gate flip-flops, not the TSPC flip-flops that the specification names;
- benches run over the plan's CPU budget a run: in the sign-off run the dac bench (13.0 to 13.8 minutes against
  5, for its settled deck), and on the slower machine of an earlier clean-clone run the macro (65.3 to 72.0
  minutes against 60), linearity, hold, the first lsb runs and the line configuration's bench (README, CPU time of
  the benches).

The banks, trees, DAC and launch cells are not drawn, so their wiring is estimated (1 fF a bank on each tap's
route). The model's figures are from the model and its block runs, not from a layout. The logic's flow is timed on
the flow's own typical-RC extraction at both Liberty corners, not on the sign-off's corner extraction.
