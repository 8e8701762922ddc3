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

Every figure below is from the schematic (no extracted layout exists yet) and names its run. "CI run" is ``.ci/run``
on a clean clone of 2026-12-25, whose sign-off is the whole ``signoff run signoff/achtic.toml`` (report in
``build/signoff/achtic/report.json``); "session run" is a ``signoff sim`` run of one bench named in the README.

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
the start word @WORD@ (tap 0 first, the last trial of the search in the macro bench at
typical, CI run) holds rising edges at taps @TAPS@, and the decoder takes the most recent one. A single-tap bubble is removed by a majority of three. A word with no
rising edge, with edges out of place, with the wrong length or with characters other than 0 and 1 raises an
error naming the word (``achtic.decode``).

The counter keeps a capture of each event's count on the rising and on the falling edge of clk_count after the
event (ev_start or ev_stop). The decoder takes the falling-edge capture for taps 0 to 7 and 24 to 39, less one for
taps 24 to 39, and the rising-edge capture, the count before its own edge, for taps 8 to 23.

Trim
----

The search keeps a trial bit when one period spans at most 32 taps. The launch path puts the first rising
transition about half a stage into its tap (between taps 4 and 5 in the example above), so a count of at most 32
means that 2 ns / LSB < 32.5, and the next faster code has a count of at least 33. The kept code therefore gives

    2 ns / 32.5 < LSB <= 2 ns / 32.5 + one DAC step

which is 61.5 to 62.9 ps for the largest step below, or -1.5 % to +0.7 % of 62.5 ps. This is the residual error of
the production trim at 27 C and 1.2 V, before mismatch of the launch path's half stage. The search takes four search
cycles a bit: at one edge the word is read, the bit decided and the next trial code applied, and the bias settles
for three cycles before the next launch. Done rises at cycle @DONE@ (macro bench, CI run).

The command benches (lsb, linearity, power) apply the same criterion on transistors at 27 C and 1.2 V, one
DC-settled transient a trial code; they start at code 16 and walk from the code that its count points to, which
finds the code of the logic's MSB-first search since the count grows with the code. @SEARCH@

.. image:: lsb_vs_code.png
   :alt: mean tap delay against trim code at the three sign-off corners

The figure is generated by ``doc/plot_lsb_code.py`` (``make plots``) from the dac bench's logs of the CI run. The
grey band is 62.5 ps within 5 %. Solid lines are the sign-off corners, each at its own supply and temperature;
dashed lines are the slow and fast processes at 27 C and 1.2 V, where production trims: the band lies inside the
DAC's range on every process there. At ss_1v08_m40 the line at code 31 stays above the search's 61.5 ps, so a
search at that corner ends saturated (Design failures, "The slow corner cannot converge").

Figures
-------

@FIGURES@

Not yet measured
----------------

The extracted line, the real-number model and its density histogram, the logic's flow and its timing are not built;
they stand in ``signoff/pending``.
