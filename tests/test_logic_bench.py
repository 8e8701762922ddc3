import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"
RTL = ROOT / "rtl" / "trim_search.sv"
PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.txt"


def run_bench(folder, *options):
    return subprocess.run(
        [sys.executable, str(BENCH), str(folder), *options], capture_output=True, text=True, timeout=600, cwd=ROOT
    )


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, flags=re.MULTILINE)
    assert len(found) == 1, f"no single '{name} = N' line in:\n{output}"
    return int(found[0])


def test_logic_bench_passes(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 0, result.stdout
    assert figure(result.stdout, "unknown_outputs") == 0, result.stdout
    assert figure(result.stdout, "checks") >= 170, result.stdout


def test_slip_in_the_criterion_is_a_failure(tmp_path):
    source = RTL.read_text()
    kept = "span <= 6'(PERIOD_TAPS)"
    assert source.count(kept) == 1
    slipped = tmp_path / "trim_search.sv"
    slipped.write_text(source.replace(kept, "span < 6'(PERIOD_TAPS)"))

    result = run_bench(tmp_path / "run", "--rtl", str(slipped))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") >= 1, result.stdout
    assert "trim_typical_code" in result.stdout


# Slips of the search, each as an edit of the source and a check that it must fail
SLIPS = {
    "launch_one_cycle_after_the_code": (
        "if (phase == 2'd3)\n            launch_q <= 1'b1;",
        "if (phase == 2'd1)\n            launch_q <= 1'b1;",
        "trim_typical_sequence_launch",
    ),
    "witness_kept_across_bits": (
        "(bit_index - 3'd1));\n                witness <= ~tw;",
        "(bit_index - 3'd1));",
        "clock_stop_mid_error",
    ),
    "first_window_of_five_taps": (
        "FIRST_WINDOW = 8;",
        "FIRST_WINDOW = 5;",
        "launch_7_5: FAIL trim_typical_code",
    ),
    "no_final_settle": (
        "if (phase == 2'd3) begin",
        "if (phase == 2'd1) begin",
        "trim_typical_sequence_done",
    ),
    "busy_dropped_at_the_last_decision": (
        "state <= SETTLE;",
        "state <= SETTLE;\n                busy_q <= 1'b0;",
        "trim_typical_sequence_busy",
    ),
    "no_witness_check": (
        "assign word_ok = first_found && (tw == witness);",
        "assign word_ok = first_found;",
        "clock_stop_mid_error",
    ),
}


@pytest.mark.parametrize("slip", SLIPS)
def test_slip_in_the_search_is_a_failure(tmp_path, slip):
    kept, slipped_text, failed_check = SLIPS[slip]
    source = RTL.read_text()
    assert source.count(kept) == 1
    slipped = tmp_path / "trim_search.sv"
    slipped.write_text(source.replace(kept, slipped_text))

    result = run_bench(tmp_path / "run", "--rtl", str(slipped))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") >= 1, result.stdout
    assert failed_check in result.stdout


def test_missing_parameter_stops_the_bench(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in PARAMS.read_text().splitlines()
                              if not line.startswith("clock_in_ps")))
    result = run_bench(tmp_path / "run", "--params", str(params))
    assert result.returncode != 0
    assert "clock_in_ps" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_rtl_stops_the_bench(tmp_path):
    result = run_bench(tmp_path / "run", "--rtl", str(tmp_path / "nothing.sv"))
    assert result.returncode != 0
    assert "missing" in result.stderr
