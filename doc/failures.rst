Design failures
===============

Each failure met while building Achtic, with its cause and the fix.

Own cells not found by xschem
-----------------------------

Netlisting a cell that places another of our cells gave ``IS MISSING`` lines in place of the subcircuit calls. The
kit's ``xschemrc`` builds its symbol path once, and appending our ``cells/`` folder after sourcing it had no effect.
The project's ``xschemrc`` now sets the whole path itself (xschem devices, the kit, ``cells/``), and the Makefile
fails a netlist that still names a missing symbol.

Timestep too small in the one-shot check
----------------------------------------

A transient of the clock gate and its one-shot stopped with ``Timestep too small`` at 20.975 ns, on the rising
clk_ref edge right after launch had dropped, with ``method=gear reltol=1e-4`` already set. It stopped at the same
time with trap integration, a larger rshunt or a smaller gmin, and ran through with a 1 ps or a 5 ps step cap. The
benches therefore set the maximum step explicitly in every ``tran`` line (5 ps), and the step comparison of the
macro bench records what a smaller cap changes.

One inverter a stage, where the specification asks for inverter pairs
----------------------------------------------------------------------

The specification describes the line as current-starved inverter-pair cells. A pair of starved inverters on sg13_lv
could not reach 62.5 ps at ss_1v08_m40 with any code in the first sizing, so each stage of the line is one starved
inverter and every tap alternates in polarity; the banks restore the polarity of even taps with one inverter. This is
a departure from the specification's text, not a fix: it stays in the pending list under ``inverter_pair_stage``
until a pair cell reaches the LSB at every corner or the specification changes.

Fixed: ``delay_cell`` is now the specification's pair of starved inverters with both outputs tapped, so the line is
20 pair cells (40 stages of one inverter) with a dummy pair at each end; see "The line became 20 pair cells, sized
from the floor".

Each netlist carried its children's subcircuits
-----------------------------------------------

xschem writes the subcircuit of every own cell that a schematic places, so ``launch.spice`` and ``clk_in.spice``
each held copies of ``delay_cell`` and ``in_buf``, and a deck that included several netlists defined them twice.
The Makefile now keeps only the top subcircuit of each netlist; each child comes from its own netlist.

Measures in a .control block never saw the supply parameter
-----------------------------------------------------------

The search and line decks wrote the half-supply level as ``{vdd/2}`` inside ``.control``. Brace expressions are only
evaluated in netlist lines, so every ``meas ... when v(tap)={vdd/2}`` failed (``vexprint``) and the command benches
stopped with missing measures. The decks now write the level as a number, computed from the corner's supply.

The operating point of the whole macro took 80 s
------------------------------------------------

With ngspice's default sparse solver the DC point of the macro needed source stepping: about 4,000 iterations and
75 to 85 s a run, half of each short search deck. With ``klu`` and ``itl1=1000`` in the sign-off options the same
point takes 375 iterations and 7.4 s, and the trim-mode word and line crossings are unchanged.

The TSPC flip-flops barely sampled
----------------------------------

The first bank used true single-phase clock flip-flops. In the trim-mode core run at code 10 (typical) the start
word read ``1111010100000000000000010111111111111111``: bubbles at taps 4 to 7 and 23 to 24. The waveforms showed two
causes. The input stage's node X, almost all of it the gate of the evaluating NMOS, dropped from 1.28 V to 0.7 V by
coupling as the clock rose, so node Y discharged slowly and, for a tap that changed near the edge, stalled near
0.7 V for a whole nanosecond. And a rising tap was decided about 50 ps after the clock while a falling tap had to
arrive about 50 ps before it (a scan of one flip-flop with 60 ps data edges), so even and odd taps, which carry the
edge in opposite directions, were sampled about 100 ps apart: one and a half LSB. Sizing could not close a gap built
into the TSPC structure.

Two sense-amplifier samplers were tried in scratch runs and dropped. Against a half-supply reference, the NMOS input
pair had about 0.15 V of overdrive, the reference sagged from 0.60 V to 0.44 V under the kick of 42 samplers on
150 fF, and decisions took 300 ps. Against the neighbouring tap, the comparator stalled while both inputs were low
(a falling tap leads its rising neighbour), so the two polarities were again decided 50 ps apart.

The bank now uses ``tg_dff``, a transmission-gate master-slave flip-flop. The tap reaches the master node through a
full switch whose NMOS half takes the local inverted clock and whose PMOS half takes a second inverter's output, so
both halves open at about the same time; a PMOS half on the raw clock decided rising taps 40 ps early, and one on the
second inverter 25 ps late until the NMOS half was widened to 0.6 um and the PMOS half narrowed to 0.4 um. A scan of
one flip-flop, clock ramp 100 ps from a stiff source, data edges 60 and 120 ps, 2 ps steps, gives a rising-minus-
falling decision of 0 to -6 ps at tt_1v20_27, -2 to -10 ps at ss_1v08_m40 and 0 to -8 ps at ff_1v32_125. Both latches
are static, so the word holds. The trim-mode core run at code 10 now reads the clean thermometer
``1111100000000000000001111111111111111000``, a period of 32 taps. The heavier tap load (the master node) slows the
line from 52.7 ps to 62.9 ps a stage at code 10 on the schematic.

A coarse step cap moved the line by tens of picoseconds
-------------------------------------------------------

Runs of the trim-mode core deck (whole macro, code 10, tt_1v20_27) with different step caps gave the same word but
not the same times. Against a 2 ps cap, a 5 ps cap keeps every tap delay within 0.14 ps and every tap threshold
(crossing less leaf arrival) within 2.4 ps; a 10 ps cap moves tap delays by up to 0.6 ps and thresholds by 7 ps, and a
20 ps cap with ``reltol=1e-3`` moves the crossings by 48 ps. A cap of 50 ps with ``trtol=1`` stays within 0.8 ps of
the 5 ps run but costs 40 % more. ``reltol=1e-3`` alone changes nothing at a 5 ps cap. Every bench keeps the 5 ps cap.

