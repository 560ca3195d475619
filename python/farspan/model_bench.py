"""Model bench: block runs at one corner and mismatch sample, then the real-number model."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from farspan.linearity import linearity

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCES = ["model/farspan_model.sv", "model/farspan_analog.sv", "rtl/farspan_sequencer.sv"]
MSB_CODES = (256, 512, 1024, 2048)
TRIM_ENDS = (-16, 15)
VREF = 0.5
LSB_1V0 = 1.0 / 4096

# ngspice set-up of the sign-off runs; the compatibility mode must be set before the deck is read
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NODE_VOLTAGE = re.compile(r"^\s*([a-z_][a-z0-9_.]*)\s*=\s*(\S+)\s*$")
# ngspice reports a failed measure or a bad line this way, and a failed measure keeps an old value.
# An operating point found only by the transient fallback is refused too. A failed gmin stepping
# that source stepping then finishes is not an error.
SPICE_FAILURE = re.compile(r"^\s*error\b|failed!|\bno such (vector|variable)\b|transient op", re.IGNORECASE)


class BenchError(RuntimeError):
    """A block run or the model did not give what the bench needs."""


def parameter_names():
    """Every parameter of farspan_analog, in the order of its parameter table."""
    names = ["vref_v", "ladder_offset_v"]
    names += [f"ladder_weight_{k}" for k in range(12)] + ["ladder_weight_t"]
    names += ["ladder_rail_ref_ohm", "ladder_rail_gnd_ohm"]
    names += ["ladder_zout_ohm"] + [f"ladder_ratio_{k}" for k in (8, 9, 10)]
    for node in (8, 9, 10, 11):
        names.append(f"trim{node}_off_a")
        names += [f"trim{node}_cell{cell}_a" for cell in (1, 2, 4, 8, 16)]
        names.append(f"trim{node}_half_a")
    names += ["buffer_in_low_v", "buffer_in_high_v"]
    for gain in ("g2", "g1"):
        names += [f"buffer_{gain}_offset_v", f"buffer_{gain}_gain"] + [f"buffer_{gain}_dev{i}_v" for i in (1, 2, 3)]
    names += ["comparator_static_v", "comparator_noise_v", "seed"]
    return names


def read_figures(text, source):
    """name = value lines of an ngspice log; a name printed twice with two values is an error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if SPICE_FAILURE.search(line):
            raise BenchError(f"{source}:{number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{source}:{number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}:{number}: {name} is not finite: {word!r}")
        if name in figures and figures[name] != value:
            raise BenchError(f"{source}:{number}: {name} printed twice with different values")
        figures[name] = value
    return figures


def run_deck(text, path):
    """Writes and runs one deck in its folder; returns the log's text."""
    path.write_text(text)
    log = path.with_suffix(".log")
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {path} (log {log})")
    return log.read_text()


def operating_point(text, nodes=None):
    """.nodeset lines of the node voltages that an 'op' and 'print all' run printed.

    nodes, a regular expression, keeps only the nodes that it matches in full.
    """
    settings = []
    for line in text.splitlines():
        match = NODE_VOLTAGE.match(line)
        if match and not match.group(1).startswith("m.") and (nodes is None or re.fullmatch(nodes, match.group(1))):
            settings.append(f"v({match.group(1)})={match.group(2)}")
    if not settings:
        raise BenchError("the operating point run printed no node voltage")
    rows = [" ".join(settings[i:i + 8]) for i in range(0, len(settings), 8)]
    return ".nodeset " + "\n+ ".join(rows)


def deck_text(deck, header, netlist, includes=None):
    """A deck of benches/ with the corner's header and cells, its own includes made absolute.

    includes maps an include of the deck, as written there, to the file that replaces it. An
    include may name an environment variable ($PDK_ROOT for the kit's standard cells), which must
    be set.
    """
    includes = includes or {}
    source = ROOT / deck
    title, body = source.read_text().split("\n", 1)
    lines = []
    for line in body.splitlines():
        line = line.replace("$ROOT", str(ROOT))
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] in includes:
            line = f".include {includes[words[1]]}"
        elif len(words) == 2 and words[0].lower() == ".include":
            path = os.path.expandvars(words[1])
            if "$" in path:
                raise BenchError(f"{deck}: {words[1]} names an environment variable that is not set")
            if not Path(path).is_absolute():
                path = (source.parent / path).resolve()
            line = f".include {path}"
        lines.append(line)
    return "\n".join([title, f".include {header}", f".include {netlist}"] + lines) + "\n"


