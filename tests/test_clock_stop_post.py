import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from ramps import VDD, digital

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "clock_stop_post.py"
STEP = 10e-12


def waveforms(error_at=41.2e-9, code_after=0b01010):
    """What the deck writes for a search whose only launch finds clk_ref stopped."""
    time = np.arange(0.0, 44e-9 + STEP / 2, STEP)
    clk_ref = [t * 1e-9 for k in range(16) for t in (2 * k, 2 * k + 1)]
    clk_search = [t * 1e-9 for k in range(6) for t in (1 + 8 * k, 5 + 8 * k)][:11]
    codes = {}
    for bit in range(5):
        during = (16 >> bit) & 1
        after = (code_after >> bit) & 1
        codes[f"code{bit}"] = digital(time, ([9.2e-9] if during else []) + ([41.2e-9] if during != after else []))
    signals = {
        "clk_ref": digital(time, clk_ref), "clk_search": digital(time, clk_search),
        "start_trim": digital(time, [6e-9]), **codes,
        "busy": digital(time, [9.2e-9, 41.2e-9]), "launch": digital(time, [33.2e-9, 41.2e-9]),
        "witness": np.zeros_like(time), "done": np.zeros_like(time),
        "error": digital(time, [error_at]), "saturated": np.zeros_like(time),
        "tw": np.full_like(time, VDD), "gated": np.zeros_like(time),
    }
    events = len(clk_search)
    for bit in range(9, -1, -1):
        signals[f"events{bit}"] = np.full_like(time, ((events >> bit) & 1) * VDD)
    return time, signals


def write(folder, time, signals, names=None):
    order = ["clk_ref", "clk_search", "start_trim", "code4", "code3", "code2", "code1", "code0", "busy", "launch",
             "witness", "done", "error", "saturated", "tw", "gated"] + [f"events{bit}" for bit in range(9, -1, -1)]
    columns = []
    for name in names or order:
        columns += [time, signals[name]]
    np.savetxt(folder / "clock_stop.txt", np.column_stack(columns))
    (folder / "clock_stop_rusage.txt").write_text("Total analysis time (seconds) = 512.5\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_stopped_clock_gives_error_and_fuse(tmp_path):
    write(tmp_path, *waveforms())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["error"] == 1
    assert values["code_is_fuse"] == 1
    assert values["error_cycle"] == 5
    assert values["launch_count"] == 1
    assert values["gated_pulses"] == 0
    assert values["clock_events_per_edge"] == pytest.approx(1.0)


def test_search_that_keeps_its_code_is_reported(tmp_path):
    write(tmp_path, *waveforms(error_at=60e-9, code_after=16))
    values = figures(run_post(tmp_path).stdout)
    assert values["error"] == 0
    assert values["code_is_fuse"] == 0


def test_missing_file_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    time, signals = waveforms()
    write(tmp_path, time, signals)
    text = (tmp_path / "clock_stop.txt").read_text().splitlines()
    text[200] = " ".join(text[200].split()[:7])
    (tmp_path / "clock_stop.txt").write_text("\n".join(text) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_short_record_fails(tmp_path):
    time, signals = waveforms()
    keep = time < 42e-9
    write(tmp_path, time[keep], {name: value[keep] for name, value in signals.items()})
    assert run_post(tmp_path).returncode != 0


def test_missing_run_account_fails(tmp_path):
    write(tmp_path, *waveforms())
    (tmp_path / "clock_stop_rusage.txt").unlink()
    assert run_post(tmp_path).returncode != 0
