"""Block runs at the corner that give the real-number model its parameters."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import dac  # noqa: E402
from achtic import model, sampling, search  # noqa: E402

# Table codes at the ends and every eight codes, so that a code between them (12) tests the interpolation.
TABLE_CODES = (0, 8, 16, 24, 31)
COMPARE_CODE = 12
# Two leaves' flip-flops: five on falling taps and five on rising taps.
APERTURE_FLIP_FLOPS = 10
DAC_BASE_UNITS = 36
# The launch path's starved and fractional stages put the trim sample k + 1/2 stages past stage 0's input, k = 4.
LAUNCH_STAGES = 4.5


def line_table(header, netlist, folder, vdd):
    """Stage delay with a rising and with a falling output at each table code, on the drawn line with flip-flop
    loads, as the dac bench times it."""
    starve = dac.starve_devices(netlist)
    log = dac.ngspice(folder, "table", dac.sweep_deck(header, netlist, vdd, starve, TABLE_CODES))
    edges = dac.rows(log, "edges", 2 * (dac.MEASURED + 1))
    if set(edges) != set(TABLE_CODES):
        raise model.ModelError(f"line delay missing at codes {sorted(set(TABLE_CODES) - set(edges))}")
    values = {"table_codes": len(TABLE_CODES)}
    for index, code in enumerate(TABLE_CODES):
        _, rising, falling = dac.stage_delays(edges[code])
        values[f"table_code_{index}"] = code
        values[f"stage_rise_ps_{index}"] = rising
        values[f"stage_fall_ps_{index}"] = falling
    return values


def aperture(header, netlist, folder, vdd):
    """Mean sampling offset of flip-flops on falling and on rising taps, in ps (negative: before the leaf)."""
    (folder / "aperture").mkdir(exist_ok=True)
    polarities = sampling.tap_polarities(APERTURE_FLIP_FLOPS)
    offsets = sampling.offsets(header, netlist, folder / "aperture", vdd, polarities)
    rising = [value for value, up in zip(offsets, polarities) if up]
    falling = [value for value, up in zip(offsets, polarities) if not up]
    return {"sample_offset_rise_ps": sum(rising) / len(rising) * 1e12,
            "sample_offset_fall_ps": sum(falling) / len(falling) * 1e12}


def macro_times(header, netlist, folder, vdd):
    """The whole macro at COMPARE_CODE: one clock edge at every tap, and both trees' leaves after start and stop.
    Returns the model's clock-path and leaf parameters and the transistors' tap crossings."""
    taps, start, stop = search.line_times(header, netlist, folder, COMPARE_CODE, vdd)
    edge_ns, pins_ns, _ = search.EVENT_TIMES
    # the sources' ramps are 50 ps: times count from their middles
    clock_mid = (edge_ns + 0.025) * 1e-9
    pins_mid = (pins_ns + 0.025) * 1e-9
    # stage 0 falls on a rising clock edge, as stage 2 does
    values = {"clock_in_ps": (taps[0] - clock_mid - (taps[2] - taps[1])) * 1e12}
    for leaf in range(model.LEAVES):
        values[f"leaf_start_ps_{leaf}"] = (start[leaf] - pins_mid) * 1e12
        values[f"leaf_stop_ps_{leaf}"] = (stop[leaf] - pins_mid) * 1e12
    return values, taps


def parameters(header, netlist, folder, vdd, corner):
    """Every block run, then the parameter file. Returns its path and the transistors' tap crossings."""
    folder = Path(folder)
    values = {"dac_base_units": DAC_BASE_UNITS, "launch_stages": LAUNCH_STAGES}
    values.update(line_table(header, netlist, folder, vdd))
    values.update(aperture(header, netlist, folder, vdd))
    times, taps = macro_times(header, netlist, folder, vdd)
    values.update(times)
    path = folder / "model_params.txt"
    model.write_parameters(path, values, f"Achtic model parameters at {corner}, written by benches/model_blocks.py "
                                        f"from block runs (generated)")
    return path, taps
