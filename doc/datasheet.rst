Achtic datasheet
================

Achtic is a time-to-digital converter macro for IHP SG13G2 (sg13_lv MOS, one 1.2 V supply). It times the start and
the stop edge of an interval each to one LSB of 62.5 ps inside the 2 ns period of a 500 MHz reference clock. The
chip's counter adds the whole periods, and the interval is

    T = (N - M) Tclk + T1 - T2,   T1 = Tclk - N1 LSB,   T2 = Tclk - N2 LSB

where N1 and N2 are the decoded taps of the start and stop words and N - M the count of clk_count periods between
the two events. The clock runs down a line of 40 current-starved stages. A buffer tree lets each event sample all 40
taps at once, and a 5-bit current DAC sets the starving. The trim search (``rtl/trim_search.sv``) counts the taps
that one clock period spans and searches the code until it is 32. Production trims once at 27 C and 1.2 V and keeps
the code on the fuse pins.

Every figure below is from the schematic (no extracted layout exists yet) and names its run. "Sign-off run" is the
whole ``signoff run signoff/achtic.toml`` of 2026-12-25, whose report is ``build/signoff/achtic/report.json``.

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
the start word ``1111100000000000000001111111111111111000`` (tap 0 first, from a trim-mode run of the schematic
at typical and code 10) holds rising edges at taps 4 and 36, and
the decoder takes the most recent one, tap 4. A single-tap bubble is removed by a majority of three. A word with no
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
the production trim at 27 C and 1.2 V, before mismatch of the launch path's half stage. The search takes six search
cycles a bit and ends at cycle 34.

The command benches run the same search criterion on transistors, one DC-settled transient a bit, at 27 C and
1.2 V. At typical it gives code 12 and 61.747 ps a tap (inl bench, sign-off run), inside the bound above. On the
fast process it gives code 1 (drift bench, sign-off run). On the slow process it keeps every bit and ends at code 31
with 30 taps a period (``signoff sim`` of the inl bench at ss_1v08_m40, run with the fix of Design failures, "The
slow corner's word was read while it still moved"), so the slow process lies outside the trim range.

.. image:: lsb_vs_code.png
   :alt: mean tap delay against trim code at the three sign-off corners

The figure is generated by ``doc/plot_lsb_code.py`` (``make plots``) from the dac bench's logs of the sign-off run.
The grey band is 62.5 ps within 5 %. The dac bench runs at the sign-off corners, each at its own supply and
temperature, and there the band lies inside the DAC's range at typical only (see Design failures, "The trim range
covers typical only"). The slow and fast processes at 27 C and 1.2 V (``make trim``) have not been run to the end.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 16 30 24

   * - figure
     - limit
     - value
     - run
   * - largest DAC step, all 32 codes
     - 3 % of LSB
     - 2.204 % (tt, ff), 2.152 % (ss)
     - dac bench, sign-off run
   * - DNL after trim, 20 mismatch samples
     - 0.5 LSB
     - 0.4909 LSB worst (tt)
     - dnl bench, sign-off run
   * - INL after trim, end-point fit
     - 1 LSB
     - 0.187 LSB (tt), 0.194 LSB (ff), 0.349 LSB (ss, code 31)
     - inl bench, sign-off run (ss: ``signoff sim``)
   * - LSB across supply and temperature, 27 C code
     - 53.125 to 71.875 ps
     - 53.871 to 72.739 ps (tt, code 12), 57.695 to 69.114 ps (ff, code 1), 54.380 to 83.655 ps (ss, code 31);
       unmet at 1.08 V on tt and ss
     - drift bench, sign-off run (ss: CI run on a clean clone)
   * - start-to-stop offset, zero interval
     - 1 LSB
     - 0 LSB (tt, ss); ff not measured
     - offset bench, sign-off run (ss: ``signoff sim``)
   * - offset over 20 mismatch samples
     - 1 LSB
     - -0.25 to 0.625 LSB (tt)
     - offset bench, sign-off run
   * - word valid after sampling, ff, 125 C
     - 8 ns
     - 10 ns
     - hold bench, sign-off run
   * - power, 10 MHz conversions, typical
     - 1.2 mW
     - 1.539 mW (line 0.914, banks 0.137, clock 0.217, bias 0.271), unmet, at code 8
     - power bench, sign-off run
   * - search time
     - 40 cycles
     - done at cycle 34 in the logic bench; not measured on transistors
     - logic bench (pytest)

After the code steps 0 to 16 and 16 to 15 the bias settles to within a quarter code in 14.1 ns (ss), 15.0 ns (tt)
and 16.6 ns (ff), the worse of the two steps (dac bench, sign-off run). The search waits three search cycles (24 ns)
before each launch.

Not yet measured
----------------

The conversion figures (function_typ and function), the trimmed LSB and the search time of the whole macro come
from the macro bench, whose run takes about two hours of CPU at its 5 ps step against a time-out of 16 minutes, so
no macro run has finished. The extracted line, the real-number model and its density histogram, the logic's flow
and its timing are not built. All of these stand in ``signoff/pending``.
