"""density: code-density DNL and INL of the model at its trimmed code, from 100,000 random start events."""

import os

import model_blocks
from model_blocks import model, search

HITS = 100000
SEED = 20261226

header, netlist, folder, vdd, _ = search.environment()
corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
parameters, _ = model_blocks.parameters(header, netlist, folder, vdd, corner)

# The logic's criterion, MSB first: a trial bit stays when the period spans at most 32 taps.
code = 0
for bit in reversed(range(5)):
    trial = code | 1 << bit
    figures = model.simulate(model.ROOT / "model" / "tb_lsb.sv", folder / "icarus", parameters, [f"+code={trial}"],
                             name=f"lsb_{trial:02d}")
    if "taps_per_period" not in figures:
        raise model.ModelError(f"the model's bench printed no taps_per_period at code {trial}")
    if figures["taps_per_period"] <= model.PERIOD_TAPS:
        code = trial
print(f"trim_code = {code}")

histogram = folder / "icarus" / "density.txt"
model.simulate(model.ROOT / "model" / "tb_density.sv", folder / "icarus", parameters,
               [f"+code={code}", f"+hits={HITS}", f"+seed={SEED}", f"+out={histogram}"])
hits = model.read_histogram(histogram)
if sum(hits) != HITS:
    raise model.ModelError(f"{sum(hits)} hits in the histogram, not {HITS}")
dnl, inl = model.histogram_linearity(model.interior(hits))
print(f"hits = {sum(hits)}")
print(f"codes = {len(dnl)}")
print(f"dnl_max_lsb = {abs(dnl).max():.4f}")
print(f"inl_max_lsb = {abs(inl).max():.4f}")
