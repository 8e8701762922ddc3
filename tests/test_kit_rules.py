import os
import re
import runpy
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASES = Path(__file__).parent / "cases" / "kit_rules"
KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
FIGURE = re.compile(r"^([a-z0-9_.]+) = (-?[0-9.]+|inf)$")


def kit_layers():
    text = KIT_LAYERS.read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text)
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


@pytest.fixture(scope="module")
def layers():
    return kit_layers()


@pytest.fixture(scope="module")
def python():
    candidates = [os.environ.get("PYTHON_EXE"), sys.executable, "/opt/eda/bin/python"]
    for candidate in filter(None, candidates):
        probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
        if probe.returncode == 0:
            return candidate
    pytest.fail("no Python interpreter with the klayout module")


def build(case, layers, path):
    """Writes the cells of a case file to a GDS and returns its expected figures and exit code."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    expected = {}
    exit_code = None
    for line in case.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "cell":
            cell = layout.create_cell(words[1])
        elif words[0] == "box":
            name = words[1] if "." in words[1] else words[1] + ".drawing"
            index = layout.layer(*layers[name])
            cell.shapes(index).insert(db.DBox(*map(float, words[2:6])))
        elif words[0] == "place":
            child = layout.cell(words[1])
            offset = db.DCplxTrans(float(words[2]), float(words[3]))
            cell.insert(db.DCellInstArray(child.cell_index(), offset))
        elif words[0] == "expect":
            expected[words[1]] = float(words[2])
        elif words[0] == "exit":
            exit_code = int(words[1])
        else:
            raise ValueError(f"{case.name}: cannot read {line!r}")
    assert exit_code is not None, f"{case.name} gives no exit code"
    layout.write(str(path))
    return expected, exit_code


def run(python, *arguments):
    result = subprocess.run([python, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result, figures


# cases


@pytest.mark.parametrize("case", sorted(CASES.glob("*.txt")), ids=lambda path: path.stem)
def test_case(case, layers, python, tmp_path):
    gds = tmp_path / f"{case.stem}.gds"
    expected, exit_code = build(case, layers, gds)
    result, figures = run(python, gds)

    assert result.returncode == exit_code, result.stderr
    if exit_code == 2:
        assert figures == {}
        return
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.005), name
    assert figures["kit_rules.violations"] == sum(
        value for name, value in figures.items() if name.endswith(".violations") and name != "kit_rules.violations"
    )


def test_failing_row_is_reported(layers, python, tmp_path):
    gds = tmp_path / "pair_row.gds"
    build(CASES / "pair_row.txt", layers, gds)
    result, figures = run(python, gds)

    assert result.returncode == 1
    assert figures["lu_b.violations"] == 5
    assert figures["lu_b.far_um"] == pytest.approx(46.0, abs=0.005)
    assert figures["kit_rules.violations"] == 6
    assert "lu_b: (" in result.stderr


def test_every_rule_is_reported(layers, python, tmp_path):
    gds = tmp_path / "lu_near.gds"
    build(CASES / "lu_near.txt", layers, gds)
    _, figures = run(python, gds)

    metals = [f"m{number}" for number in range(1, 6)]
    rules = [f"space_wide_{metal}" for metal in metals] + [f"space_10um_{metal}" for metal in metals]
    for rule in rules + ["space_wide_tm2", "lu_b", "kit_rules"]:
        assert f"{rule}.violations" in figures


# cannot run


def test_missing_file(python, tmp_path):
    result, figures = run(python, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert figures == {}


def test_unknown_top_cell(layers, python, tmp_path):
    gds = tmp_path / "lu_near.gds"
    build(CASES / "lu_near.txt", layers, gds)
    result, figures = run(python, gds, "--top", "absent_cell")
    assert result.returncode == 2
    assert figures == {}


def test_two_top_cells_need_a_choice(layers, python, tmp_path):
    gds = tmp_path / "two_tops.gds"
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*layers["Metal1.drawing"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(gds))

    result, figures = run(python, gds)
    assert result.returncode == 2
    assert figures == {}

    result, figures = run(python, gds, "--top", "second")
    assert result.returncode == 0
    assert figures["kit_rules.violations"] == 0


def test_unreadable_file(python, tmp_path):
    gds = tmp_path / "text.gds"
    gds.write_text("not a layout\n")
    result, figures = run(python, gds)
    assert result.returncode == 2
    assert figures == {}


# layer table


def test_layers_match_kit():
    kit = kit_layers()
    for name, pair in runpy.run_path(str(SCRIPT))["LAYERS"].items():
        full = name if "." in name else name + ".drawing"
        assert kit[full] == pair, name
