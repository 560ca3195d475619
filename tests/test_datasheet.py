import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import pytest

from farspan import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"


def copy_case(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASE, target)
    return target


def generate(case, out, runs=None):
    runs = runs or [("example.toml", "run", "signoff run example")]
    argv = ["--pending", str(case / "pending"), "--root", str(case), "--out", str(out)]
    for config, folder, command in runs:
        argv += ["--run", str(case / config), str(case / folder), command]
    return datasheet.main(argv)


def rows_of(text):
    """{row name: its cells} from the list-tables of the output."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = line[len("   * - "):].strip("`")
            rows[current] = []
        elif line.startswith("     -") and current is not None:
            rows[current].append(line[len("     -"):].strip())
    return rows


@pytest.fixture
def table(tmp_path):
    out = tmp_path / "table.rst"
    assert generate(CASE, out) == 0
    return rows_of(out.read_text())


def test_nominal_figures_land_in_their_corner_columns(table):
    about, unit, limit, tt, ss_cold, ff_hot, source, status = table["noise"]
    assert (unit, limit) == ("uV", "at most 50")
    assert (tt, ss_cold, ff_hot) == ("13.1", "11.6", "14.7")
    assert (source, status) == ("extracted layout", "met")


def test_two_samples_are_listed_with_their_signs(table):
    cells = table["function"]
    assert cells[2] == "within \N{PLUS-MINUS SIGN}1"
    assert cells[3] == "\N{MINUS SIGN}0.225, \N{MINUS SIGN}0.180"
    assert cells[5] == "\N{MINUS SIGN}0.227, +0.342"


def test_many_samples_are_given_as_their_range(table):
    cells = table["inl_model"]
    assert cells[3] == "\N{MINUS SIGN}0.520 to +0.640 (5 samples)"
    assert cells[4:6] == ["", ""]
    assert cells[6] == "model"


def test_mean_rows_missed_rows_and_pending(table):
    assert table["yield"][3] == "0.750 (mean of 4)"
    assert table["yield"][-1] == "missed, pending"
    assert table["decision_noise"][-1] == "missed, pending"
    assert table["decision_noise"][-2] == "schematic"
    assert table["pm_cal"][-1] == "met"


def test_rows_without_a_limit_go_to_the_second_table(tmp_path):
    out = tmp_path / "table.rst"
    assert generate(CASE, out) == 0
    text = out.read_text()
    first, second = text.split(".. list-table:: Rows reported without a limit")
    assert "``offset``" in second and "``offset``" not in first
    assert "``noise``" in first
    assert "``signoff run example``" in text
    offset = rows_of(second)["offset"]
    assert offset[2:4] == ["none", "3.100, 4.400"]
    assert offset[-1] == "reported"
    assert rows_of(second)["gain_error"][3] == "\N{MINUS SIGN}0.147, +0.050"


def test_missing_values_file_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "run" / "spec" / "values.csv").unlink()
    assert generate(case, tmp_path / "table.rst") == 1
    assert "missing values file" in capsys.readouterr().err
    assert not (tmp_path / "table.rst").exists()


def test_missing_row_table_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "run" / "spec" / "table.md").unlink()
    assert generate(case, tmp_path / "table.rst") == 1
    assert "missing row table" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("noise,tt,13.1O,uV,schematic", "is not a number"),
    ("noise,tt,nan,uV,schematic", "not a finite number"),
    ("noise,tt,13.1,uV", "expected 5 fields"),
    ("noise,tt,13.1,mV,schematic", "unit"),
    ("noise,hot corner,13.1,uV,schematic", "can't read the corner"),
    ("noise,ss_hot,13.1,uV,schematic", "can't read the corner"),
    ("settle,tt,0.4,us,schematic", "not in the configuration"),
    ("function,tt sample 1,0.1,LSB,schematic", "a second value"),
])
def test_unparsed_values_line_fails(tmp_path, capsys, line, message):
    case = copy_case(tmp_path)
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    assert generate(case, tmp_path / "table.rst") == 1
    assert message in capsys.readouterr().err


def test_garbled_header_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("row,where,value", "row,value,where", 1))
    assert generate(case, tmp_path / "table.rst") == 1
    assert "header" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("| met on the schematic |\n| Output noise", "| passed |\n| Output noise", "can't read the status"),
    ("| Output noise 10 Hz", "| Output hum 10 Hz", "no row of the configuration"),
    ("| 14.7 | uV | ff_hot |", "| 14.7 | uV |", "cells"),
])
def test_unparsed_table_line_fails(tmp_path, capsys, old, new, message):
    case = copy_case(tmp_path)
    table_md = case / "run" / "spec" / "table.md"
    text = table_md.read_text()
    assert old in text
    table_md.write_text(text.replace(old, new, 1))
    assert generate(case, tmp_path / "table.rst") == 1
    assert message in capsys.readouterr().err


def test_bench_without_a_known_source_fails(tmp_path, capsys):
    case = copy_case(tmp_path)
    config = case / "example.toml"
    config.write_text(config.read_text().replace("loop.pm_cal_deg", "probe.pm_cal_deg"))
    assert generate(case, tmp_path / "table.rst") == 1
    assert "no source known" in capsys.readouterr().err


def test_row_reported_by_two_runs_fails(tmp_path, capsys):
    runs = [("example.toml", "run", "first"), ("example.toml", "run", "second")]
    assert generate(CASE, tmp_path / "table.rst", runs) == 1
    assert "reported by two runs" in capsys.readouterr().err


def test_rows_of_a_second_configuration_carry_its_name(tmp_path):
    case = copy_case(tmp_path)
    shutil.copy(case / "example.toml", case / "other.toml")
    runs = [("example.toml", "run", "first"), ("other.toml", "run", "second")]
    out = tmp_path / "table.rst"
    assert generate(case, out, runs) == 0
    table = rows_of(out.read_text())
    assert "noise" in table and "other:noise" in table
    # the pending rows are keyed by the first configuration's name only
    assert table["other:decision_noise"][-1] == "missed"


def test_drawn_area_holds_at_every_corner(tmp_path):
    out = tmp_path / "table.rst"
    assert generate(CASE, out) == 0
    second = out.read_text().split(".. list-table:: Rows reported without a limit")[1]
    area = rows_of(second)["ladder_area"]
    assert area[3] == area[4] == area[5]
    assert area[3].replace(",", "").startswith("16376")
