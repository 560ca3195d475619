"""Area by block: the drawn ladder's cell from its GDS, and device-body sums of the schematic blocks."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# devices with a body of w x l (um) at each of m copies
BODIES = {
    "sky130_fd_pr__nfet_01v8": "transistor",
    "sky130_fd_pr__pfet_01v8": "transistor",
    "sky130_fd_pr__nfet_01v8_lvt": "transistor",
    "sky130_fd_pr__pfet_01v8_lvt": "transistor",
    "sky130_fd_pr__res_high_po": "resistor",
    "sky130_fd_pr__cap_mim_m3_1": "capacitor",
}

# metal resistors are wire estimates, not devices
WIRES = re.compile(r"^sky130_fd_pr__res_generic_(m[1-5]|li)$")

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.IGNORECASE)


class AreaError(ValueError):
    """A netlist line that the area sum can't account for."""


@dataclass
class Block:
    name: str
    bodies: dict = field(default_factory=lambda: {"transistor": 0.0, "resistor": 0.0, "capacitor": 0.0})
    children: list = field(default_factory=list)


def logical_lines(path):
    """(line number, text) with comments dropped and '+' continuations joined."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
        else:
            lines.append((number, text.strip()))
    return lines


def parameter(words, name, where):
    for word in words:
        key, sep, value = word.partition("=")
        if sep and key.lower() == name:
            if not NUMBER.match(value):
                raise AreaError(f"{where}: {name}={value} is not a plain number")
            return float(value)
    return None


def read_blocks(path):
    """Every subcircuit of one SPICE file, with its device bodies in um2 and its instances."""
    blocks = {}
    block = None
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            block = Block(words[1].lower())
            blocks[block.name] = block
            continue
        if head == ".ends":
            block = None
            continue
        if head.startswith("."):
            continue
        if block is None:
            raise AreaError(f"{where}: device outside a subcircuit")
        pins = [word.lower() for word in words[1:] if "=" not in word]
        kit = [word for word in pins if word.startswith("sky130_")]
        if kit:
            model = kit[0]
            if model in BODIES:
                width = parameter(words, "w", where)
                length = parameter(words, "l", where)
                if width is None or length is None:
                    raise AreaError(f"{where}: {words[0]} has no w or l")
                copies = parameter(words, "m", where) or 1.0
                block.bodies[BODIES[model]] += width * length * copies
            elif not WIRES.match(model):
                raise AreaError(f"{where}: no body rule for {model}")
        elif head[0] == "c" and len(pins) == 3:
            # estimated wire loads of a schematic not drawn yet
            continue
        elif head[0] == "x":
            block.children.append(pins[-1])
        else:
            raise AreaError(f"{where}: {words[0]} is neither a kit device nor a block")
    return blocks


def body_sum(blocks, name, seen=()):
    """Body areas of a block with every block below it, by kind."""
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    if name not in blocks:
        raise AreaError(f"no subcircuit {name} in the netlists read")
    total = dict(blocks[name].bodies)
    for child in blocks[name].children:
        for kind, area in body_sum(blocks, child, seen + (name,)).items():
            total[kind] += area
    return total


def drawn_area(gds, cell):
    import gdstk

    if not Path(gds).is_file():
        raise AreaError(f"missing layout: {gds}")
    library = gdstk.read_gds(str(gds))
    cells = {item.name: item for item in library.cells}
    if cell not in cells:
        raise AreaError(f"{gds}: no cell {cell}")
    box = cells[cell].bounding_box()
    if box is None:
        raise AreaError(f"{gds}: cell {cell} is empty")
    (left, bottom), (right, top) = box
    return right - left, top - bottom


def area_table(blocks, top, drawn):
    """Rows (block, instances, bodies of one instance by kind, total area, basis), top's own last."""
    counts = {}
    for child in blocks[top].children:
        counts[child] = counts.get(child, 0) + 1
    rows = []
    for name, count in counts.items():
        bodies = body_sum(blocks, name)
        if name in drawn:
            width, height = drawn[name]
            rows.append((name, count, bodies, count * width * height,
                         f"drawn cell, {width:.2f} x {height:.2f} um"))
        else:
            rows.append((name, count, bodies, count * sum(bodies.values()), "estimate, device bodies"))
    own = blocks[top].bodies
    if sum(own.values()):
        rows.append((f"{top} (own devices)", 1, own, sum(own.values()), "estimate, device bodies"))
    return rows


def render(rows, command):
    lines = [
        f".. generated by ``{command}``; do not edit",
        "",
        ".. list-table:: Area by block",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Instances",
        "     - Transistors, each (um2)",
        "     - Resistors, each (um2)",
        "     - Capacitors, each (um2)",
        "     - Area (um2)",
        "     - Basis",
    ]
    for name, count, bodies, total, basis in rows:
        lines += [f"   * - ``{name}``", f"     - {count}"]
        lines += [f"     - {bodies[kind]:,.0f}" for kind in ("transistor", "resistor", "capacitor")]
        lines += [f"     - {total:,.0f}", f"     - {basis}"]
    total = sum(row[3] for row in rows)
    lines += ["   * - Total", "     -", "     -", "     -", "     -", f"     - {total:,.0f}", "     -", ""]
    for name, count, bodies, area, basis in rows:
        if basis.startswith("drawn"):
            ratio = area / count / sum(bodies.values())
            lines += [f"The drawn ``{name}`` covers {ratio:.1f} times the sum of its device bodies.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL=GDS",
                        help="a block whose area is its drawn cell")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--command", default="make datasheet", help="the command named in the table's header")
    args = parser.parse_args(argv)

    try:
        blocks = {}
        for netlist in args.netlists:
            for name, block in read_blocks(netlist).items():
                if name in blocks:
                    raise AreaError(f"{netlist}: subcircuit {name} is defined twice")
                blocks[name] = block
        drawn = {}
        for item in args.drawn:
            cell, sep, gds = item.partition("=")
            if not sep:
                parser.error(f"--drawn takes CELL=GDS, not {item}")
            drawn[cell.lower()] = drawn_area(Path(gds), cell)
        if args.top.lower() not in blocks:
            raise AreaError(f"no subcircuit {args.top} in the netlists read")
        rows = area_table(blocks, args.top.lower(), drawn)
        missing = set(drawn) - {row[0] for row in rows}
        if missing:
            raise AreaError(f"{args.top} has no instance of {', '.join(sorted(missing))}")
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    for name, count, bodies, total, basis in rows:
        print(f"{name:28s} {count:3d} x {sum(bodies.values()):9.0f} um2 of bodies, {total:9.0f} um2  {basis}")
    if args.out:
        args.out.write_text(render(rows, args.command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