Since then every deck runs at a 7 ps cap with reltol 1e-3, chosen from a table against a 1 ps run ("The step cap
and reltol, measured against a 1 ps run").

The macro bench is ten times over its CPU budget
------------------------------------------------

At a 5 ps step the whole macro costs 14 CPU seconds a simulated nanosecond on an idle machine and about 20 with
the machine loaded, so one macro run (376 ns: trim search, then sixteen conversions) takes about two and a half
hours, against the plan's 16 minutes. The plan assumed about 1,600 transistors; the macro has about 2,800, 1,640 of
them in the two banks. Six macro runs cannot fit in CI's two hours beside the other benches, so the bench's time-out
is the plan's budget, 16 minutes, and its rows (lsb_trimmed, trim_cycles, function_typ, function) stand in the
pending list. The search decks of the command benches were shortened instead: they launch before the clock edge at
2 ns and read the word at 3.4 ns while the slave latches are open (same words at codes 10, 12 and 13 at typical),
about a third less CPU a deck. That read came too early on the slow process (next note), and the decks now read at
4.4 ns.

Attempts on the solver, each the macro deck's first 14 ns at tt_1v20_27, one thread, idle machine, CPU time from
ngspice's ``rusage`` (scratch runs, not committed):

============================================  ======  ========  ==========  =======
options                                       points  rejected  iterations  CPU s
============================================  ======  ========  ==========  =======
gear, reltol 1e-4, 5 ps cap (the benches')     3,472       364      12,683    208.9
gear, reltol 1e-3, 5 ps cap                    2,914         0       9,826    169.1
trap, reltol 1e-3, 5 ps cap                    2,894         0       9,738    167.9
gear, reltol 1e-4, 10 ps cap                   3,941     1,075           -    237.5
gear, reltol 1e-4, 5 ps cap, xtrtol 7          2,898         -           -    200.0
gear, reltol 1e-3, 5 ps cap, xtrtol 7          2,894         -           -    173.7
============================================  ======  ========  ==========  =======

The 5 ps cap binds (a mean step of 4.8 ps), each point takes about 3.4 Newton iterations and each iteration about
16.5 ms, some 8 us a transistor, two and a half times the plan's figure. A looser ``reltol`` saves a fifth, which
does not close a factor of ten, and a wider cap costs more through rejected steps. The fix left open is a shorter
bench: fewer simulated nanoseconds at the 5 ps cap (for instance a bench that starts the conversions from the code
that the search returns, and a search with fewer idle clock periods), or a smaller bank for the trim-mode part.

Fixed as the plan's revision asks: four search cycles a bit (done at cycle 25), sixteen conversions in 3 ns slots
(246 ns in all), each leaf's clock inverters shared by its five flip-flops, and the 7 ps cap. A macro run then takes
37.0 to 40.4 CPU minutes with 8 runs at once (CI run), within the plan's 60, and every corner's run finishes.

Command benches could not find the standard-cell inverter
---------------------------------------------------------

The first whole sign-off run stopped every drift, dnl and inl run at the first search deck with ``unknown subckt
sg13g2_inv_1``: the banks restore even taps with the kit's inverter, and a command bench's netlist holds only the
project's own cells. The search and sampling decks now include the kit's standard-cell netlist from ``$PDK_ROOT``,
and fail with a clear message when it is missing.

The trim range covers typical only
----------------------------------

With the transmission-gate flip-flops on the taps, the dac bench gives 72.1 ps at code 0 and 56.1 ps at code 31 at
tt_1v20_27, but 99.0 to 84.1 ps at ss_1v08_m40 and 59.2 to 43.4 ps at ff_1v32_125: 62.5 ps lies inside the range
at typical alone. The range is about +-13 % around the middle code while the process moves the line by about
+-35 %. The starving ratio and the DAC's base branch must be reworked for the corners; until then the rows that
need 62.5 ps at ss and ff cannot be met, and the gap stands in the pending list under ``dac_range``.

Fixed with the pair cell ("The line became 20 pair cells, sized from the floor"): the floor was measured first on
the final cell, and the switches, the starve devices and the DAC's base were sized from it.

The slow corner's word was read while it still moved
----------------------------------------------------

In the sign-off run of 2026-12-25 every drift, inl and offset run at ss_1v08_m40 stopped without a figure. The
search decks failed on the word ``0101010000000000000101010101010101000000``, which no clock snapshot can give, and
the offset post found a bit at 0.147 V 1.4 ns after its event. A scratch copy of the first search deck (ss process,
27 C, 1.2 V, code 16) run to 6 ns showed the cause: the odd bits sat at the rails, but the even bits, which pass the
restoring inverter, were still rising at 3.4 ns and the word settled to ``11111000...`` by 4.0 ns. The launch path,
tree and flip-flop take about 1.9 ns from the clock edge on the slow process, against 1.05 ns at typical. The
search decks now read at 4.4 ns (tran to 4.5 ns, about 30 % more CPU a deck), and the offset and macro posts read
each word 2.4 ns after its event, just before the next one. ``signoff sim signoff/achtic.toml inl --corner
ss_1v08_m40`` and ``signoff sim signoff/achtic.toml offset --corner ss_1v08_m40,ff_1v32_125 --samples 0`` were run
again with the fix: the ss search runs to its end (code 31, 30 taps a period) and the ss offset is 0 LSB.

The offset deck's fixed code leaves some words without a rising edge at ff
--------------------------------------------------------------------------

The offset deck runs the macro at code 10 with no search. At ff_1v32_125 that code gives taps so short that 40 of
them span less than one period, and a word such as ``0000000000000000001111111111111111111111`` holds only a falling
transition, so the post stops. The deck needs the corner's own trimmed code, which a plain deck cannot search; the
row stays pending until the offset bench takes the code from a search.

Fixed: the offset comes from the linearity bench, which trims each run with its own search first.

The flip-flops load the line less while they sample
---------------------------------------------------

In the offset deck at typical, tap 39 follows tap 1 by 2.393 ns (63.0 ps a stage) for the first two clock edges
and by 2.08 to 2.16 ns (55 to 57 ps) once start and stop events arrive every 2.5 ns. While a tg_dff's clock is
high its master switch is open, and the tap drives only the switch's junction, so the line runs faster while the
banks hold a word. The trim measures the line with the banks idle, and so does a conversion whose events are far
apart, but a stop that follows its start within a period sees a line partly lightened by the start bank. The error
that this gives on an interval has not been measured; it stands in the pending list as ``bank_load_modulation``. A
sampler whose input load does not depend on its clock (an input buffer before the master switch) is the likely fix.

Fixed: each tg_dff takes its tap through a small inverter, so the tap drives only two gates in either clock phase.
The tap_load bench times a fixed driver into one sampler with its clock held low and held high: -0.14 % at
tt_1v20_27, -0.20 % at ss_1v08_m40 and -0.06 % at ff_1v32_125 (row tap_load, at most 2 %; CI run).

Every bench is over its CPU budget
----------------------------------

Wall time of each run in the sign-off run of 2026-12-25 (8 runs at once on 8 cores, one ngspice thread each, so
close to the CPU time), against the plan's CPU budget a run:

=======  ====  ================  ==========
bench    runs  minutes a run     budget
=======  ====  ================  ==========
macro       6  16, time-out      16
power       1  27.3              4 (share)
dnl        20  12.0 to 14.3      1
offset     23  5.7 to 6.8        2
drift      12  1.3 to 10.4       1
inl         3  1.3 to 10.1       2
dac         3  2.8 to 3.2        2
hold        1  4.2               4 (share)
=======  ====  ================  ==========

The whole spec check took 102 minutes, and 110 minutes in the CI run that followed with the later read of the
search decks (README). Each transistor evaluation costs about two and a half times the plan's
figure (see the solver attempts above), the macro holds 2,800 transistors rather than 1,600, and the command
benches run a five-deck search before their own decks. The dnl bench pays most: twenty samples, each with a search
and a sampling-offset bisection. The fix left open is fewer and shorter decks (a sampling-offset table measured once
per corner, a line deck that stops when edge 2 leaves tap 39) and the shorter macro bench of the note above. Until
then CI runs longer than its limit, listed as ``ci_time``.

Since then: the macro fits (note above); dnl, inl and the offset rows come from one linearity bench with one
search a run; the command benches' search walks from a predicted code; and the sampling decks are 2.2 ns long at the 7 ps cap, against 3.4 ns at 5 ps, with
offsets within 0.5 ps of the longer deck (sample 1 at typical: -45.90 and -45.65 ps against -46.35 and -45.95 ps;
DNL 0.2525 against 0.2510 LSB; session runs).

The walk from code 16 took six decks at typical: at code 16 the typical and fast lines put no second rising
transition inside the 40 taps (word ``1111000000000000000000111111111111111111``), which reads as a full line, so
the walk went up from code 0 to code 4. The first deck now runs at code 5, where every process counts 31 to 33
taps, and a count of c is taken as c + 0.5 taps when it points to a code; at typical the search tries codes 5, 3
and 4. The sampling bisection also dropped its two decks at the bracket's ends: an offset outside the bracket takes
every trial alike and ends on the bracket's end, which is the same error, so a bank takes a probe and seven decks in
place of nine. The linearity bench at tt_1v20_27 without mismatch (session runs ``signoff sim signoff/achtic.toml
linearity --corner tt_1v20_27 --samples 0``, alone on the machine) went from 10 min 47 s to 7 min 16 s with the
same figures (code 3, 62.157 ps, DNL 0.0169 LSB, INL 0.0446 LSB, offset 0). A search deck costs 40 to 45 s alone,
the line deck 69 s and a sampling deck about 13 s. Two levers did not pay: a sampling deck of both banks (80
flip-flops on 16 leaves) took 28.7 s against 12.5 s for one bank, and the search deck cannot end earlier, since the
one-shot passes the clock edge at 4 ns and the word fills between 3.3 and 4.4 ns (scratch deck at code 8 on ss,
27 C, 1.2 V). In the CI run that followed (README, CPU time of the benches) an lsb run took 3.7 to 4.7 minutes with 8 runs at once, within its 5, a linearity run 7.2 to 10.1 minutes against its 8 (17 of 23 over) and the power run 5.3 against 5; the whole .ci/run took 57 min 55 s. Linearity and power stay over their budget in the pending list (``bench_cpu_budget``).

Power is a third over at typical
--------------------------------

The power bench gives 1.539 mW at typical (line 0.914, banks 0.137, clock 0.217, bias 0.271 mW), against 1.2 mW.
The line alone takes twice its budget of 0.46 mW: one starved inverter a stage with a tg_dff input on every tap and the
restoring inverters on the even taps is a heavier load than the plan's. The deck also runs at code 8, below the searched
code 12, which would run the line faster and draw more. The line's load and its crowbar current are the work left;
the row stands in the pending list with this figure. The later attempts are in "Power against drift and reach: three
attempts".

The step cap and reltol, measured against a 1 ps run
----------------------------------------------------

The 5 ps cap of the note above was chosen on one deck. ``make steps`` (``benches/step_table.py``) runs the line
deck of the linearity bench (the whole macro, tt_1v20_27, code 10, the line and tree crossings of one clock edge)
at a 1 ps cap and reltol 1e-4 (351 CPU s, one thread, machine loaded), then at each setting below, and prints the
largest difference of any crossing, of DNL and INL from those crossings, and of the mean tap delay. First-cut line
(one inverter a stage, the tg_dff without its tap inverter), in one session run:

=====================  =======  =================  ==============  ==============  ==============
cap, reltol            CPU s    crossings (ps)     DNL (LSB)       INL (LSB)       LSB (ps)
=====================  =======  =================  ==============  ==============  ==============
5 ps, 1e-4                  94  4.9                <= 0.0007       <= 0.0019       0.09
7 ps, 1e-4                  75  9.4                <= 0.0007       <= 0.0019       0.18
10 ps, 1e-4                 71  17.6               <= 0.004        <= 0.004        0.33
5 ps, 1e-3                  89  4.9                <= 0.0007       <= 0.0019       0.09
7 ps, 1e-3                  70  9.4                <= 0.0007       <= 0.0019       0.18
10 ps, 1e-3                 66  17.6               <= 0.004        <= 0.004        0.33
=====================  =======  =================  ==============  ==============  ==============

An absolute crossing moves with the cap, but every crossing of one run moves together, so the figures that the rows
take from differences (tap thresholds less leaf arrivals, DNL, INL, the LSB, an interval) stay within 0.2 ps at
7 ps. Every command deck and the macro deck run at a 7 ps cap with reltol 1e-3: a fifth of the 1 ps run's CPU, the
thresholds well inside the linearity bench's 2.5 ps and the macro's intervals inside its 10 ps.

TSPC behind tap buffers: the third attempt
------------------------------------------

The banks' sampler was tried a third time as a true single-phase-clock flip-flop, each tap first passing a pair of
small inverters sized for equal rising and falling delay, so that every TSPC input sees the same polarity. In a
16-stage line deck with both banks: rising less falling decision -3.5, -7.4 and -3.5 ps at tt, ss and ff (inside
10 ps), but the aperture (the tap time at which the flip-flop decides) fell at -140, -242 and -92 ps against the
clock edge, a 150 ps spread across the corners where the tg_dff spreads 35 ps, and the clock leaf kicked the tap by
3 to 5 ps depending on the data. It also adds four devices a tap. The banks keep the tg_dff, and ``tspc_bank``
stays in the pending list with the three attempts (this one, the first bank's 100 ps split, and the two
sense-amplifier samplers) as its analysis.

The sampler's feedback fought the tap inverter
----------------------------------------------

With a small inverter between the tap and the master switch, a master feedback clocked apart from the switch held
the master node against the new tap inverter while the switch was still on, so the sampling point moved with the
data. The feedback now takes the same two phases as the switch, ``ckb`` on its N half and ``ckd`` on its P half,
so it turns on only as the switch turns off, and rising and falling taps are decided alike (within 4 ps in the
bank's own deck at tt).

A bank ran unpowered
--------------------

A bank deck gave words of all zeros with no ngspice error. The bank's supply port was the 107th token of its
instance line and ngspice took the node named ``vdd`` there as the brace parameter ``{vdd}``, leaving the flip-flops
unpowered. The banks and trees now take ``vdd vss`` as their first ports.

The sampling bracket moved with the tap inverter
------------------------------------------------

The linearity bench bisects each flip-flop's sampling offset inside a bracket. With the tap inverter every offset
moved to 30 to 70 ps before the leaf, out of the first cut's bracket, and the bisections stopped at its edge. The
bracket became -120 to +8 ps, and an offset outside it stops the bench with an error: its bisection ends on the
bracket's edge, which the bench checks. The CPU cut of commit 3e00612 narrowed it to -104 to -8 ps, around the
offsets of 34.5 to 71.6 ps measured then ("CI ran past 80 minutes on the same decks").

The clock leaf was late after the dummy flip-flops left
-------------------------------------------------------

Once each leaf's clock inverters served its five flip-flops, the leaf in ``clk_in`` that drives the line no longer
carried flip-flop clocks, and the line's clock came 4.4 ps later than a bank leaf at tt. That time is common to
the start and the stop words, so it moves neither an interval nor the offset; it moves where the first transition
falls in its tap, which the macro bench prints at each corner (first_transition_place). It is left as it is and
noted on the clk_in schematic.

The line was too fast once the tap load fell
--------------------------------------------

The pair cell and its DAC were sized against the first tg_dff, whose tap load was 4.3 fF. With the tap inverter
the load fell to 1.8 fF, and the dac bench at 27 C and 1.2 V gave 60.8 ps at code 0 on tt and 59.7 ps on ff, both
below 62.5 ps, so the search there could only saturate at code 0. The DAC's mirror input went from 4 to 5 units
(the base and bits keep 32 and 1 to 16 units), which lowers every starving current by a fifth: code 0 at 68.2 ps
(tt) and 67.7 ps (ff), code 31 at 54.9 ps on ss (session runs ``signoff sim signoff/achtic.toml dac --corner
CORNER --at vdd=1.2 --at temp=27``).

The line became 20 pair cells, sized from the floor
---------------------------------------------------

The first cut tapped one starved inverter a stage. ``delay_cell`` now holds the specification's pair: two starved
inverters in series, both outputs tapped, so 20 pair cells make the 40 stages and a dummy pair sits at each end. Each
rising and falling stage delay then lies in one matched cell. The switches are 5 um (PMOS) and 2.5 um (NMOS) and the
starve devices 20 um and 10 um, four times the switches: with starve devices as wide as the switches the floor alone
reached the 61.5 ps criterion on the slow process. The floor (starve gates fully on) and codes 0 and 31 were measured
on the final cell with the dac bench at 27 C and 1.2 V (session runs ``signoff sim signoff/achtic.toml dac --corner
CORNER``, schematic, sampler of the final tg_dff):

=======  =========  =========  ==========
process  floor      code 0     code 31
=======  =========  =========  ==========
ss       40.1 ps    68.4 ps    52.1 ps
ff       27.0 ps    64.5 ps    44.3 ps
=======  =========  =========  ==========

Code 31 on ss lies below the search's 61.5 ps and code 0 on ff above 64 ps, so the search can reach 62.5 ps at 27 C
and 1.2 V on every process (rows reach_slow_end and reach_fast_end). A plain pair of inverters takes about 50 ps at
typical, so one LSB a pair, as the specification's words could also be read, would miss lsb_trimmed on ss; the
schematic says so.

The bias settled too slowly at ff, 125 C, 1.32 V
------------------------------------------------

After the mirror input went from 4 to 5 units ("The line was too fast once the tap load fell"), the dac bench at
ff_1v32_125 settled the 0 to 16 step to a quarter code in 20.503 ns, over the 20 ns of row dac_settle (session run
``signoff sim signoff/achtic.toml dac --corner ss_1v08_m40,ff_1v32_125``). Every bias current had fallen by a
fifth, and at 1.32 V the supply term takes more of iref, so the diodes' gm was lowest there. The mirror input is back
at 4 units, and the vbp diode, its copy and the vbn diode are 1.25 times wider: the same current density gives the
same starving current, and the diodes' gm is 1.25 times higher. The same step then settles in 16.862 ns at
ff_1v32_125 and 12.174 ns at tt_1v20_27, and the bias draws 296 uW at code 16 at tt instead of 243 uW (session run
``signoff sim signoff/achtic.toml dac --corner ff_1v32_125,tt_1v20_27``).

The stop bank's sampling offsets were the start bank's
-------------------------------------------------------

The linearity bench measures each bank's sampling offsets on a deck of 40 flip-flops under the sample's header. The
stop bank's decks repeated the start bank's netlist under the same seed, so both banks got the same draw: in sample 1
at tt_1v20_27 the start and stop offsets agreed to the last digit (-46.35 ps falling, -45.95 ps rising, 13.00 ps
spread), and offset and offset_mismatch saw no flip-flop mismatch between the banks. The stop bank's decks now run
under the sample's seed plus 100000, a draw of their own.

Power against drift and reach: three attempts
---------------------------------------------

Row power asks for at most 1.2 mW at typical, at the searched code, with conversions at 10 MHz. The power bench
searches the code first and prints each group (session runs ``signoff sim signoff/achtic.toml power --corner
tt_1v20_27``, schematic):

=====================================================  ====  ======  =====  =====  =====  =======
attempt                                                code  line    banks  clock  bias   total
=====================================================  ====  ======  =====  =====  =====  =======
1. first cut: one starved inverter a stage, fixed         8  0.914   0.137  0.217  0.271  1.539
   starving current
2. pair cell, starving current that rises as vdd          6  0.853   0.436  0.263  0.251  1.802
   falls, tap inverter in each sampler
3. as 2, with the sampler's tap inverter at 0.4/0.15      3  0.811   0.335  0.262  0.294  1.701
   um and its decision inverter at 0.3/0.15 um, and
   the bias of "The bias settled too slowly at ff,
   125 C, 1.32 V"
=====================================================  ====  ======  =====  =====  =====  =======

(mW). Attempt 1 missed lsb_drift at tt (72.739 ps at -40 C, 1.08 V against 71.875 ps). Attempt 2 holds it at tt
(61.212 to 66.988 ps, session run of the lsb bench), but the tap inverter that keeps the tap load independent of
the clock phase lets every master latch follow its tap at 500 MHz while the banks are idle, which tripled the
banks' power; with that sampler the line also missed lsb_drift on ss (72.455 ps at -40 C, 1.08 V, session run of
the linearity bench at ss_1v08_m40). Attempt 3 shrinks the two inverters that toggle there, which also lightens
each tap and speeds the line: the search lands at code 3 at typical, code 0 on ff at 27 C and 1.2 V is 65.411 ps
(row reach_fast_end, at least 64 ps), lsb_drift holds on ss (71.246 ps at -40 C, 1.08 V, session run ``signoff sim
signoff/achtic.toml lsb --corner ss_1v08_m40 --at temp=-40 --at vdd=1.08``), and the bias settles within
16.862 ns. Both inverters at half width gave 1.682 mW but split rising and falling taps (next note). The design
keeps attempt 3.

Why 1.2 mW is out of reach with this line: at 500 MHz every node of the line, the clock path and a sampling master
swings once a period whatever the code, since starving sets the delay and not the charge. The line alone takes
0.8 mW (25 fF a stage at 1.2 V, the starve devices' junctions on the virtual rails and the two gates of each tap),
the clock path 0.23 mW idle, and the bias 0.25 to 0.29 mW, which row dac_settle holds up: a tenth of the current
on the same starve-gate load settles in over 100 ns ("Design review of the architecture", finding R14). Those three alone are 1.28 mW before any sampler. A line with
narrower switches misses lsb_drift (the sweep of the same review's finding R26 needed 0.98 to 1.10 mW of line at tt to
hold it), and a sampler whose master is shut while idle would need a clock that idles high, which the trees'
single rising edge does not give. Row power stays in the pending list with its best figure, 1.701 mW for the kept
design (1.682 mW for the sampler that split its taps).

Halving the sampler's tap inverter split rising and falling taps
----------------------------------------------------------------

With the tap inverter at 0.3/0.15 um and the decision inverter at 0.3/0.15 um (power attempt 3 at first), the
linearity bench's sample 1 at tt_1v20_27 gave a DNL of 0.552 LSB against 0.252 LSB with the full-width sampler:
falling taps were taken 63.5 ps before the leaf and rising taps 49.1 ps before it, and on ss_1v08_m40 99.9 ps and
68.9 ps. A falling tap makes dn rise, and a rising level passes the master switch mostly through its PMOS half, so
the weaker PMOS of the tap inverter slowed that side only. Scratch decks of the bench's sampling deck (ten
flip-flops on two leaves, no mismatch, same bisection, each tap driven through 1 kohm with an 80 ps edge) gave the
falling less rising offset for the tap inverter's PMOS at 0.6 um with the decision inverter halved: 9.2 ps (tt),
17.7 ps (ss); 0.45 um: 8.2 ps (tt), 10.1 ps (ss); 0.35 um: -5.8 ps (tt), -14.0 ps (ss); 0.4 um: 1.6 ps (tt), -0.9 ps
(ss), 6.0 ps (ff), against 0.2, 3.7 and 3.2 ps for the full-width sampler. The tap inverter is 0.4/0.15 um. These
splits hold for taps driven through 1 kohm with 80 ps edges; they leave out most of the split that the line's own
starved taps give at ss_1v08_m40.

The slow corner cannot converge
-------------------------------

At ss_1v08_m40 the line at code 31 is slower than the search's criterion of 2 ns / 32.5 = 61.5 ps, so every trial
bit is kept and the search ends saturated at code 31, and trim_cycles gives no figure there (the row asks for a
converged search). Three designs were tried, each measured with the dac bench at ss_1v08_m40: the first cut at code
31 gave 84.1 ps; the pair cell with a 5-unit mirror input 65.791 ps; the kept pair cell with its supply term and
final sampler 63.102 ps (CI run), and the macro bench there trims to code 31 with 32 taps a period, 63.712 ps a
stage, saturated (CI run). The floor at that corner is 52.123 ps
(CI run), and the trim window is already narrow: code 0 on ff at 27 C and 1.2 V is 65.411 ps against its 64 ps, so
more starving current at code 31 would push code 0 on ff below its end, and a wider DAC range would push dac_step
toward its 3 %: a DAC with 1.4 times wider bit units converges there at code 24 but gives a 3.362 % step at
ff_1v32_125 (attempt 3 of the next note). The row stays in the pending list at ss_1v08_m40, and so does function there (next note); lsb_trimmed and
lsb_drift on ss hold.

Function at the slow corner: three attempts
-------------------------------------------

Row function asks for the interval error within 1 LSB, in the run's own LSB, at every corner, the macro trimming
itself at that corner first. At ss_1v08_m40 it is missed by 0.013 LSB. Three attempts, each with the macro bench at
ss_1v08_m40 (schematic):

==========================================================  ==========  =========  ==========  ==============
attempt                                                     code        ps/stage   function    other rows
==========================================================  ==========  =========  ==========  ==============
1. kept design (CI run)                                     31, sat.    63.712     -1.013      all held
2. sampler's tap inverter at 0.3/0.15 um (session run)      31, sat.    62.9       -0.365      dnl 0.552
3. bias_dac bit units 1.4 times wider (session runs)        24          62.921     -0.875      dac_step 3.362
==========================================================  ==========  =========  ==========  ==============

(function in LSB; dnl at tt_1v20_27, sample 1, against at most 0.5 LSB; dac_step at ff_1v32_125, against at most
3 %.) In attempt 1 the search saturates at code 31 with 32 taps a period. Its sixteen 1.3 ns conversions decode to
-0.013, -0.404 and -1.013 LSB, and the pair of largest magnitude (start at tap 12, stop at tap 0 in both
conversions, half an LSB apart) averages -1.013 LSB: both conversions of that pair fall on the same taps, so the
pair does not average the quantization, and the untrimmed line's 31.4 taps a period sit under the decoder's 32.
Attempt 2 is the first try of power attempt 3, which met function there but split rising and falling taps (note
"Halving the sampler's tap inverter split rising and falling taps"). Attempt 3 ran on a scratch copy whose
bias_dac has the bit mirrors and their cascodes (MN0 to MN4, MC0 to MC4) 1.4 times wider, base branch unchanged
(session runs ``signoff sim signoff/achtic.toml macro --corner ss_1v08_m40`` and ``dac --corner ff_1v32_125``,
``dac --corner ss_1v08_m40``): code 31 at ss_1v08_m40 fell from 63.102 to 60.736 ps, the search converged at code 24
in 25 cycles and function gave -0.875 LSB, but the largest step at ff_1v32_125 rose from 2.506 % to 3.362 %, past
row dac_step; code 0 on ff at 27 C, 1.2 V stayed at 65.411 ps.

Why the three ends do not meet with this DAC: its current grows by one unit a code on a base of 32 units, so the
largest step lies at code 0 on the fast corner, where the current is least, and is the unit over the base current
times the starved part of the stage delay there. Row reach_fast_end fixes the base current (code 0 on ff at 27 C,
1.2 V at least 64 ps; 65.411 ps now), row dac_step then caps the unit, and the unit caps the current at code 31.
Convergence at ss_1v08_m40 needs code 31 below 61.5 ps there, 13 % more current at code 31 than the kept design
gives (from attempt 3's 60.736 ps for 20 % more). By a first-order estimate, with the starved part of the stage
delay inversely proportional to the current, taking the base up by the 4 % that reach_fast_end leaves and the
unit to 1.23 times reaches that current with a step near 2.85 % at ff_1v32_125, so the window is a few tenths of a
percent of step wide with code 0 on ff at exactly 64 ps and code 31 on ss at exactly 61.5 ps, and no spare at any
of the three ends for mismatch or for the step between codes: not a design to keep. A DAC whose steps grow with the
code (a thermometer-coded upper segment, so that the unit is small where the current is small) would open the
window; that is a redesign of bias_dac left open. Rows function and trim_cycles stay in the pending list at
ss_1v08_m40 with the kept design's figures.

The drawn line was faster than its schematic
--------------------------------------------

The first drawing of the line (starve devices 20 um and 10 um, as the schematic had them) put code 0 on ff at 27 C
and 1.2 V at 56.454 ps and the floor at 24.589 ps on the extracted line (session run ``signoff sim
signoff/achtic.toml dac --corner ff_1v32_125 --at vdd=1.2 --at temp=27``, extracted), against 65.411 ps and 27.0 ps
on the schematic (CI run and "The line became 20 pair cells, sized from the floor"), so row reach_fast_end (at least
64 ps) failed by 7.5 ps. Two things moved. The schematic models run with the kit's pre-layout estimates
(``pre_layout=1`` adds gate fringe and overlap capacitance, and junctions follow from w and ng), which the extracted
devices replace by what is drawn; on the line at code 2 and typical the extracted line was 13 % faster than its
schematic with no wire estimate (scratch decks of the line alone, 46.0 against 52.7 ps a stage). And the 2 fF a tap
that the schematic carried for its wiring became 2.7 fF of drawn wiring in the cell, while the route from each tap
into each bank, which is not drawn, stays as 1 fF a bank in ``spice/bank.py``.

Fixed by narrower starve devices, 16 um and 8 um (3.2 times the switches, eight and four fingers of 2 um), in
``delay_cell`` and in the same ratio in ``delay_half``: the starving current falls by a fifth for the same bias, and
the starve devices' junctions on the virtual rails shrink with it. On the extracted line at 27 C and 1.2 V code 0
on ff is 66.925 ps and code 31 on ss 53.106 ps, with a largest step of 2.092 % at ff (session runs of the dac bench
at ``--at vdd=1.2 --at temp=27``, extracted). The dac bench now times the drawn line itself, with both banks on its
first six taps, in place of a segment of schematic pair cells.

Magic writes every finger as its own transistor (660 devices for the 176 of the schematic). Merging parallel
fingers back into one device with ng fingers would cost a fifth less CPU in every macro deck, but the kit's model
gives a device of ng fingers less gate and junction capacitance than ng devices of one finger (9.0 against 12.2 fF
of gate for five fingers of 2 um, scratch AC deck), and the merged line ran 5 % faster. The benches simulate the
extraction as signoff writes it.

The benches grew with the drawn line
------------------------------------

With the extracted line in every deck, the sign-off run (README, CPU time of the benches) put linearity at 7.1 to
14.3 minutes a run, lsb at 4.4 to 8.1, dac at 5.2 to 7.1 and power at 8.1, against budgets of 8, 5, 5 and 5, with 9
to 11 runs sharing the 8 cores for its first 50 minutes. Magic's 660 transistors for the line's 176 make a macro
deck about a sixth larger, and the dac bench's first cut on the drawn line took 13 minutes, since it clocked the
whole line for two periods at each of 32 codes. The dac bench now runs the first falling and the first rising edge
only (2.2 ns a code in place of 5 ns), with the search decks' 7 ps cap and reltol of 1e-3 for its sweep: code 0 and
code 31 on ff at 27 C and 1.2 V moved by 0.07 ps and 0.10 ps, and a run fell to about 5 minutes alone (session
runs). The other benches are unchanged, and the four stay in the pending list (``bench_cpu_budget``).

The second attempt started the command benches' search at the code that the process had searched before (11 on
tt, 15 on ss, 7 on ff with the two-diode supply term), so a search decides in two decks where its first code is
right; the third gave the line bench the same start. In the clean-clone run of commit 95fe060 the lsb bench took
3.5 to 5.7 minutes a run (4.4 on average, against 5.3 before), power 5.7 and linearity 6.2 to 12.2 (9.3 on
average, against 10.0). Linearity stays over its 8 minutes: mismatch moves each sample's trim code between 7 and 15,
so most of its searches still walk three or four decks, and its two banks' sampling offsets take sixteen decks of
their own. The four benches stay in ``bench_cpu_budget`` after the three attempts.

Function at the slow corner with the drawn line
-----------------------------------------------

With the extracted line and the narrower starve devices, the macro bench at ss_1v08_m40 still ends its search
saturated at code 31, now with 31 taps a period and 63.532 ps a stage, and its worst pair of conversions averages
-0.982 LSB in the run's own LSB (sign-off run): row function is met there, by 0.018 LSB. The search still does not
converge there, so trim_cycles stays pending ("The slow corner cannot converge").

The logic bench passed a search without its witness check
---------------------------------------------------------

The first logic bench around the model (58 checks) stopped clk_ref before the first launch and found the search in
error, as it must. But the word that the search then read was the stale word of an earlier conversion, whose first
rising transition lay outside taps 0 to 7, so the search failed on the window and never reached the witness. A copy
of ``rtl/trim_search.sv`` with the witness check deleted, and one that stopped inverting the witness before each
launch, both passed all 58 checks (review of the model and the flow, M1). A second stopped-clock case now stops
clk_ref after the first decision, so the second launch finds the first launch's word with its transition at tap
3, which only the witness can reject. The bench also gained a monitor of the search's sequence on clk_search edges
(M2) and trims with the launch path at 7.5 and 8.5 stages, where the first transition lies at tap 6 and 7 (M3).
Each of the six slips is now a test in ``tests/test_logic_bench.py``, and the bench runs 178 checks.

launch was timed from the registers' clock, not from the pin
-------------------------------------------------------------

The flow's first SDC gave every port its budget from the registers' mean clock arrival, which follows the built
tree. For launch that moved the deadline, clk_ref's edge 1 ns after the clk_search edge at the macro, to 1.27 ns
after it at the slow corner, and the flow reported 0.405 ns of setup slack on launch where the path had 0.036 ns
against the pin (M5). launch is now timed from the clk_search pin, and the flow's repair brings it to 0.085 ns at
the slow corner with the 5 % derate (session run of the flow bench).

The model trims below the transistors
-------------------------------------

At typical the model's criterion code was 6 against the transistors' 7 (logic bench, lsb and macro benches, before
the supply term's change), and it is 9 against 11 with the two-diode supply term (density and lsb benches, sign-off
run). The model places a trim launch's sample 4.5 stages past stage 0's input, the plan's k + 1/2, and its first
transition falls at tap 3. In the macro bench on the extracted line the transistors put it 0.73 of a tap past tap
4 at typical, about 1.2 stages later; why the launch path lands that much later than its design has not been
measured. A count from a later first transition is shorter at the same code, so the transistors keep a faster
code. The model's LSB at a code, which row model_lsb judges, does not depend on it. Only the macro bench measures
the first transition's place inside its tap, and benches share no results, so ``launch_stages`` stays the plan's
value and the difference is stated with the model's figures (M7).

The passive corner moved the trim
---------------------------------

In the crossings run the trim at 27 C and 1.2 V on ff transistors with wcs passives found no code: code 0 already
gave 34 taps a period (README, Crossings). The supply term's current was about (vdd - Vgs) / R through the rppd
resistor and took about 11.7 uA of the 20 uA iref at 1.2 V, so a 10 % change of rppd moved the mirror input by
about 13 %. At 27 C and 1.2 V the mirror input on ff was 8.77 uA with wcs passives and 6.75 uA with bcs, a ratio
of 1.30, and on ss the passive corner alone moved the trim code from 10 (wcs) to 23 (bcs).

A second wide diode (MRT, 6/1 um) now sits between the resistor and the old diode, so the term sees vdd less two
Vgs. Against that larger offset the term takes less current for the same supply slope, and it depends less on the
sheet resistance. With less of iref taken, the mirror input went from 4 to 6 units, which brings the branch
currents near their old values, and the resistor went from 30 to 26 um to restore the slope. On ff the two
diodes' lower Vgs takes more of iref, which works against the line's own speed, and their temperature slope keeps
the starving current rising when cold. The sizes came from a DC sweep of the DAC alone over supply, temperature
and passive corner, and lsb_drift at ss, -40 C, 1.08 V was the binding point.

In the DC deck the term takes 8.68 uA at typical and 1.2 V, and the mirror input keeps 11.3 uA. Its ratio between
wcs and bcs passives fell to 1.12 at tt and 1.15 at ff, from 1.27 and 1.30. In session runs on the extracted line
the crossing of ff transistors with wcs passives now trims to code 3 (code 0 gives 30 taps) and gives 64.423 ps at
125 C and 1.32 V, and ss with bcs passives trims to code 22 (on ss the passive corner now moves the code by 7).
At the sign-off corners code 0 on ff at 27 C, 1.2 V is 69.989 ps and code 31 on ss 55.237 ps, dac_step at
ff_1v32_125 is 2.943 %, with little left to the 3 % limit, dac_settle at ff 15.26 ns, and lsb_drift on ss 58.680 to
71.195 ps. This was the first attempt, and it held every row that the session runs checked.

The line bench ran out of time
------------------------------

In the sign-off run on the two-diode supply term the line configuration's bench at ff, 27 C, 1.2 V did not finish
within its 10 minutes, so row lsb_trimmed_line had no figure there and the configuration ended SIGNOFF FAIL. The
bench's walk still started at code 5, while the line's code had moved to 8 on ff, 11 on tt and 18 on ss; with 13
runs sharing the 8 cores (both configurations and the crossings run) each deck of the line took 2.5 to 2.8 minutes,
and the fourth deck ran past the time-out. The line bench now runs its first deck at the process's own code, as the
command benches' search does, so tt decides in two decks and ff and ss in three. In the clean-clone run of commit
95fe060 the three runs took 4.1 to 6.8 minutes and the configuration gave SIGNOFF PASS.


CI ran past 80 minutes on the same decks
----------------------------------------

Two clean-clone runs of ``.ci/run`` with no circuit, deck or bench changed between them (commits 19cc238 and
128b154, which differ in the README, the datasheet, the design review, ``signoff/pending`` and one aligned line of
the logic bench) took 75 min 46 s and 83 min 23 s, both green. Every figure in ``values.csv`` is the same in both.
The time moved with the machine's speed: ngspice's own analysis time of the macro decks, which is CPU time, rose
from 47.6 to 52.7 minutes a run to 55.3 to 59.6, and the linearity runs went from 10.5 to 11.3 minutes on average.
The scheduling did not cause it. The sign-off is CPU-bound: its runs add up to about 540 CPU minutes on 8 cores, and
signoff starts clockstop and the three dac runs at 27 C about 69 minutes in. The faults then take another 6 minutes.
A run at the machine's slower speed therefore passes 80 minutes, while CI's limit is 120.

The cause is the same as for ``bench_cpu_budget``: linearity, dac and power, and in the slower run lsb too, run
over their budgets a run with the drawn line. Each linearity sample spent about 3.3 minutes on three search decks,
2 on the line deck and 5 on the two banks' sampling decks.

Fix: the CPU was cut with every check and every deck's circuit kept (commit 3e00612):

- the lsb bench ran the same search at 27 C and 1.2 V at each of a process's five points, and the linearity and
  power runs at the corners ran it again with the same line decks. A memo kept each search and line deck's
  measures under a digest of the deck's text and its included files, and the first run to need a record ran the
  deck while the others read it; it was later removed (below, "Runs read decks that other runs had
  simulated");
- the sampling decks clock in 1.65 ns in place of 2.2 ns (read from a probe deck's waveforms at ss_1v08_m40, where
  q took its old level 0.12 ns before the leaf fell and its new one 0.16 to 0.23 ns after the sampling edge), and
  the bisection takes six decks over a 96 ps bracket in place of seven over 128 ps: 1.5 ps against the 2.5 ps that
  thresholds need. The mean offsets moved by 3.0 ps at ss_1v08_m40 and 0.25 ps at ff_1v32_125, alike in both banks,
  and the worst DNL over the 20 samples went from 0.3215 to 0.3378 LSB;
- the search decks read the word at 3.9 ns in place of 4.4 ns: their last bit left the band between a quarter and
  three quarters of the supply at 3.24 (tt), 3.63 (ss) and 3.12 ns (ff) at the searched codes, and every searched
  code stayed the same;
- the reach rows run a bench of their own, the dac bench's sweep at codes 0 and 31 (0.3 minutes a run), in place of
  the whole dac bench at 27 C and 1.2 V on each process; codes 0 and 31 gave the same figures to the last digit.

The clean-clone run of 3e00612, at the same machine speed as the run of 128b154 (the macro's own analysis time
within 1 %), took 74 min 8 s in place of 83 min 23 s, with every row's figure but the linearity bench's and the
model's density the same. Linearity still runs over its 8 minutes a sample (9.9 on average), dac over its 5 and the
line configuration's bench over its 5, so ``bench_cpu_budget`` stays pending; the README gives each bench's minutes
(CPU time of the benches).

The macro ran past its time-out on a slower machine
---------------------------------------------------

A clean-clone run of ``.ci/run`` at commit fa75fd6, whose decks and circuits are those of 3e00612 but for the reach
bench's floor deck, ended red after 99 min 42 s: signoff stopped the macro at ff_1v32_125 at its 75-minute time-out,
so row function had no figure there. Every figure that did come out equals the run of 3e00612 to the last digit
(values.csv), so the cause is the machine, not the design: ngspice's own analysis time of the macro decks was 72.5
(ss) and 74.7 minutes (tt) against 55.6 and 58.5 in the run of 3e00612, 29 % slower. The faults took 10.0 minutes
in place of 6.1. Across the clean-clone runs the same macro deck has taken 47.6 to 74.7 minutes of analysis, so a
75-minute time-out sat inside the spread of the machine's speed, against the plan's rule that each bench's minutes
sit above its measured time.

Fix: the macro's time-out is 100 minutes, above the longest run measured (``signoff/achtic.toml``). No limit and no
check moved: a run that passes the time-out still fails. The macro is then over its 60-minute budget a run on the
slower machine, and a CI run there takes near 100 minutes, past the project's 80 though inside CI's 120; that
stays in the pending row ``bench_cpu_budget``. The macro deck is one transient of the whole macro through its search
(about 196 ns, set by the 125 MHz search clock and four-cycle bits) and its sixteen conversions, so its lever is the
devices it simulates: Magic's extraction gives the drawn line one device a finger (660 where the schematic had 176),
which costs the macro's decks 25 to 30 % of their CPU, and the project's own extraction with parallel fingers merged
belongs with the drawn sampling core.

The clean-clone run of that fix (commit dfe3ced) on the same slower machine finished the macro (72.0 to 77.5 minutes
of analysis, ff above the old time-out) and signed off as before, 22 of 24 spec items and 3 of 3 faults, but the line
configuration then ended red after 103 min 16 s in all: signoff stopped its line bench at ss_1v08_m40 and
ff_1v32_125 at the bench's 10-minute time-out. Both configurations run at once, so the line's three runs share the 8
cores with the macro's eight; each walked three decks of 3.1 to 3.5 minutes of analysis (codes 15, 18 and 19 at ss,
7, 9 and 8 at ff), past 10 minutes of wall clock. The line bench's time-out is now 20 minutes, room for five such
decks (``signoff/line.toml``); it is still over its 5-minute budget a run, as ``bench_cpu_budget`` says.

CI ran past 80 minutes at the hand-in
-------------------------------------

The hand-in's own CI run of commit 4165606 passed, but took 5163 s (86 minutes), past the project's 80; the one
before, of 92f51ed, took 4479 s. The sign-off is CPU-bound (about 530 CPU minutes on 8 cores in the clean-clone run
of 3e00612), so a machine 15 to 30 % slower than that run's moves the whole CI by as much. Two causes of CPU that
no figure needed were found by reading ngspice's ``rusage all`` in scratch copies of the sign-off's own decks:

- every deck of the drawn line simulated Magic's netlist, one device a finger: 660 devices where the line has 176.
  The finger merge that was tried before wrote each group as one device with the kit's finger count ng and the
  junctions summed, and gave a line 4 % faster than Magic's fingers (design record L2), so it was dropped;
- the sign-off options set ``itl1=1000``. Every deck whose direct Newton iteration for the DC point fails (all the
  search, line, sampling and dac decks, where gmin stepping then finds the point) spent 1000 iterations before it
  gave up: in a search deck 1552 DC iterations and 34 s of model evaluation where 652 and 15 s do, a third of the
  deck's CPU, and in a sampling deck 1257 where 357 do.

Fix, with no circuit, check or deck's analysis changed:

- ``layout/merge_fingers.py`` merges each group of parallel fingers (one model, width, length, gate, bulk and pair
  of nets) into one finger with the multiplier m, its junctions the mean of the fingers' on each net, so that m
  times them is what Magic extracted; every capacitance line is kept. ``make layout`` has signoff write Magic's
  extraction, merges it, and the configurations sign off on the merged netlist (``extracted``), which signoff
  matches against the schematic (176 devices and 46 ports) and whose wiring is Magic's 475.8 fF. In scratch
  copies of the sign-off's decks at typical, the merged line gave the same DC point to the last printed digit and
  the same crossing at every tap to the last digit of ``meas``, at the 7 ps step cap and at a 2 ps cap with reltol
  1e-4; a line deck took 113 s in place of 133, a search deck 71 s in place of 78.5, and the first 30 ns of the
  macro deck 482 s in place of 532. Under the kit's mismatch model a merged group takes one draw, as a schematic
  device with ng fingers does: its threshold draw has the spread of its fingers' mean, while its width and length
  draws are one finger's, so the length term (2 nm on 130 nm in the kit's parameters) spreads a group's current
  up to the square root of m times more than independent fingers would. The figures of the twenty linearity
  samples therefore come from other dies than before; the nominal runs are unchanged (linearity at typical, a
  scratch run of this commit: lsb 60.522 ps and INL 0.0294 LSB, as in the sign-off run of 3e00612);
- ``itl1=100``, ngspice's own default, in both configurations' options. The DC point of a search deck and of the
  lsb line deck at ff, the line configuration's deck, the dac bench's sweep, floor and settling decks, a sampling
  deck, the macro, clockstop, hold (at tt and ff) and tap_load decks came out the same in every node to the last
  digit with 100 as with 1000, but for the dac settling deck, 1e-11 apart. Where the direct iteration failed, the
  DC point took about half its time: 20 s in place of 41 to 47 for a macro-sized deck.

The clean-clone run of 54fe898 ended with exit 0 after 86 min 27 s: SIGNOFF OPEN for the macro's
configuration with 22 of 24 spec items and 3 of 3 faults, as before, and SIGNOFF PASS for the line's. Every figure
is the same to the last digit as in the run of 3e00612 but the three rows over the mismatch samples (dnl 0.3271 LSB
at worst in place of 0.3378, the samples' worst INL 0.3933 in place of 0.3843, offset_mismatch -0.2587 to 0.2187 in
place of -0.3902 to 0.2296). The machine was the slower one that ran the decks of 3e00612 in 99.7 and 103.3 minutes
(runs of fa75fd6 and dfe3ced): there the macro took 65.3 to 72.0 minutes of analysis against 72.0 to 77.5, the dac
bench 4.0 to 4.6 minutes against 9.3 to 9.5 on the faster machine, and the line configuration's runs 5.1 to 7.7.
It is not yet within 80 minutes on this machine. The spec phase took 78.5 minutes and ended with clockstop, which
signoff starts after the locked rows' benches, once the 23 linearity runs (10.5 to 14.7 minutes a sample with eight
runs sharing the cores) had left their cores; the macro's three runs ended 5 to 12 minutes before it. On this
machine the macro deck alone is near 80 minutes with the build and the faults, so the remaining lever is the
macro's own deck: its 196 ns search is set by the 125 MHz search clock and four-cycle bits, and its CPU by the
banks' flip-flops, which the drawn sampling core and its own extraction take up. ``bench_cpu_budget`` stays
pending with these figures.

