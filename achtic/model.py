"""Parameters of the real-number model, its runs in Icarus, and code-density linearity of its histograms."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_FOLDER = ROOT / "model"
LEAVES = 8
PERIOD_TAPS = 32
RUN_SECONDS = 600

# every name the model reads; a table of stage delays follows table_codes
SCALARS = ("dac_base_units", "table_codes", "sample_offset_rise_ps", "sample_offset_fall_ps", "clock_in_ps",
           "launch_stages")
TABLE = ("table_code", "stage_rise_ps", "stage_fall_ps")
LEAF_TABLES = ("leaf_start_ps", "leaf_stop_ps")


class ModelError(RuntimeError):
    pass


def write_parameters(path, values, title):
    """The model's parameter file: one 'name value' a line, the title as a comment."""
    missing = [name for name in expected_names(values) if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {title}"]
    for name in expected_names(values):
        value = float(values[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def expected_names(values):
    count = int(values.get("table_codes", 0))
    names = list(SCALARS)
    names += [f"{name}_{index}" for index in range(count) for name in TABLE]
    names += [f"{name}_{leaf}" for name in LEAF_TABLES for leaf in range(LEAVES)]
    return names


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ModelError(f"line {number} of {path}: not 'name value'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"line {number} of {path}: {fields[1]!r} is not a number") from None
    missing = [name for name in expected_names(values) if name not in values]
    if missing:
        raise ModelError(f"{path}: parameters missing: {', '.join(missing)}")
    return values


def stage_delay(values, code, rising):
    """Stage delay in ps at a code, between table codes linear in 1 / (B + code), the starved inverter's law
    t = t0 + k / (B + code) with B the DAC's base units."""
    count = int(values["table_codes"])
    codes = [values[f"table_code_{index}"] for index in range(count)]
    delays = [values[f"stage_{'rise' if rising else 'fall'}_ps_{index}"] for index in range(count)]
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ModelError("table codes must rise")
    if not codes[0] <= code <= codes[-1]:
        raise ModelError(f"code {code} lies outside the table's {codes[0]:g} to {codes[-1]:g}")
    base = values["dac_base_units"]
    for index in range(count - 1):
        if codes[index] <= code <= codes[index + 1]:
            low, high = 1 / (base + codes[index]), 1 / (base + codes[index + 1])
            share = (1 / (base + code) - low) / (high - low)
            return delays[index] + share * (delays[index + 1] - delays[index])
    return delays[-1]


def mean_stage(values, code):
    return (stage_delay(values, code, True) + stage_delay(values, code, False)) / 2


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ModelError(f"{name} is not on PATH")
    return path


def simulate(bench, folder, parameters, plusargs=(), extra_sources=(), name=None):
    """Compile the model with one of its benches and run it; returns the run's printed 'name = number' figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = name or Path(bench).stem
    image = folder / f"{name}.vvp"
    model_sources = sorted(path for path in MODEL_FOLDER.glob("*.sv") if not path.name.startswith("tb_"))
    if not model_sources:
        raise ModelError(f"no model sources in {MODEL_FOLDER}")
    sources = [*map(str, model_sources), *map(str, extra_sources), str(bench)]
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed on {bench}: {compiled.stderr.strip()[:400]}")
    command = [tool("vvp"), "-n", str(image), f"+params={parameters}", *plusargs]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{bench} ran longer than {RUN_SECONDS} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^(fatal|error)\b", log):
        said = re.findall(r"(?mi)^(?:fatal|error)\b.*$", log)[:3] or log.strip().splitlines()[-3:]
        raise ModelError(f"{bench} failed ({'; '.join(said)}); see {folder / (name + '.log')}")
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log)}


def histogram_linearity(counts):
    """DNL of each code and INL (end-point fit) of each code edge, in LSB, from a code-density histogram of
    uniformly spread events: a code's width is its share of the hits."""
    hits = np.asarray(counts, dtype=float)
    if hits.ndim != 1 or len(hits) < 3:
        raise ValueError(f"a histogram of at least 3 codes, not shape {hits.shape}")
    if not np.all(np.isfinite(hits)) or np.any(hits < 0) or np.any(hits != np.round(hits)):
        raise ValueError("hit counts must be whole and not negative")
    if np.any(hits == 0):
        raise ValueError(f"codes with no hits: {np.flatnonzero(hits == 0).tolist()}")
    widths = hits / hits.mean()
    edges = np.concatenate(([0.0], np.cumsum(widths)))
    inl = edges - np.arange(len(edges)) * edges[-1] / len(hits)
    return widths - 1.0, inl


def read_histogram(path, taps=40):
    """Hit counts from 'tap count' lines, each tap at most once; a tap without a line has no hits."""
    counts = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            tap, count = int(fields[0]), int(fields[1])
        except (ValueError, IndexError):
            raise ValueError(f"line {number} of {path}: not 'tap count'") from None
        if len(fields) != 2 or tap in counts or not 0 <= tap < taps or count < 0:
            raise ValueError(f"line {number} of {path}: a tap out of range or repeated, a negative count, or extra fields")
        counts[tap] = count
    if not any(counts.values()):
        raise ValueError(f"{path}: no hits")
    return [counts.get(tap, 0) for tap in range(taps)]


def interior(counts):
    """The codes strictly inside the window of hit codes. The window's two end codes hold the period's wrap, so each
    can be a part of a tap, and they are left out."""
    hit = np.flatnonzero(np.asarray(counts) > 0)
    if len(hit) == 0:
        raise ValueError("no hits")
    inside = list(counts[hit[0] + 1:hit[-1]])
    if len(inside) < PERIOD_TAPS - 2:
        raise ValueError(f"only {len(inside)} codes inside the window of hits {hit[0]} to {hit[-1]}")
    return inside
