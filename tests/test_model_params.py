import numpy as np
import pytest

from achtic import model

BASE = 32


def law(code, t0=30.0, k=1000.0):
    return t0 + k / (BASE + code)


def table(codes=(0, 8, 16, 24, 31)):
    values = {"dac_base_units": BASE, "table_codes": len(codes), "sample_offset_rise_ps": -50.0,
              "sample_offset_fall_ps": -48.0, "clock_in_ps": 670.0, "launch_stages": 4.5}
    for index, code in enumerate(codes):
        values[f"table_code_{index}"] = code
        values[f"stage_rise_ps_{index}"] = law(code)
        values[f"stage_fall_ps_{index}"] = law(code, t0=34.0)
    for leaf in range(model.LEAVES):
        values[f"leaf_start_ps_{leaf}"] = 575.0 + leaf
        values[f"leaf_stop_ps_{leaf}"] = 575.0 - leaf
    return values


def test_interpolation_follows_the_starved_law():
    values = table()
    for code in (3, 12, 20, 30):
        assert model.stage_delay(values, code, True) == pytest.approx(law(code), rel=1e-12)
        assert model.stage_delay(values, code, False) == pytest.approx(law(code, t0=34.0), rel=1e-12)
    assert model.mean_stage(values, 12) == pytest.approx(law(12) + 2.0)


def test_interpolation_is_not_linear_in_code():
    values = table()
    linear = (law(8) + law(16)) / 2
    assert model.stage_delay(values, 12, True) < linear - 0.1


def test_code_outside_the_table_fails():
    with pytest.raises(model.ModelError):
        model.stage_delay(table(), 32, True)


def test_falling_table_codes_fail():
    values = table()
    values["table_code_1"], values["table_code_2"] = 16, 8
    with pytest.raises(model.ModelError):
        model.stage_delay(values, 12, True)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, table(), "test table")
    assert path.read_text().startswith("# test table\n")
    read = model.read_parameters(path)
    assert read["stage_rise_ps_2"] == pytest.approx(law(16), rel=1e-5)
    assert read["leaf_stop_ps_7"] == pytest.approx(568.0)


def test_missing_parameter_fails(tmp_path):
    values = table()
    del values["leaf_start_ps_3"]
    with pytest.raises(model.ModelError, match="leaf_start_ps_3"):
        model.write_parameters(tmp_path / "params.txt", values, "short")
    path = tmp_path / "short.txt"
    model.write_parameters(path, table(), "whole")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("clock_in")))
    with pytest.raises(model.ModelError, match="clock_in_ps"):
        model.read_parameters(path)


def test_garbled_parameter_fails(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, table(), "whole")
    path.write_text(path.read_text().replace("clock_in_ps 670", "clock_in_ps 6x0"))
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_parameters(path)
    path.write_text("clock_in_ps\n")
    with pytest.raises(model.ModelError, match="name value"):
        model.read_parameters(path)


def test_histogram_linearity_known_answer():
    dnl, inl = model.histogram_linearity([100, 100, 200, 100])
    assert dnl == pytest.approx([-0.2, -0.2, 0.6, -0.2])
    assert inl == pytest.approx([0.0, -0.2, -0.4, 0.2, 0.0])


def test_histogram_linearity_uniform():
    dnl, inl = model.histogram_linearity([3125] * 32)
    assert np.abs(dnl).max() == 0
    assert np.abs(inl).max() == 0


def test_histogram_linearity_both_orders():
    wide_first, _ = model.histogram_linearity([150, 50, 100, 100])
    wide_last, _ = model.histogram_linearity([100, 100, 50, 150])
    assert wide_first[0] == pytest.approx(0.5) and wide_last[3] == pytest.approx(0.5)
    assert wide_first[1] == pytest.approx(-0.5) and wide_last[2] == pytest.approx(-0.5)


@pytest.mark.parametrize("counts", [[100, 0, 100], [100, -1, 100], [100, 1.5, 100], [100, 100], [100, np.nan, 100]])
def test_bad_histograms_fail(counts):
    with pytest.raises(ValueError):
        model.histogram_linearity(counts)


def test_read_histogram_and_interior(tmp_path):
    path = tmp_path / "density.txt"
    counts = [0, 0, 40] + [100] * 32 + [60, 0, 0, 0, 0]
    path.write_text("".join(f"{tap} {count}\n" for tap, count in enumerate(counts)))
    hits = model.read_histogram(path)
    assert hits == counts
    assert model.interior(hits) == [100] * 32


@pytest.mark.parametrize("text", ["3 100\n3 100\n", "3 1e2\n", "41 100\n", "3 100 7\n", "3\n", "", "3 -4\n"])
def test_garbled_histograms_fail(tmp_path, text):
    path = tmp_path / "density.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_histogram(path)


def test_missing_histogram_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_histogram(tmp_path / "none.txt")


def test_narrow_window_fails():
    with pytest.raises(ValueError, match="codes inside"):
        model.interior([0, 50] + [100] * 20 + [50] + [0] * 17)