The DAC step passed 3 % once the bias settled
---------------------------------------------

The dac bench timed the first two clock edges after each code's DC point, on a segment of three loaded pairs. When
the line starts to run, its internal nodes leave their static levels and kick vbp and vbn through the starve gates,
and the bias diodes take about 20 ns to bring them back to the DC values, which the running line then keeps. During
that time the line runs fast. At ff_1v32_125 and code 0 the first edges read 78.1 ps a stage and the settled line
80.6 ps, and the settled step from code 0 to 1 was 3.025 % of 62.5 ps where the sweep had given 2.943 % (session
run of the settled deck below on the 32-unit DAC). With the nominal step 0.057 % under the limit there was no room
for that, nor for mismatch.

The dac bench now also runs a settled deck: the whole drawn line with both banks' flip-flops and routes on every
tap and the launch paths' starve load, the clock running, codes 16, 15, 8, 7, 4, 3, 2, 1 and 0 held in turn in one
transient until the tap delay of two successive periods agrees within 0.1 % of 62.5 ps. Row dac_step takes the
larger of the sweep's and the settled steps, and the project's row dac_step_settled keeps the settled case.

In bias_dac the base branch went from 32 to 36 units and the mirror input from 6 to 6.35 units, so the current at
code 0 rises by 6 % (code 0 on ff at 27 C, 1.2 V 66.787 ps, against 64 ps for row reach_fast_end), the current at
code 31 stays, and one code moves the current by 1/36 in place of 1/32. Every mirror unit is 1.0/2.0 um in place of
0.7/1.4 um, twice the area, for the bit weights. In session runs the settled step is then 2.447 % at ff_1v32_125,
2.223 to 2.437 % in five samples of the kit's mismatch model there (``signoff sim signoff/achtic.toml dac --corner
ff_1v32_125 --samples 5``), and at most 2.248 % at the crossings of the specification's ranges (ff_cold_high),
with dac_settle at most 16.174 ns (ss_hot_low); every figure here is from the extracted line with the DAC and
samplers as schematics.

