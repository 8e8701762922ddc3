import math
import re
import subprocess
from pathlib import Path

import pytest

from achtic.model import tool

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.txt"


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for top in ("tb_lsb", "tb_density", "tb_unknown"):
        image = folder / f"{top}.vvp"
        subprocess.run(
            [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), str(MODEL / "achtic_words.sv"),
             str(MODEL / "achtic_model.sv"), str(ROOT / "benches" / "bench_checks.sv"), str(MODEL / f"{top}.sv")],
            check=True,
            timeout=120,
        )
        built[top] = image
    return built


def simulate(image, *plusargs):
    return subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, timeout=300)


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def interpolated_mean(values, code):
    """Mean of the rise and fall stage delays at code, linear in 1 / (B + code) between table codes."""
    base = values["dac_base_units"]
    size = int(values["table_codes"])
    codes = [values[f"table_code_{k}"] for k in range(size)]
    k = max(i for i in range(size - 1) if codes[i] <= code or i == 0)
    x, low, high = (1 / (base + c) for c in (code, codes[k], codes[k + 1]))
    mean = []
    for edge in ("rise", "fall"):
        start, end = values[f"stage_{edge}_ps_{k}"], values[f"stage_{edge}_ps_{k + 1}"]
        mean.append(start + (end - start) * (x - low) / (high - low))
    return sum(mean) / 2


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, flags=re.MULTILINE)
    assert len(found) == 1, f"no single '{name} = ' line in:\n{output}"
    return found[0]


def test_lsb_between_table_codes(images):
    result = simulate(images["tb_lsb"], f"+params={PARAMS}", "+code=12")
    assert result.returncode == 0, result.stdout + result.stderr
    expected = interpolated_mean(read_params(PARAMS), 12)
    assert float(figure(result.stdout, "lsb_ps")) == pytest.approx(expected, rel=0.005)
    period = 2000 / expected
    assert int(figure(result.stdout, "taps_per_period")) in (math.floor(period), math.ceil(period), 40)


def test_missing_parameter_is_fatal(images, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in PARAMS.read_text().splitlines()
                              if not line.startswith("leaf_stop_ps_3")))
    result = simulate(images["tb_lsb"], f"+params={params}", "+code=12")
    assert result.returncode != 0
    assert "leaf_stop_ps_3" in result.stdout + result.stderr
    assert "lsb_ps" not in result.stdout


@pytest.mark.parametrize("line", ["clock_in_ps 669.6 ps", "clock_in_ps fast", "launch_stages"])
def test_unparsed_line_is_fatal(images, tmp_path, line):
    params = tmp_path / "params.txt"
    params.write_text(PARAMS.read_text() + line + "\n")
    result = simulate(images["tb_lsb"], f"+params={params}", "+code=12")
    assert result.returncode != 0
    assert "lsb_ps" not in result.stdout


def test_unknown_name_is_fatal(images, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(PARAMS.read_text() + "clock_out_ps 669.62\n")
    result = simulate(images["tb_lsb"], f"+params={params}", "+code=12")
    assert result.returncode != 0
    assert "clock_out_ps" in result.stdout + result.stderr


def test_missing_file_is_fatal(images, tmp_path):
    result = simulate(images["tb_lsb"], f"+params={tmp_path / 'none.txt'}", "+code=12")
    assert result.returncode != 0
    assert "lsb_ps" not in result.stdout


def test_unknown_inputs_give_unknown_outputs(images):
    result = simulate(images["tb_unknown"], f"+params={PARAMS}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert int(figure(result.stdout, "checks")) > 10
    assert int(figure(result.stdout, "failures")) == 0, result.stdout


def test_density_histogram(images, tmp_path):
    out = tmp_path / "density.txt"
    result = simulate(images["tb_density"], f"+params={PARAMS}", "+code=6", "+hits=3000", "+seed=7", f"+out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert int(figure(result.stdout, "refused")) == 0
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert [int(tap) for tap, _ in rows] == list(range(40))
    hits = [int(count) for _, count in rows]
    assert sum(hits) == 3000
    # about 32.5 taps a period at code 6: 32 full bins and a part one
    assert all(count > 0 for count in hits[:32])
    assert all(count == 0 for count in hits[34:])
