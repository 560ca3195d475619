"""Agree bench: one mismatch draw on transistors and in the model, compared at the MSB transitions."""

import re
import sys

import numpy as np

from farspan.model_bench import (ROOT, VREF, BenchError, msb_codes, msb_dnl, run_model, signoff_run,
                                 simulate, simulated_views, subckt_lines, transfer, trim_probes, trim_switches, views_note,
                                 write_parameters)

BITS = (8, 9, 10, 11)
# the nodes whose .nodeset spares the buffer's loop its gmin stepping in the whole circuit
SETTLED_NODES = r"vout|xcore\.(inm|ibuf|icmp|rt)|xcore\.(xbuffer|xbias|xfeedback)\.[a-z0-9_]+"
RESISTOR = re.compile(r"^(x\S+)\s+.*\b(sky130_fd_pr__res_high_po\w*)", re.IGNORECASE)
# a resistor late in the expansion order, in the comparator, which comes last in farspan_core
LATE_RESISTOR = ("farspan_comparator", "xcomparator", "xr3n")
# the same draw gives the same resistance to every printed digit
SAME_DRAW = 1e-6


def res_high_po(netlist, cell, name=None):
    """Path inside the cell to the kit's res_high_po body of a resistor, lower case as ngspice has it:
    the first one, or the one named. A width-bound model (res_high_po_5p73, as an extraction gives)
    holds the body one level down."""
    for line in subckt_lines(netlist, cell) or []:
        words = line.split()
        if (match := RESISTOR.match(line)) and (name is None or words[0].lower() == name):
            device, model = words[0].lower(), match.group(2).lower()
            return device if model == "sky130_fd_pr__res_high_po" else f"{device}.x0"
    what = f"resistor {name}" if name else "res_high_po segment"
    raise BenchError(f"{netlist} holds no {what} in {cell}")


def ladder_segment(netlist):
    """Path to the body of the first res_high_po segment in the ladder."""
    return res_high_po(netlist, "farspan_ladder")


def resistor_probe(path, figure):
    """Control lines that print a res_high_po body's resistance, head and body, under the figure's name."""
    return [f"let segment = @r.{path}.rbody[resistance] + @r.{path}.rhead[resistance]",
            f'echo "{figure} = $&segment"']


def probes(segment, late, side):
    """The ladder segment and the late resistor, printed under names that end in the netlist's side."""
    return (resistor_probe(f"xcore.xladder.{segment}", f"unit_ohm_{side}")
            + resistor_probe(f"xcore.{LATE_RESISTOR[1]}.{late}", f"late_ohm_{side}"))


def same_draw(transistor, model):
    """Fails unless both netlists gave each probed resistor the same value."""
    for name in ("unit_ohm", "late_ohm"):
        ours, theirs = model[f"{name}_model"], transistor[f"{name}_transistor"]
        if abs(ours - theirs) > SAME_DRAW * abs(theirs):
            raise BenchError(f"the two netlists drew different mismatch: {name} {theirs:.6f} on transistors, "
                             f"{ours:.6f} for the model")


def probed_core(path):
    """farspan_core with its instances in the same order, the ladder's gates and the buffer's input
    moved to probe nets. Only node names change, so the mismatch draw is the same."""
    text = (ROOT / "spice/farspan_core.spice").read_text()
    lines = text.splitlines()
    ladder = [i for i, line in enumerate(lines) if line.split()[:1] == ["xladder"]]
    buffer = [i for i, line in enumerate(lines) if line.split()[:1] == ["xbuffer"]]
    if len(ladder) != 1 or len(buffer) != 1:
        raise BenchError("farspan_core must hold one xladder and one xbuffer line")
    words = lines[ladder[0]].split()
    gates = words[8:-1]
    if len(gates) != 26:
        raise BenchError(f"xladder has {len(gates)} gate nets, not 26")
    words[8:-1] = [f"probe_{gate.lower()}" for gate in gates]
    lines[ladder[0]] = " ".join(words)
    words = lines[buffer[0]].split()
    words[1] = "probe_in"
    lines[buffer[0]] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    return path


def transistor_results(figures):
    """DNL at the four transitions and the trim codes of the whole bench's log."""
    try:
        dnl = [figures[f"dnl_bit{bit}_lsb"] for bit in BITS]
        trims = [int(figures[f"trim_bit{bit}_steps"]) for bit in BITS]
    except KeyError as missing:
        raise BenchError(f"the transistor run printed no {missing.args[0]}") from None
    return np.array(dnl), np.array(trims)


def main():
    run_dir, header, netlist = signoff_run()
    segment = ladder_segment(netlist)
    late = res_high_po(netlist, LATE_RESISTOR[0], LATE_RESISTOR[2])

    # transistors: the whole bench's deck, calibration included
    whole = simulate("benches/whole.sp", run_dir, header, netlist, extra=probes(segment, late, "transistor"))
    transistor_dnl, transistor_trims = transistor_results(whole)

    # model inputs from the same instances, with the logic from sources
    core = probed_core(run_dir / "farspan_core_probed.spice")
    switches = trim_switches(netlist)
    inputs = simulate("benches/agree_model.sp", run_dir, header, netlist, settle=True,
                      extra=probes(segment, late, "model"),
                      includes={"../spice/farspan_core.spice": core}, nodes=SETTLED_NODES,
                      inserts={"* off currents": trim_probes(switches, "xcore.xtrim{node}", "off"),
                               "* cell currents": trim_probes(switches, "xcore.xtrim{node}", "on")})
    same_draw(whole, inputs)
    values = dict(inputs, vref_v=VREF, comparator_static_v=0.0, comparator_noise_v=0.0, seed=0)
    parameters = run_dir / "model_parameters.txt"
    write_parameters(parameters, values)

    # the model at the transistor run's trim codes, then with its own search
    forced_dir, own_dir = run_dir / "forced", run_dir / "own"
    forced_dir.mkdir(exist_ok=True)
    own_dir.mkdir(exist_ok=True)
    levels, _ = run_model(parameters, forced_dir, force_trims=transistor_trims)
    _, _, dnl = transfer(levels[:, 0].astype(int), levels[:, 1])
    _, model_dnl, _ = msb_dnl(dnl, transistor_trims)
    _, own_trims = run_model(parameters, own_dir)

    difference = model_dnl - transistor_dnl
    for name in ("unit_ohm", "late_ohm"):
        print(f"{name}_transistor = {whole[name + '_transistor']:.6f}")
        print(f"{name}_model = {inputs[name + '_model']:.6f}")
    print(f"note: unit_ohm is ladder resistor {segment} and late_ohm is comparator resistor {late}, one segment "
          "each, head and body")
    for code, ours, theirs in zip(msb_codes(transistor_trims), model_dnl, transistor_dnl):
        print(f"dnl_code{code}_model_lsb = {ours:.4f}")
        print(f"dnl_code{code}_transistor_lsb = {theirs:.4f}")
    for bit, ours, theirs in zip(BITS, own_trims, transistor_trims):
        print(f"trim_bit{bit}_model_steps = {ours}")
        print(f"trim_bit{bit}_transistor_steps = {theirs}")
    print(f"dnl_diff_lsb = {np.max(np.abs(difference)):.4f}")
    print(f"trim_code_diff = {int(np.max(np.abs(own_trims - transistor_trims)))}")
    print(f"note: transistor figures from the whole circuit, {views_note(simulated_views(netlist))}; the model "
          "runs noiseless with an ideal comparator, at the transistor run's trim codes")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"agree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
