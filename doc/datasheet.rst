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

The delay line is drawn, and every figure below simulates its extracted netlist with the other blocks on their
schematics; each names its bench and run. "Sign-off run" is ``make test`` of 2026-12-25, the whole ``signoff run``
of ``signoff/achtic.toml`` and ``signoff/line.toml`` that CI makes (figures in ``build/signoff/*/spec/values.csv``);
"session run" is a ``signoff sim`` run of one bench named in the README or in Design failures.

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
DC-settled transient a trial code; they start at code 5 and walk from the code that its count points to, which
finds the code of the logic's MSB-first search since the count grows with the code. In the sign-off run they find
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

.. list-table::
   :header-rows: 1
   :widths: 30 16 30 24

   * - figure
     - limit
     - value
     - run
   * - trimmed LSB at 27 C, 1.2 V
     - 62.5 ps within 5 %
     - 60.758 ps (tt, code 7), 62.787 ps (ss, code 10), 61.385 ps (ff, code 5)
     - lsb bench, sign-off run
   * - trimmed LSB of the line alone, 27 C, 1.2 V
     - 62.5 ps within 5 %
     - 61.031 ps (tt, code 7), 60.955 ps (ss, code 13), 60.862 ps (ff, code 6)
     - line bench, sign-off run (``signoff/line.toml``, SIGNOFF PASS)
   * - LSB across supply and temperature, 27 C code
     - 53.125 to 71.875 ps
     - 60.524 to 65.008 ps (tt), 59.737 to 71.420 ps (ss), 56.787 to 69.216 ps (ff)
     - lsb bench, sign-off run
   * - search time, trim to settled code
     - 40 cycles
     - 25 (tt, ff); at ss_1v08_m40 the search ends saturated at code 31 at cycle 25 and does not converge
     - macro bench, sign-off run
   * - interval error, 1.3 ns, 62.5 ps decode
     - 1 LSB
     - 0.700 LSB (tt)
     - macro bench, sign-off run
   * - interval error, 1.3 ns, the run's own LSB
     - 1 LSB
     - 0.423 LSB (tt), -0.275 LSB (ff), -0.982 LSB (ss, search saturated)
     - macro bench, sign-off run
   * - largest DAC step, all 32 codes
     - 3 % of LSB
     - 2.659 % (ff_1v32_125), 1.939 % (tt_1v20_27), 1.853 % (ss_1v08_m40); 2.084 % (ff) and 1.963 % (ss) at 27 C, 1.2 V
     - dac bench, sign-off run
   * - bias settling, 16-code step, to a quarter code
     - 20 ns (the search waits 24 ns)
     - 10.674 ns (tt), 9.331 ns (ss), 14.812 ns (ff)
     - dac bench, sign-off run
   * - DNL after trim, 20 mismatch samples at typical
     - 0.5 LSB
     - 0.3315 LSB at worst (sample 10), 0.1643 to 0.3315 LSB over the 20 samples
     - linearity bench, sign-off run
   * - INL after trim, end-point fit
     - 1 LSB
     - 0.0384 LSB (tt), 0.0640 LSB (ss), 0.0562 LSB (ff); 0.3911 LSB at worst over the 20 samples at tt
     - linearity bench, sign-off run
   * - start-to-stop offset, zero interval
     - 1 LSB
     - 0 LSB at each corner without mismatch
     - linearity bench, sign-off run
   * - offset over 20 mismatch samples
     - 1 LSB
     - -0.1685 to 0.3134 LSB
     - linearity bench, sign-off run
   * - word valid after sampling, ff, 125 C
     - 8 ns
     - 10 ns: no bit flips in the deck's 10 ns window (ff_1v32_125)
     - hold bench, sign-off run
   * - power, 10 MHz conversions, typical, searched code
     - 1.2 mW
     - 1.634 mW at code 7 (line 0.737, banks 0.335, clock 0.260, bias 0.302 mW); unmet, pending
     - power bench, sign-off run

Every figure in the table is on the extracted line with the other blocks on their schematics.

Not yet measured
----------------

The banks, trees, DAC and launch cells are not drawn, so their wiring is estimated (1 fF a bank on each tap's
route). The real-number model and its density histogram, and the logic's flow and its timing, are not built; they
stand in ``signoff/pending``, with the rows still missed: power at typical, the search's convergence at
ss_1v08_m40, and the trim at the crossing of ff transistors with wcs passives (README, Crossings).
