from pathlib import Path

import pytest

from farspan.agree_bench import ladder_segment, probed_core, transistor_results
from farspan.model_bench import ROOT, BenchError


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
    assert ladder_segment(netlist) == "x4"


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
