import re
import subprocess
from pathlib import Path

from achtic.model import tool

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_search.sv"
BENCHES = ROOT / "tests" / "rtl"
# the check tally and the unknown-output watch that these benches share with the logic bench
PARTS = [ROOT / "benches" / "bench_checks.sv", ROOT / "benches" / "unknown_watch.sv"]


def run_bench(bench, top, tmp_path):
    image = tmp_path / f"{top}.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), *map(str, PARTS),
         str(BENCHES / bench)],
        check=True,
        capture_output=True,
        text=True,
        timeout=120,
    )
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, flags=re.MULTILINE)
    assert len(found) == 1, f"no single '{name} = N' line in:\n{output}"
    return int(found[0])


def test_logic_bench(tmp_path):
    output = run_bench("tb_trim_search.sv", "tb_trim_search", tmp_path)
    assert figure(output, "checks") > 10000
    assert figure(output, "failures") == 0, output
    assert "FAIL" not in output, output
    assert figure(output, "done_cycle") <= 40, output


def test_reset_leaves_no_unknown_output(tmp_path):
    output = run_bench("tb_trim_search_reset.sv", "tb_trim_search_reset", tmp_path)
    assert figure(output, "samples") > 0
    assert figure(output, "unknown_outputs") == 0, output
    assert "FAIL" not in output, output


def test_cosim_top_compiles(tmp_path):
    image = tmp_path / "trim_search_cosim.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "trim_search_cosim", "-o", str(image), str(RTL),
         str(RTL.parent / "trim_search_cosim.sv")],
        check=True,
        timeout=120,
    )
    assert image.stat().st_size > 0


def test_synthesis_has_no_latch(tmp_path):
    script = f"read_slang {RTL}; synth -top trim_search; select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; stat"
    result = subprocess.run(
        [tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    log = (tmp_path / "yosys.log").read_text()
    assert "trim_search" in log
    cells = re.findall(r"^\s+\d+\s+(\$\S+)$", log, flags=re.MULTILINE)
    assert any("DFF" in cell for cell in cells), log
    assert not [cell for cell in cells if "LATCH" in cell.upper()], log
