import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def fresh_clone(tmp_path):
    """The committed and staged files of the work tree, without build/."""
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            target = tmp_path / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return tmp_path


def planned_commands(clone, target):
    result = subprocess.run(["make", "-n", target], cwd=clone, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make -n {target} failed:\n{result.stderr}")
    return result.stdout


def drawn_layouts():
    config = tomllib.loads((ROOT / "signoff/farspan.toml").read_text())
    return [cell["layout"] for cell in config.get("cell", []) if cell.get("layout")]


def test_every_simulated_layout_is_drawn_by_make_whole(tmp_path):
    layouts = drawn_layouts()
    assert layouts, "signoff/farspan.toml names no drawn cell"
    commands = planned_commands(fresh_clone(tmp_path), "whole")
    for gds in layouts:
        assert gds in commands, f"make whole in a fresh clone does not build {gds}"
    assert "build/rtl/whole.vvp" in commands


def test_a_missing_layout_rule_is_seen(tmp_path):
    clone = fresh_clone(tmp_path)
    makefile = clone / "Makefile"
    makefile.write_text(makefile.read_text().replace("whole: build/.setup rtl layout", "whole: build/.setup rtl"))
    commands = planned_commands(clone, "whole")
    assert not all(gds in commands for gds in drawn_layouts())
