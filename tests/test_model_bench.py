import shutil
from pathlib import Path

import numpy as np
import pytest

from farspan.model_bench import (ROOT, BenchError, clipped, deck_text, msb_codes, msb_dnl, parameter_names,
                                 read_figures, run_model, transfer, trim_probes, trim_switches,
                                 write_parameters, write_results)

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def icarus():
    """The model runs in Icarus Verilog; without it these tests fail rather than skip."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog and vvp) is not installed")


needs_icarus = pytest.mark.usefixtures("icarus")


def preset_values():
    values = {}
    for line in (CASES / "model_preset.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


# Worked by hand: bit 8 is 0.4 LSB light, so with the 0.25 LSB half cell the search keeps +1 step;
# each higher bit then meets the corrected lower bits (+0.6, -1.8 and +1.2 LSB off), which gives
# -1, +4 and -2 steps and leaves 0.1, 0.1, 0.2 and 0.2 LSB at the four transitions.
@needs_icarus
def test_preset_errors_give_known_trims_and_dnl(tmp_path):
    levels, trims = run_model(CASES / "model_preset.txt", tmp_path)
    assert list(trims) == [1, -1, 4, -2]
    _, _, dnl = transfer(levels[:, 0].astype(int), levels[:, 1])
    worst, per_bit, ok = msb_dnl(dnl, trims)
    assert per_bit == pytest.approx([0.1, 0.1, 0.2, 0.2], abs=2e-3)
    assert worst == pytest.approx(0.2, abs=2e-3) and ok
    # two negative trims, so every transition lies 16 codes higher, the uncalibrated one too
    assert msb_codes(trims) == (272, 528, 1040, 2064)
    assert dnl[2048] == pytest.approx(0.0, abs=2e-3)
    _, _, uncal_dnl = transfer(levels[:, 0].astype(int), levels[:, 3])
    assert uncal_dnl[2064] == pytest.approx(2.0 - (-0.4 + 0.7 - 1.5), abs=2e-3)


@needs_icarus
@pytest.mark.parametrize("case, message", [
    ("model_truncated.txt", "parameter trim10_cell8_a is missing"),
    ("model_garbled.txt", "model_garbled.txt:19: expected 'name value', got 'ladder_zout_ohm 5k'"),
    ("model_unknown.txt", "unknown parameter ladder_weight_12"),
])
def test_bad_parameter_file_stops_the_model(tmp_path, case, message):
    with pytest.raises(BenchError, match=message):
        run_model(CASES / case, tmp_path)


@needs_icarus
def test_forced_trims_replace_the_search(tmp_path):
    levels, _ = run_model(CASES / "model_preset.txt", tmp_path, force_trims=[0, 0, 0, 0])
    assert np.array_equal(levels[:, 1], levels[:, 3])


def test_missing_block_parameter_fails(tmp_path):
    values = preset_values()
    del values["trim9_half_a"]
    with pytest.raises(BenchError, match="no value for trim9_half_a"):
        write_parameters(tmp_path / "parameters.txt", values)


def test_complete_parameters_are_written_in_table_order(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, preset_values())
    names = [line.split()[0] for line in path.read_text().splitlines()]
    assert names == parameter_names()


def test_failed_measure_fails():
    with pytest.raises(BenchError, match="judge1p .* failed!"):
        read_figures((CASES / "spice_failed_measure.log").read_text(), "spice_failed_measure.log")


def test_transient_operating_point_fails():
    with pytest.raises(BenchError, match="Transient op started"):
        read_figures((CASES / "spice_transient_op.log").read_text(), "spice_transient_op.log")


def test_figure_without_value_is_missing(tmp_path):
    figures = read_figures((CASES / "spice_no_value.log").read_text(), "spice_no_value.log")
    assert "trim11_cell1_a" not in figures and figures["trim11_cell2_a"] == pytest.approx(2.28618e-8)
    values = preset_values()
    del values["trim11_cell1_a"]
    values.update(figures)
    with pytest.raises(BenchError, match="trim11_cell1_a"):
        write_parameters(tmp_path / "parameters.txt", values)


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a number"):
        read_figures("ladder_zout_ohm = 5k\n", "log")
    with pytest.raises(BenchError, match="not finite"):
        read_figures("ladder_zout_ohm = nan\n", "log")


@pytest.mark.parametrize("values, worst, ok", [
    ([0.1, -0.3, 0.2, 0.25], -0.3, True),
    ([-0.1, 0.3, -0.2, -0.25], 0.3, True),
    ([0.5, -0.2, 0.0, 0.1], 0.5, True),
    ([0.1, 0.2, -0.51, 0.3], -0.51, False),
])
def test_msb_dnl_signed_worst(values, worst, ok):
    dnl = np.zeros(4096)
    dnl[[256, 512, 1024, 2048]] = values
    found, per_bit, within = msb_dnl(dnl, [0, 1, 15, 3])
    assert found == worst and within == ok
    assert list(per_bit) == values


@pytest.mark.parametrize("trims, shift", [([0, 1, 15, 3], 0), ([-1, 0, 2, 5], 8), ([0, -16, 3, -2], 16),
                                          ([-1, -2, -5, -7], 32)])
def test_msb_codes_move_8_codes_for_each_negative_trim(trims, shift):
    assert msb_codes(trims) == (256 + shift, 512 + shift, 1024 + shift, 2048 + shift)
    dnl = np.zeros(4096)
    dnl[[256 + shift, 512 + shift, 1024 + shift, 2048 + shift]] = [0.1, -0.2, 0.3, -0.4]
    assert msb_dnl(dnl, trims)[0] == -0.4


def test_clipped_counts_both_ends():
    assert clipped([-16, 0, 15, 14]) == 2
    assert clipped([-15, 0, 1, 14]) == 0


# The INL figures span codes 256 to 4095: a large error at code 10 stays out of them, while an
# error of the same size at code 300 is found with its sign.
@pytest.mark.parametrize("code, expected", [(10, 0.0), (300, -3.0)])
def test_inl_figures_start_at_code_256(tmp_path, code, expected):
    lsb = 1.0 / 4096
    codes = np.arange(4096)
    line = codes * lsb
    bent = line.copy()
    bent[code] -= 3.0 * lsb
    levels = np.column_stack([codes, bent, bent / 2, bent])
    results = write_results(tmp_path, levels, [0, 0, 0, 0])
    for name in ("inl_1v0", "inl_0v5", "inl_uncal"):
        assert results[name] == pytest.approx(expected, abs=1e-9)


TRIM_NETLIST = """.subckt farspan_trim NODE IREF D1 D2 D4 D8 D16 DH VDD VSS
X0 tail16 IREF mid16 VDD sky130_fd_pr__pfet_01v8 w=2 l=4
X9 NODE node_gate16 tail16 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X15 tail8 node_gate8 NODE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X16 node_gate8 D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X20 VSS vss_gate8 tail8 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X21 NODE node_gate8 tail8 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X30 NODE node_gate4 tail4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X31 NODE node_gate2 tail2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X32 tail1 node_gate1 NODE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
X33 NODE node_gateh tailh VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
Cw54 NODE node_gate2 1.2708e-16
.ends
.subckt farspan_ladder OUT
X1 NODE node_gate1 a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends
"""


# the switches into NODE, whichever side an extracted device calls its drain; the steering switch
# to VSS, the inverter, a capacitor and a device of another cell stay out
def test_trim_switches_found_on_either_side(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(TRIM_NETLIST)
    switches = trim_switches(netlist)
    assert switches == {"cell1": ["x32"], "cell2": ["x31"], "cell4": ["x30"], "cell8": ["x15", "x21"],
                        "cell16": ["x9"], "half": ["x33"]}
    lines = trim_probes(switches, "xcore.xtrim{node}", "on")
    assert ("let current = @m.xcore.xtrim8.x15.msky130_fd_pr__pfet_01v8[id] + "
            "@m.xcore.xtrim8.x21.msky130_fd_pr__pfet_01v8[id]") in lines
    assert 'echo "trim11_half_a = $&current"' in lines and len(lines) == 4 * 6 * 2
    off = trim_probes(switches, "xt{node}", "off")
    assert len(off) == 8 and off[1] == 'echo "trim8_off_a = $&current"' and off[0].count("[id]") == 7


@pytest.mark.parametrize("text, message", [
    (TRIM_NETLIST.replace("X33 NODE node_gateh", "X33 VSS node_gateh"), "no switch into NODE for trim half"),
    (TRIM_NETLIST.split(".subckt farspan_ladder")[0].replace("farspan_trim", "farspan_bias"), "no farspan_trim"),
])
def test_trim_without_its_switches_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError, match=message):
        trim_switches(netlist)


def test_deck_includes_resolved(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    text = deck_text("benches/whole.sp", "header.spice", "cells.spice")
    includes = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes[:2] == ["header.spice", "cells.spice"]
    assert str(ROOT / "spice/farspan_core.spice") in includes
    assert "/kits/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in includes


def test_deck_include_with_unset_variable_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match=r"\$PDK_ROOT/sky130A.* not set"):
        deck_text("benches/whole.sp", "header.spice", "cells.spice")
