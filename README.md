# Achtic

Achtic is a time-to-digital converter macro for IHP SG13G2 (sg13_lv devices, 1.2 V) for time-difference-of-arrival
ranging. A 500 MHz reference clock runs down a line of 40 current-starved stages; the start and the stop edges each
sample all 40 taps at once through a balanced buffer tree, so each event is timed inside the clock period to one
LSB of 62.5 ps (2 ns / 32), and the chip's counter on `clk_count` gives the whole periods. A 5-bit current DAC sets
the starving, and a SystemVerilog trim search counts how many taps one clock period spans and searches the code
until it is 32. Production trims once at 27 C and 1.2 V and keeps the code on fuse pins.

This is the first cut: every block is transistors on the schematic (no layout yet), the trim logic runs inside
ngspice through d_cosim with Icarus, and the rows not yet met are listed in `signoff/pending`.

## Block diagram

```
 clk_ref ─┬─> clk_in (gate copy, mux copy, tree-branch copy) ─> D D [stage 0 … stage 39] D D   delay_line
          │                                        └─> clk_count      │ tap[39:0]
          │                                         ┌────────────────┴───────────────┐
 start ───┼─> launch (clock gate, starved stages,  ─> start tree 1-2-4-8 ─> bank_start (40 tg_dff + witness) ─> ts[39:0], tw
 launch ──┘    half stages, mux)                            └─> ev_start
 stop ──────> launch (same cell, select low)        ─> stop tree 1-2-4-8  ─> bank_stop (40 tg_dff + dummy)  ─> tp[39:0]
                                                            └─> ev_stop
 iref ──> bias_dac (5-bit, wide-swing cascode) ─> vbp, vbn ─> every starved inverter
 clk_search, rst_n, start_trim, fuse[4:0], ts, tw ──> trim_search (SystemVerilog) ─> code, busy, launch, witness,
                                                                                       done, error, saturated
```

Blocks, one file each: `cells/*.sch` (xschem schematics of the leaf cells, with the reason for each size beside the
device), `spice/delay_line.spice`, `spice/tree.spice` and `spice/bank.spice` (typed out by the script of the same
name beside each), `spice/achtic.spice` (the macro), `rtl/trim_search.sv`, and `achtic/` (decoder, extraction and
the command benches' search in Python).

Where the design departs from the plan, and why:

- Each stage of the line is one starved inverter, not an inverter pair as the specification describes: a first
  sizing of a pair could not reach 62.5 ps at ss_1v08_m40. Taps alternate in polarity and the banks restore even
  taps. This stays open in `signoff/pending` (`inverter_pair_stage`).
- The sampling flip-flop is `tg_dff`, a transmission-gate master-slave flip-flop, in place of the plan's
  `tspc_dff`: the TSPC cell decided rising and falling taps about 100 ps apart and stalled on taps that moved near
  the clock edge. The ports are the same (d, clk, q, vdd, vss). Design failures, "The TSPC flip-flops barely
  sampled", has the runs.
- The macro has two more outputs than the plan's port table, `ev_start` and `ev_stop`: a buffered leaf edge of each
  tree, the event that the chip's counter captures, so that the counter and the word see the same instant.

## Results

Figures from the schematic (no extracted layout exists yet), with the rows of the specification. "Session run"
names a run made while designing, recorded here with its command; "sign-off run" is a whole
`signoff run signoff/achtic.toml`.

RESULTS_TABLE

## Setup and test

    bash .ci/run        # installs what the build uses (apt and pip), then runs make test
    make test           # netlists and logic from source, pytest, then the whole sign-off

`signoff` is a tool the project needs; it is installed on the machine image, as are ngspice (with Icarus support
for d_cosim), xschem, Icarus Verilog, Yosys and the ihp-sg13g2 kit under `$PDK_ROOT`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`; the design is then not signed off.

## Make targets

| target | what it does |
|---|---|
| `make` | netlists every schematic into `build/cells/` with xschem and compiles the trim logic for d_cosim |
| `make test` | `make`, pytest, and `signoff run signoff/achtic.toml -j 8` |
| `make pytest` | the unit tests of the decoder, extraction, wave reader and logic |
| `make signoff` | the whole sign-off alone |
| `make macro CORNER=tt_1v20_27` | the macro bench at one corner through `signoff sim`: trim, words, conversions |
| `make clean` | removes `build/` |

## CPU time of the benches

CPU_TABLE
