import subprocess
from pathlib import Path

import numpy as np
import pytest

from farspan.model_bench import write_parameters

ROOT = Path(__file__).resolve().parents[1]
R = 5000.0
VREF = 0.5
LOW, HIGH = 0.03125, 0.4998779296875


def nominal(**changes):
    values = {"vref_v": VREF, "ladder_offset_v": 0.0, "ladder_zout_ohm": R, "ladder_weight_t": 1 / 4096,
              "ladder_rail_ref_ohm": 0.0, "ladder_rail_gnd_ohm": 0.0, "buffer_in_low_v": LOW,
              "buffer_in_high_v": HIGH, "comparator_static_v": 0.0, "comparator_noise_v": 0.0, "seed": 1}
    values.update({f"ladder_weight_{k}": 2 ** k / 4096 for k in range(12)})
    values.update({f"ladder_ratio_{k}": 0.5 for k in (8, 9, 10)})
    for node in (8, 9, 10, 11):
        values[f"trim{node}_off_a"] = 0.0
        values[f"trim{node}_half_a"] = 0.0
        values.update({f"trim{node}_cell{cell}_a": 0.0 for cell in (1, 2, 4, 8, 16)})
    for gain, value in (("g2", 2.0), ("g1", 1.0)):
        values.update({f"buffer_{gain}_offset_v": 0.0, f"buffer_{gain}_gain": value})
        values.update({f"buffer_{gain}_dev{i}_v": 0.0 for i in (1, 2, 3)})
    values.update(changes)
    return values


def probe(tmp_path, values, commands):
    parameters, stimulus, binary = tmp_path / "parameters.txt", tmp_path / "stimulus.txt", tmp_path / "probe.vvp"
    write_parameters(parameters, values)
    stimulus.write_text("\n".join(commands) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/analog_probe.sv"),
                    str(ROOT / "model/farspan_analog.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+stimulus={stimulus}"],
                            capture_output=True, text=True, check=True)
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if "=" in line]


def nodal(code, term, rail_ref=0.0, rail_gnd=0.0, currents=None):
    """Node voltages of the ladder with its rails, solved from the conductance matrix.

    Unknowns: nodes 0 to 11, the legs' VREF side (12) and their VREFN side (13). currents maps a
    node to the current injected into it.
    """
    size = 14
    g = np.zeros((size, size))
    rhs = np.zeros(size)

    def resistor(a, b, ohm):
        g[a, a] += 1 / ohm
        g[b, b] += 1 / ohm
        g[a, b] -= 1 / ohm
        g[b, a] -= 1 / ohm

    for k in range(12):
        resistor(k, 12 if code >> k & 1 else 13, 2 * R)
        if k < 11:
            resistor(k, k + 1, R)
    resistor(0, 12 if term else 13, 2 * R)
    # rails to the pins, a zero rail as a tiny resistance
    g[12, 12] += 1 / max(rail_ref, 1e-9)
    rhs[12] += VREF / max(rail_ref, 1e-9)
    g[13, 13] += 1 / max(rail_gnd, 1e-9)
    for node, current in (currents or {}).items():
        rhs[node] += current
    return np.linalg.solve(g, rhs)


CODES = [(0x555, 1), (0xAAA, 0), (2730, 1), (1365, 0), (4094, 1), (2048, 0), (0x0F3, 1), (3, 0)]


# Both rails and the cross terms between the low and high halves of the code carry current here, so
# a wrong sign of the rail term or a lost factor of the cross admittance moves the output by tens of
# microvolts against a tolerance of a nanovolt.
def test_ladder_with_rails_against_a_nodal_solve(tmp_path):
    values = nominal(ladder_rail_ref_ohm=4.0, ladder_rail_gnd_ohm=2.5)
    commands = [f"set {code} {term} 0 0 0 0 0" for code, term in CODES]
    found = probe(tmp_path, values, commands)
    expected = [nodal(code, term, 4.0, 2.5)[11] for code, term in CODES]
    ideal = [nodal(code, term)[11] for code, term in CODES]
    assert found == pytest.approx(expected, abs=1e-9)
    assert min(abs(a - b) for a, b in zip(expected, ideal)) > 1e-5


# trim currents at N8 to N11 through the nodes' transimpedances, one cell of each trim on
def test_trim_currents_against_a_nodal_solve(tmp_path):
    cells = {8: 0.8e-6, 9: 0.4e-6, 10: 0.2e-6, 11: 0.1e-6}
    values = nominal(**{f"trim{node}_cell4_a": current for node, current in cells.items()})
    codes = [(1365, 0), (4095, 1)]
    commands = [f"set {code} {term} 4 4 4 4 0" for code, term in codes]
    found = probe(tmp_path, values, commands)
    expected = [nodal(code, term, currents=cells)[11] for code, term in codes]
    assert found == pytest.approx(expected, abs=1e-9)


# Chord plus a deviation that is linear between quarter points of the input range, zero at its
# ends and outside it; the knots have both signs, so a slope of the wrong sign shows.
def test_buffer_with_offset_and_knots(tmp_path):
    knots = [0.0, 0.4e-3, -0.7e-3, 0.25e-3, 0.0]
    values = nominal(buffer_g2_offset_v=3e-3, buffer_g2_gain=2.002, buffer_g2_dev1_v=knots[1],
                     buffer_g2_dev2_v=knots[2], buffer_g2_dev3_v=knots[3])
    codes = [100, 300, 777, 1200, 1800, 2300, 2900, 3333, 3900, 4095]
    found = probe(tmp_path, values, [f"set {code} 0 0 0 0 0 1" for code in codes])
    vin = np.array([nodal(code, 0)[11] for code in codes])
    position = 4 * (vin - LOW) / (HIGH - LOW)
    deviation = np.where((position >= 0) & (position <= 4), np.interp(position, range(5), knots), 0.0)
    assert found == pytest.approx(3e-3 + 2.002 * vin + deviation, abs=1e-9)
    assert np.ptp(deviation) > 5e-4


# A positive static error means the output must rise by more than it, after the auto-zero, before
# DEC goes high; one LSB at gain 2 is 244 uV.
@pytest.mark.parametrize("static, step, dec", [(0.6, 1, 1), (1.4, 1, 0), (-0.6, -1, 0), (-1.4, -1, 1)])
def test_static_error_sign(tmp_path, static, step, dec):
    lsb = 2 * VREF / 4096
    values = nominal(comparator_static_v=static * lsb)
    code = 2000
    found = probe(tmp_path, values, [f"set {code} 0 0 0 0 0 1", "az 1", "az 0",
                                     f"set {code + step} 0 0 0 0 0 1", "strobe"])
    assert found[-1] == dec
