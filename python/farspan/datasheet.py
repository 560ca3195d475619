"""Electrical characteristics of the datasheet from the spec/values.csv and spec/table.md of signoff runs."""

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

# where each bench's figure comes from
SOURCES = {
    "whole": "extracted layout",
    "ladder": "extracted layout",
    "step": "extracted layout",
    "noise": "extracted layout",
    "term": "extracted layout",
    "alone": "extracted layout",
    "bias": "extracted layout",
    "trim": "extracted layout",
    "loop": "schematic",
    "comparator": "schematic",
    "model": "model",
    "agree": "model and extracted layout",
    "seq": "RTL against the model",
    "reset": "RTL",
    "flow": "routed logic",
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>\d+)|, mean of (?P<count>\d+) samples)?$")
LAYOUT_PLACE = "the bounding box of "
STATUS = re.compile(r"^(?P<state>met|missed|measured|not measured)(?: on the (?P<netlist>[a-z ]+?))?"
                    r"(?P<stretch> \(stretch\))?$")

# sample lists longer than this are given as their range
LISTED_SAMPLES = 3


class DatasheetError(ValueError):
    """An input of the table is missing or does not parse."""


@dataclass
class Row:
    config: str
    name: str
    about: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    nominal: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)
    means: dict = field(default_factory=dict)
    state: str = None
    order: int = 0

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None


@dataclass
class Run:
    config: str
    corners: list
    rows: dict
    command: str
    date: str
    folder: Path


def read_config(path, root):
    """Rows and corners of one configuration, with its included files."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, specs = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = read_config(Path(root) / include, root)[1:]
        corners += more_corners
        specs += more_specs
    corners += [corner["name"] for corner in data.get("corner", [])]
    specs += data.get("spec", [])
    return data.get("name", path.stem), corners, specs


def make_rows(config, specs, path):
    rows = {}
    for order, spec in enumerate(specs):
        try:
            row = Row(config, spec["name"], spec["about"], spec["figure"], spec.get("unit", ""),
                      spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)), order=order)
        except KeyError as error:
            raise DatasheetError(f"{path}: a row lacks {error}") from None
        if row.name in rows:
            raise DatasheetError(f"{path}: row {row.name} is written twice")
        rows[row.name] = row
    return rows


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path, rows, corners):
    """Fill each row's figures by corner from one values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing values file: {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: expected the header {','.join(VALUES_HEADER)}, got {header}")
        for cells in reader:
            where = f"{path}:{reader.line_num}"
            if len(cells) != len(VALUES_HEADER):
                raise DatasheetError(f"{where}: expected {len(VALUES_HEADER)} fields, got {cells}")
            name, place, value, unit, _ = cells
            if name not in rows:
                raise DatasheetError(f"{where}: row {name} is not in the configuration")
            row = rows[name]
            if unit != row.unit:
                raise DatasheetError(f"{where}: unit {unit!r} where row {name} has {row.unit!r}")
            # a drawn cell's size holds at every corner
            if place.startswith(LAYOUT_PLACE) and name in rows and row.figure.startswith(place[len(LAYOUT_PLACE):] + "."):
                if row.nominal:
                    raise DatasheetError(f"{where}: a second value of {name}")
                row.nominal.update({corner: number(value, where) for corner in corners})
                continue
            match = WHERE.match(place)
            if not match or match["corner"] not in corners:
                raise DatasheetError(f"{where}: can't read the corner of {place!r}")
            corner = match["corner"]
            value = number(value, where)
            if match["sample"]:
                sample = int(match["sample"])
                if sample in dict(row.samples.get(corner, [])):
                    raise DatasheetError(f"{where}: a second value of {name} at {place}")
                row.samples.setdefault(corner, []).append((sample, value))
            elif match["count"]:
                row.means[corner] = (int(match["count"]), value)
            elif corner in row.nominal:
                raise DatasheetError(f"{where}: a second value of {name} at {corner}")
            else:
                row.nominal[corner] = value