def simulate(deck, run_dir, header, netlist, settle=False, extra=(), includes=None, nodes=None, inserts=None):
    """Runs a deck of benches/ at the corner and sample; returns its figures.

    With settle, the circuit's operating point is solved first and given to the deck as .nodeset.
    Every operating point of the buffer's loop needs gmin stepping from scratch (about 0.1 s with
    the comparator), and with a .nodeset they converge directly, to the same solution. nodes
    limits the .nodeset to the nodes that it matches, because in a large circuit each .nodeset
    slows every matrix load. Lines in extra go at the end of the control section, and includes
    replaces includes of the deck. inserts maps a comment line of the deck's control section to the
    lines that take its place.
    """
    text = deck_text(deck, header, netlist, includes)
    for marker, lines in (inserts or {}).items():
        if text.count(f"\n{marker}\n") != 1:
            raise BenchError(f"{deck} must hold the line {marker!r} once")
        text = text.replace(f"\n{marker}\n", "\n" + "\n".join(lines) + "\n")
    name = Path(deck).stem
    start, end = text.index("\n.control"), text.index("\n.endc")
    if settle:
        first = text[:start] + "\n.control\nop\nprint all\n" + text[end:]
        first_path = run_dir / f"{name}_op.sp"
        first_log = run_deck(first, first_path)
        read_figures(first_log, first_path.with_suffix(".log"))
        text = text[:start] + "\n" + operating_point(first_log, nodes) + text[start:]
        end = text.index("\n.endc")
    if extra:
        text = text[:end] + "\n" + "\n".join(extra) + text[end:]
    path = run_dir / f"{name}.sp"
    return read_figures(run_deck(text, path), path.with_suffix(".log"))


TRIM_CELLS = {"cell1": "node_gate1", "cell2": "node_gate2", "cell4": "node_gate4", "cell8": "node_gate8",
              "cell16": "node_gate16", "half": "node_gateh"}
TRIM_NODES = (8, 9, 10, 11)


def subckt_lines(netlist, cell):
    """The lines of a subcircuit of the netlist, between its .subckt and .ends; None if it has none."""
    lines = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            lines = []
        elif lines is not None and words[:1] == [".ends"]:
            break
        elif lines is not None:
            lines.append(line)
    return lines


def trim_switches(netlist):
    """The pfets that steer each trim cell into NODE, from the netlist's farspan_trim, schematic or
    extracted: {cell: [device]}."""
    lines = subckt_lines(netlist, "farspan_trim")
    if lines is None:
        raise BenchError(f"{netlist} holds no farspan_trim")
    switches = {cell: [] for cell in TRIM_CELLS}
    gates = {gate: cell for cell, gate in TRIM_CELLS.items()}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX":
            drain, gate, source = words[1:4]
            if gate in gates and "NODE" in (drain, source):
                switches[gates[gate]].append(words[0].lower())
    missing = [cell for cell, devices in switches.items() if not devices]
    if missing:
        raise BenchError(f"{netlist}: no switch into NODE for trim {', '.join(missing)}")
    return switches


def trim_probes(switches, instance, state):
    """Control lines that print each trim's cell currents (state "on") or their sum (state "off"),
    read from the steering switches; instance holds {node}, the trim's path. ngspice gives a
    conducting pfet's drain current as positive whichever side an extracted device calls its drain."""
    lines = []
    for node in TRIM_NODES:
        path = instance.format(node=node)
        terms = {cell: " + ".join(f"@m.{path}.{device}.msky130_fd_pr__pfet_01v8[id]" for device in devices)
                 for cell, devices in switches.items()}
        if state == "off":
            lines += [f"let current = {' + '.join(terms.values())}", f'echo "trim{node}_off_a = $&current"']
        else:
            for cell, term in terms.items():
                lines += [f"let current = {term}", f'echo "trim{node}_{cell}_a = $&current"']
    return lines


def write_parameters(path, values):
    """The parameter file of farspan_analog, after checking that every parameter is there.

    values may hold other figures of the block runs too; only the parameters are written.
    """
    names = parameter_names()
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the block runs gave no value for {', '.join(missing)}")
    lines = [f"{name} {values[name]:.12g}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def run_model(parameters, run_dir, force_trims=None):
    """Compiles and runs the model; returns the swept levels and the trim codes found."""
    binary = run_dir / "farspan_model.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model does not compile:\n{result.stdout}{result.stderr}")
    sweep = run_dir / "model_sweep.txt"
    trims = run_dir / "model_trims.txt"
    command = ["vvp", "-n", str(binary), f"+params={parameters}", f"+sweep={sweep}", f"+trims={trims}"]
    if force_trims is not None:
        command.append("+force_trims=" + ",".join(str(int(code)) for code in force_trims))
    result = subprocess.run(command, capture_output=True, text=True, cwd=run_dir)
    (run_dir / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"the model stopped:\n{result.stdout}{result.stderr}")
    levels = np.loadtxt(sweep, ndmin=2)
    if levels.shape != (4096, 4) or not np.array_equal(levels[:, 0], np.arange(4096)):
        raise BenchError(f"{sweep} does not hold the 4096 codes of both spans")
    found = np.loadtxt(trims, dtype=int, ndmin=2)
    if found.shape != (4, 2) or list(found[:, 0]) != [8, 9, 10, 11]:
        raise BenchError(f"{trims} does not hold the four trim codes")
    return levels, found[:, 1]


def transfer(codes, levels):
    """INL and DNL of every code against the endpoint line through codes 256 and 4095."""
    fit = linearity(codes, levels, shown=(0, 4095))
    return fit, fit.inl, fit.dnl


