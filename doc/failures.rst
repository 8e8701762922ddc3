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