Three designs were tried on the way. Bit units of 1.4/3.0 um, a ratio meant as 0.93 of the base unit, carried 1.15
base units on ff, so the step grew. At 1.4/3.7 um the unit was about 0.97 of a base unit on ff and 1.09 on ss: a bit
of another length or finger width than the base does not hold its ratio across the processes, so every mirror unit
now has one geometry and the input alone differs in finger width, which scales every branch alike. Units of 1.4/2.8
um, four times the area, gave a settled step of 2.440 % at ff_1v32_125 in a clean-clone run of 2fe4cf3, but the
crossings run then found dac_settle at 21.401 ns at ss_hot_low (ss, 1.08 V, 125 C), past 20 ns. There vbp sits near
0.35 V, so a bit steered to vbp takes its cascode out of saturation, its drain node drops by about 0.18 V and kicks
vcas through the cascode (33 mV for bit 4), and the weak vcas diode restores it slowly. The 1.0 um cascodes couple
less: the settling decks alone give 16.174 ns there, and 13.164 ns with 0.7/1.4 um units.

The settled deck costs 810 to 840 CPU seconds a run (session runs at the three corners, eight runs at once), over
the plan's 5 minutes for the dac bench; its rate is set by the 80 flip-flops on the taps, the sampler that the
banks' next design replaces, and it stays in ``bench_cpu_budget``.

Runs read decks that other runs had simulated
---------------------------------------------

The memo of commit 3e00612 (above, "CI ran past 80 minutes on the same decks") kept each search and line deck's
measures in build/memo, and every later run whose deck matched read them in place of simulating: the five lsb
points of a process took one search from whichever ran first, and the linearity and power runs at the corners read
the lsb runs' searches and line decks. A run's figure then rested on a deck that another run had simulated, which
breaks the rule that benches share no results, and signoff judges each run alone.

Fix: the memo is removed; ``achtic.search.run`` simulates every deck in the run's own folder. The figures cannot
move, since the memo only read decks whose text and included files were equal; the CPU that it saved is spent
again. A session run of the power bench at tt_1v20_27 without it gave the same 1.6165 mW at code 9 in 3 min 39 s,
and wrote no build/memo. The clean-clone run of commit a6cd219 gave every figure of the sign-off run of f4c6d22 to
the last digit, in 50 min 52 s against 46 min 55 s: its runs add up to 355 minutes against 321, the lsb runs 2.4
to 3.9 minutes (1.0 to 3.1 before) and the linearity runs at the corners 4.0 to 4.1 (1.6), all within their
budgets (README, CPU time of the benches).
