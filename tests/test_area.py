import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import pytest

from farspan import area

CASE = Path(__file__).parent / "cases" / "area" / "blocks.spice"


def test_bodies_by_kind_with_copies_and_continuations():
    blocks = area.read_blocks(CASE)
    bodies = blocks["cell_a"].bodies
    assert bodies["transistor"] == pytest.approx(3 * 2 * 0.5 + 4 * 0.25)
    assert bodies["resistor"] == pytest.approx(14.1)
    assert bodies["capacitor"] == pytest.approx(200)
    assert blocks["top"].children == ["cell_a", "cell_a"]


def test_wires_are_left_out_and_instances_counted():
    blocks = area.read_blocks(CASE)
    rows = area.area_table(blocks, "top", {})
    name, count, bodies, total, basis = rows[0]
    assert (name, count) == ("cell_a", 2)
    assert total == pytest.approx(2 * (4.0 + 14.1 + 200))
    assert "estimate" in basis
    own = rows[-1]
    assert own[0] == "top (own devices)"
    assert own[3] == pytest.approx(0.15)


def test_a_drawn_block_takes_its_cell_area():
    blocks = area.read_blocks(CASE)
    rows = area.area_table(blocks, "top", {"cell_a": (10.0, 4.0)})
    assert rows[0][3] == pytest.approx(80.0)
    assert rows[0][4].startswith("drawn cell")


@pytest.mark.parametrize("line, message", [
    ("xbad a b VSS sky130_fd_pr__res_xhigh_po w=1 l=10", "no body rule"),
    ("xbad a b VSS VSS sky130_fd_pr__nfet_01v8 l=0.15", "has no w or l"),
    ("xbad a b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15", "not a plain number"),
    ("rbad a b 1k", "neither a kit device nor a block"),
])
def test_a_line_it_cannot_account_for_fails(tmp_path, line, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(CASE.read_text().replace(".ends cell_a", line + "\n.ends cell_a"))
    with pytest.raises(area.AreaError, match=message):
        area.read_blocks(netlist)


def test_a_missing_block_fails():
    blocks = area.read_blocks(CASE)
    del blocks["cell_a"]
    with pytest.raises(area.AreaError, match="no subcircuit cell_a"):
        area.area_table(blocks, "top", {})
