#!/usr/bin/env python3
"""CPU against error of the step cap and reltol, on the whole macro's event deck at typical.

Each setting runs achtic.search.event_deck (one clock edge timed at every tap, then start and stop fired together)
and is compared with a 1 ps run at reltol 1e-4: the largest error of a tap crossing, of a tap threshold (crossing
less its leaf), of the mean tap delay and of DNL and INL over one period (end-point fit), and the CPU seconds that
ngspice took.

    python3 benches/step_table.py OUTDIR [CODE]
"""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from achtic import extract, search  # noqa: E402

MODELS = ["cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ",
          "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt"]
PERIOD_TAPS = 32
SETTINGS = [(1, 1e-4), (5, 1e-4), (7, 1e-4), (10, 1e-4), (5, 1e-3), (7, 1e-3), (10, 1e-3)]


def header(folder, reltol):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"* tt_1v20_27 reltol {reltol:g}"] + [f".lib {models / name.split()[0]} {name.split()[1]}"
                                                  for name in MODELS]
    lines += [f".option method=gear reltol={reltol:g} klu itl1=100", ".temp 27", ".param vdd=1.2"]
    path = folder / f"header_{reltol:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def spiceinit(folder):
    """The kit's compiled device models, which ngspice loads from a .spiceinit in the run's folder."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    files = sorted(osdi.glob("*.osdi"))
    if not files:
        raise SystemExit(f"no compiled models in {osdi}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" +
                                       "".join(f"osdi {path}\n" for path in files))


def cells(folder):
    text = "".join(path.read_text() for path in sorted((search.ROOT / "build" / "cells").glob("*.spice")))
    if ".subckt delay_cell" not in text:
        raise SystemExit("build/cells holds no netlists: run make first")
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    folder = Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    code = int(sys.argv[2]) if len(sys.argv) == 3 else 10
    netlist = cells(folder)
    spiceinit(folder)
    results = {}
    for step, reltol in SETTINGS:
        text = search.event_deck(header(folder, reltol), netlist, code, 1.2)
        text = text.replace(f"option reltol={search.RELTOL:g}\n", f"option reltol={reltol:g}\n")
        text = text.replace(f"tran {search.STEP_PS}p ", f"tran {step}p ")
        text = text.replace(f" 0 {search.STEP_PS}p\n", f" 0 {step}p\n")
        name = f"steps_{step}p_{reltol:g}"
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        values = search.run(text, folder, name)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        taps = [values[f"line_{index}"] for index in range(search.TAPS)]
        leaves = [values[f"sck_{leaf}"] for leaf in range(search.LEAVES)]
        results[(step, reltol)] = (cpu, taps, extract.thresholds(taps, leaves, [0.0] * search.TAPS))
    _, reference_taps, reference_thresholds = results[SETTINGS[0]]
    reference_lsb = extract.lsb_from_crossings(reference_taps)
    reference_dnl = extract.dnl(reference_thresholds[:PERIOD_TAPS + 1])
    reference_inl = extract.inl(reference_thresholds[:PERIOD_TAPS + 1])
    print("| step cap | reltol | CPU s | tap crossing error ps | threshold error ps | LSB error ps | DNL error LSB "
          "| INL error LSB |")
    print("|---|---|---|---|---|---|---|---|")
    for (step, reltol), (cpu, taps, thresholds) in results.items():
        crossing = max(abs(a - b) for a, b in zip(taps, reference_taps)) * 1e12
        threshold = max(abs(a - b) for a, b in zip(thresholds, reference_thresholds)) * 1e12
        lsb = abs(extract.lsb_from_crossings(taps) - reference_lsb) * 1e12
        dnl = max(abs(a - b) for a, b in zip(extract.dnl(thresholds[:PERIOD_TAPS + 1]), reference_dnl))
        inl = max(abs(a - b) for a, b in zip(extract.inl(thresholds[:PERIOD_TAPS + 1]), reference_inl))
        print(f"| {step} ps | {reltol:g} | {cpu:.1f} | {crossing:.2f} | {threshold:.2f} | {lsb:.3f} | {dnl:.4f} "
              f"| {inl:.4f} |")


if __name__ == "__main__":
    main()
