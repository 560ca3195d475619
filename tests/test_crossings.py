import pytest

from farspan import crossings


def write_run(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def write_table(root):
    (root / "spec" / "table.md").write_text("| Row | Status |\n")


def arguments(root, out, corners="hot,cold"):
    return ["--runs", str(root), "--benches", "loop", "--corners", corners,
            "--command", "signoff sim example", "--out", str(out)]


def test_figures_land_in_their_corner_columns(tmp_path):
    write_run(tmp_path, "loop", "hot", "noise line\npm_deg = 61.5\nugf_mhz = 1.5e+00\n")
    write_run(tmp_path, "loop", "cold", "pm_deg = 72.25\n")
    write_table(tmp_path)
    out = tmp_path / "figures.rst"

    crossings.main(arguments(tmp_path, out))

    lines = out.read_text().splitlines()
    pm = next(line for line in lines if line.startswith("pm_deg "))
    ugf = next(line for line in lines if line.startswith("ugf_mhz "))
    assert pm.split()[1:] == ["61.5", "72.25"]
    assert ugf.split()[1:] == ["1.5", "--"]
    assert "signoff sim example" in out.read_text()


def test_last_value_of_a_name_wins(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset = -0.5\ntitle = FarSpanRefDac\noffset = 0.25\n")
    assert crossings.read_figures(log) == {"offset": 0.25}


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "loop", "hot", "pm_deg = 61.5\n")
    write_table(tmp_path)
    with pytest.raises(SystemExit, match="missing run log"):
        crossings.main(arguments(tmp_path, tmp_path / "figures.rst"))


def test_log_without_figures_fails(tmp_path):
    write_run(tmp_path, "loop", "hot", "ngspice stopped\n")
    write_run(tmp_path, "loop", "cold", "pm_deg = 72.25\n")
    write_table(tmp_path)
    with pytest.raises(ValueError, match="no figures"):
        crossings.main(arguments(tmp_path, tmp_path / "figures.rst"))


def test_missing_row_table_fails(tmp_path):
    write_run(tmp_path, "loop", "hot", "pm_deg = 61.5\n")
    write_run(tmp_path, "loop", "cold", "pm_deg = 72.25\n")
    with pytest.raises(SystemExit, match="missing row table"):
        crossings.main(arguments(tmp_path, tmp_path / "figures.rst"))