def msb_codes(trims):
    """Codes of the four MSB transitions. The sequencer applies 8 codes less for each negative trim,
    so each transition lies that many codes higher."""
    shift = 8 * sum(1 for code in trims if code < 0)
    return tuple(code + shift for code in MSB_CODES)


def msb_dnl(dnl, trims):
    """Signed worst of the DNL at the four MSB transitions, and whether all lie within 0.5 LSB."""
    values = np.array([dnl[code] for code in msb_codes(trims)])
    worst = float(values[np.argmax(np.abs(values))])
    return worst, values, bool(np.all(np.abs(values) <= 0.5))


def clipped(trims):
    """How many trim codes sit at an end of their range."""
    return sum(1 for code in trims if code in TRIM_ENDS)


def write_results(run_dir, levels, trims):
    codes = levels[:, 0].astype(int)
    fit_1v0, inl_1v0, dnl_1v0 = transfer(codes, levels[:, 1])
    fit_0v5, inl_0v5, dnl_0v5 = transfer(codes, levels[:, 2])
    fit_uncal, inl_uncal, _ = transfer(codes, levels[:, 3])
    table = np.column_stack([codes, levels[:, 1], inl_1v0, dnl_1v0, levels[:, 2], inl_0v5, dnl_0v5, inl_uncal])
    np.savetxt(run_dir / "model_codes.csv", table, delimiter=",", comments="",
               header="code,vout_1v0,inl_1v0,dnl_1v0,vout_0v5,inl_0v5,dnl_0v5,inl_uncal",
               fmt=["%d"] + ["%.9e"] * 7)
    with (run_dir / "model_trims.csv").open("w") as out:
        out.write("bit,code\n")
        for bit, code in zip((8, 9, 10, 11), trims):
            out.write(f"{bit},{code}\n")
    return {
        "inl_1v0": fit_1v0.worst_inl(MSB_CODES[0])[1],
        "inl_0v5": fit_0v5.worst_inl(MSB_CODES[0])[1],
        "inl_uncal": fit_uncal.worst_inl(MSB_CODES[0])[1],
        "dnl_1v0": dnl_1v0,
    }


def simulated_views(netlist):
    """'extracted' or 'schematic' for each cell of a netlist that signoff wrote, from its cell titles."""
    views = {}
    lines = Path(netlist).read_text().splitlines()
    for title, line in zip(lines, lines[1:]):
        words = line.split()
        if words[:1] == [".subckt"] and title.startswith("* "):
            name, _, source = title[2:].partition(",")
            if name.strip() != words[1]:
                raise BenchError(f"{netlist}: subcircuit {words[1]} has the title {title!r}")
            views[words[1]] = "extracted" if "extracted" in source else "schematic"
    if not views:
        raise BenchError(f"{netlist} holds no titled subcircuit")
    return views


def views_note(views):
    """One line that says which cells were simulated extracted and which as schematics."""
    parts = []
    for view in ("extracted", "schematic"):
        cells = sorted(name for name, kind in views.items() if kind == view)
        if cells:
            parts.append(f"{view}: {', '.join(cells)}")
    return "; ".join(parts)


def signoff_run():
    """Run folder, model header and netlist that signoff gives a command bench, with the run's .spiceinit."""
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    return run_dir, header, netlist


def main():
    start = time.process_time()
    run_dir, header, netlist = signoff_run()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    values = {"vref_v": VREF, "seed": seed}
    values.update(simulate("benches/model_ladder.sp", run_dir, header, netlist))
    switches = trim_switches(netlist)
    values.update(simulate("benches/model_trim.sp", run_dir, header, netlist,
                           inserts={"* off currents": trim_probes(switches, "xt{node}", "off"),
                                    "* cell currents": trim_probes(switches, "xt{node}", "on")}))
    values.update(simulate("benches/model_comparator.sp", run_dir, header, netlist, settle=True))
    parameters = run_dir / "model_parameters.txt"
    write_parameters(parameters, values)

    levels, trims = run_model(parameters, run_dir)
    results = write_results(run_dir, levels, trims)
    worst, per_bit, ok = msb_dnl(results["dnl_1v0"], trims)
    child = os.times()

    for bit, code in zip((8, 9, 10, 11), trims):
        print(f"trim_bit{bit}_steps = {code}")
    for code, value in zip(MSB_CODES, per_bit):
        print(f"dnl_code{code}_lsb = {value:.4f}")
    print(f"comparator_static_lsb = {values['comparator_static_v'] / LSB_1V0:.4f}")
    print(f"decision_noise_uv = {values['comparator_noise_v'] * 1e6:.2f}")
    print(f"inl_lsb = {results['inl_1v0']:.4f}")
    print(f"inl_uncal_lsb = {results['inl_uncal']:.4f}")
    print(f"inl_0v5_lsb = {results['inl_0v5']:.4f}")
    print(f"dnl_msb_lsb = {worst:.4f}")
    print(f"dnl_msb_ok = {int(ok)}")
    print(f"trim_clipped = {clipped(trims)}")
    print(f"draw_cpu_s = {time.process_time() - start + child.children_user + child.children_system:.1f}")
    print(f"note: block figures from {views_note(simulated_views(netlist))}; decision noise is a .noise estimate")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