def read_states(path, rows):
    """Each reported row's state as signoff judged it, from one table.md."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing row table: {path}")
    by_about = {}
    for row in rows.values():
        by_about.setdefault(row.about, []).append(row)
    reported = []
    lines = path.read_text().splitlines()
    for number_, line in enumerate(lines, 1):
        where = f"{path}:{number_}"
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if number_ == 1:
            if cells != TABLE_HEADER:
                raise DatasheetError(f"{where}: expected the header {' | '.join(TABLE_HEADER)}")
            continue
        if number_ == 2:
            if not all(set(cell) <= set("-:") and cell for cell in cells):
                raise DatasheetError(f"{where}: expected the rule below the header")
            continue
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: expected {len(TABLE_HEADER)} cells, got {len(cells)}")
        about, status = cells[0], cells[-1]
        if about not in by_about:
            raise DatasheetError(f"{where}: no row of the configuration is about {about!r}")
        if len(by_about[about]) > 1:
            raise DatasheetError(f"{where}: rows {', '.join(r.name for r in by_about[about])} share their words")
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{where}: can't read the status {status!r}")
        row = by_about[about][0]
        row.state = match["state"]
        reported.append(row)
    if not reported:
        raise DatasheetError(f"{path}: no rows")
    return reported


def read_pending(path):
    keys = []
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if text and not text.startswith("#"):
            keys.append(text.split()[0])
    return keys


def is_pending(row, keys):
    for key in keys:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(row.config, parts[0]) or parts[1] != "spec":
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row.name, parts[2]):
            return True
    return False


def source(row):
    bench = row.figure.split(".", 1)[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if bench.startswith("farspan_") and row.figure.endswith(("area_um2", "width_um", "height_um")):
        return "drawn layout"
    raise DatasheetError(f"row {row.name}: no source known for the bench of {row.figure}")


def show(value, signed):
    size = abs(value)
    if size >= 1000:
        text = f"{value:,.0f}"
    elif size >= 100:
        text = f"{value:.0f}"
    elif size >= 10:
        text = f"{value:.1f}"
    else:
        text = f"{value:.3f}"
    if signed and value > 0:
        text = "+" + text
    return text.replace("-", "\N{MINUS SIGN}")


def figures(row, corner):
    values = list(row.nominal.values()) + [value for samples in row.samples.values() for _, value in samples]
    signed = (row.minimum is not None and row.minimum < 0) or min(values, default=0) < 0
    parts = []
    if corner in row.nominal:
        parts.append(show(row.nominal[corner], signed))
    if corner in row.samples:
        values = [value for _, value in sorted(row.samples[corner])]
        if len(values) <= LISTED_SAMPLES:
            parts.append(", ".join(show(value, signed) for value in values))
        else:
            parts.append(f"{show(min(values), signed)} to {show(max(values), signed)} "
                         f"({len(values)} samples)")
    if corner in row.means:
        count, value = row.means[corner]
        parts.append(f"{show(value, signed)} (mean of {count})")
    return "; ".join(parts)


def limit(row):
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == -row.maximum:
            text = f"within \N{PLUS-MINUS SIGN}{row.maximum:g}"
        else:
            text = f"{row.minimum:g} to {row.maximum:g}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}"
    else:
        text = "none"
    return text.replace("-", "\N{MINUS SIGN}") + (", stretch" if row.stretch and row.limited else "")


def status(row, keys):
    state = {"measured": "reported", None: "not measured"}.get(row.state, row.state)
    if is_pending(row, keys):
        state += ", pending"
    return state


def table(title, rows, corners, keys, qualify):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "",
             "   * - Row", "     - Parameter", "     - Unit", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Source", "     - Status"]
    for row in rows:
        name = f"{row.config}:{row.name}" if qualify(row) else row.name
        lines += [f"   * - ``{name}``", f"     - {row.about}", f"     - {row.unit}", f"     - {limit(row)}"]
        lines += [f"     - {figures(row, corner)}" if figures(row, corner) else "     -" for corner in corners]
        lines += [f"     - {source(row)}", f"     - {status(row, keys)}"]
    return lines + [""]


def run_date(folder):
    values = Path(folder) / "spec" / "values.csv"
    stamp = datetime.fromtimestamp(values.stat().st_mtime, tz=timezone.utc)
    return stamp.strftime("%Y-%m-%d")


def load_run(config_path, folder, command, root):
    config, corners, specs = read_config(config_path, root)
    rows = make_rows(config, specs, config_path)
    read_values(Path(folder) / "spec" / "values.csv", rows, corners)
    reported = read_states(Path(folder) / "spec" / "table.md", rows)
    return Run(config, corners, {row.name: row for row in reported}, command, run_date(folder), Path(folder))


def render(runs, keys, command):
    corners, configs, rows = [], [], {}
    for run in runs:
        corners += [corner for corner in run.corners if corner not in corners]
        if run.config not in configs:
            configs.append(run.config)
        for row in run.rows.values():
            if (row.config, row.name) in rows:
                raise DatasheetError(f"row {row.config}:{row.name} is reported by two runs")
            rows[row.config, row.name] = row
    ordered = sorted(rows.values(), key=lambda row: (configs.index(row.config), row.order))
    qualify = lambda row: row.config != configs[0]
    limited = [row for row in ordered if row.limited]
    reported = [row for row in ordered if not row.limited]
    made = ", ".join(f"``{run.command}`` of {run.date}" for run in runs)
    lines = [
        f".. generated by ``{command}`` from signoff's spec/values.csv and spec/table.md; do not edit",
        "",
        f"Generated by ``{command}`` from the runs {made}.",
        "",
    ]
    if limited:
        lines += table("Rows with a limit", limited, corners, keys, qualify)
    if reported:
        lines += table("Rows reported without a limit", reported, corners, keys, qualify)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("CONFIG", "FOLDER", "COMMAND"),
                        help="a configuration, the --out folder of its run and the command that made it")
    parser.add_argument("--pending", type=Path, required=True)
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root, for includes")
    parser.add_argument("--command", default="make datasheet", help="the command named in the output")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        runs = [load_run(Path(config), folder, command, args.root) for config, folder, command in args.run]
        for run in runs:
            for row in run.rows.values():
                source(row)
        text = render(runs, read_pending(args.pending), args.command)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
