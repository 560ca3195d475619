from pathlib import Path

import pytest

from farspan.agree_bench import ladder_segment, probed_core, res_high_po, same_draw, transistor_results
from farspan.model_bench import ROOT, BenchError, simulated_views, views_note


def test_probed_core_keeps_the_instances_in_order(tmp_path):
    original = (ROOT / "spice/farspan_core.spice").read_text().splitlines()
    probed = probed_core(tmp_path / "core.spice").read_text().splitlines()
    names = [line.split()[0] for line in original if line[:1].lower() in "xrc" and line.strip()]
    assert [line.split()[0] for line in probed if line[:1].lower() in "xrc" and line.strip()] == names
    ladder = next(line for line in probed if line.startswith("xladder")).split()
    assert ladder[8:10] == ["probe_h0", "probe_l0"] and ladder[-3:-1] == ["probe_ht", "probe_lt"]
    assert ladder[1] == "LOUT"
    buffer = next(line for line in probed if line.startswith("xbuffer")).split()
    assert buffer[1:4] == ["probe_in", "INM", "VOUT"]


def test_first_ladder_segment_is_found(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt farspan_trim NODE\nX9 a b VSS sky130_fd_pr__res_high_po_5p73 l=10\n.ends\n"
                       ".subckt farspan_ladder OUT N8\nX3 s6 L6 VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15\n"
                       "X4 n6 n7 VSS sky130_fd_pr__res_high_po_5p73 l=175.3\n.ends\n")
    assert ladder_segment(netlist) == "x4.x0"


# a schematic resistor of the kit's own res_high_po holds its body at its own level
def test_late_resistor_of_a_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt farspan_comparator VIN\nxr2n VDD D2N VSS sky130_fd_pr__res_high_po w=0.69 l=637\n"
                       "xr3n VDD D3N VSS sky130_fd_pr__res_high_po w=0.69 l=637\n.ends\n")
    assert res_high_po(netlist, "farspan_comparator", "xr3n") == "xr3n"
    with pytest.raises(BenchError, match="no resistor xr4n in farspan_comparator"):
        res_high_po(netlist, "farspan_comparator", "xr4n")


def test_ladder_without_resistor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt farspan_ladder OUT N8\nX3 s6 L6 VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15\n.ends\n")
    with pytest.raises(BenchError, match="no res_high_po segment"):
        ladder_segment(netlist)


def test_transistor_run_without_a_figure_fails():
    figures = {f"dnl_bit{bit}_lsb": 0.1 for bit in (8, 9, 10, 11)}
    figures.update({f"trim_bit{bit}_steps": 0 for bit in (8, 9, 10)})
    with pytest.raises(BenchError, match="trim_bit11_steps"):
        transistor_results(figures)


def probe_figures(unit, late):
    return ({"unit_ohm_transistor": 10022.1, "late_ohm_transistor": 300112.5},
            {"unit_ohm_model": unit, "late_ohm_model": late})


def test_same_draw_passes():
    same_draw(*probe_figures(10022.1, 300112.5))


@pytest.mark.parametrize("unit, late, name", [(10005.6, 300112.5, "unit_ohm"), (10022.1, 300121.0, "late_ohm")])
def test_a_different_draw_fails(unit, late, name):
    with pytest.raises(BenchError, match=f"different mismatch: {name}"):
        same_draw(*probe_figures(unit, late))


def test_views_of_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench whole\n* farspan_ladder, extracted by Magic\n"
                       ".subckt farspan_ladder OUT N8\n.ends\n* farspan_bias\n.subckt farspan_bias IBIAS\n.ends\n")
    views = simulated_views(netlist)
    assert views == {"farspan_ladder": "extracted", "farspan_bias": "schematic"}
    assert views_note(views) == "extracted: farspan_ladder; schematic: farspan_bias"


@pytest.mark.parametrize("text, message", [
    (".subckt farspan_ladder OUT\n.ends\n", "no titled subcircuit"),
    ("* farspan_bias\n.subckt farspan_ladder OUT\n.ends\n", "has the title"),
])
def test_untitled_or_mistitled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError, match=message):
        simulated_views(netlist)
