"""model: the real-number model's LSB against the transistors' at a code between the table's codes."""

import os

import model_blocks
from model_blocks import COMPARE_CODE, model, search

from achtic import extract

header, netlist, folder, vdd, _ = search.environment()
corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
parameters, taps = model_blocks.parameters(header, netlist, folder, vdd, corner)

transistors = extract.lsb_from_crossings(taps) * 1e12
figures = model.simulate(model.ROOT / "model" / "tb_lsb.sv", folder / "icarus", parameters, [f"+code={COMPARE_CODE}"])
if "lsb_ps" not in figures:
    raise model.ModelError("the model's bench printed no lsb_ps")

print(f"code = {COMPARE_CODE}")
print(f"lsb_transistors_ps = {transistors:.3f}")
print(f"lsb_table_ps = {model.mean_stage(model.read_parameters(parameters), COMPARE_CODE):.3f}")
print(f"lsb_model_ps = {figures['lsb_ps']:.3f}")
print(f"lsb_error_pct = {(figures['lsb_ps'] / transistors - 1) * 100:.3f}")
