"""Curves of the datasheet, each drawn from the files that one signoff run wrote into its folders."""

import argparse
import csv
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker
import matplotlib.pyplot as plt
import numpy as np

SIZE = (8.0, 5.0)
DPI = 100
LSB_1V0 = 1.0 / 4096
LSB_0V5 = 0.5 / 4096
MODEL_COLUMNS = ["code", "vout_1v0", "inl_1v0", "dnl_1v0", "vout_0v5", "inl_0v5", "dnl_0v5", "inl_uncal"]
TRIM_LINE = re.compile(r"^trim_bit(8|9|10|11)_steps = (-?\d+)$")
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")
BITS = (8, 9, 10, 11)


class PlotError(ValueError):
    """A run's file is missing or does not hold what the plot needs."""


def run_date(path):
    stamp = datetime.fromtimestamp(Path(path).stat().st_mtime, tz=timezone.utc)
    return stamp.strftime("%Y-%m-%d")


def read_columns(path, names):
    """The named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing waveform: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}:1: no column {', '.join(missing)} in {header}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise PlotError(f"{path}:{number}: expected {len(header)} numbers, got {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a line of numbers") from None
    data = np.array(rows)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: fewer than two points, or a value that is not a finite number")
    return {name: data[:, header.index(name)] for name in names}


def read_model_codes(path):
    """One draw's model_codes.csv as a dict of columns, every code from 0 to 4095 once."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing model output: {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != MODEL_COLUMNS:
            raise PlotError(f"{path}:1: expected the header {','.join(MODEL_COLUMNS)}")
        rows = []
        for cells in reader:
            if len(cells) != len(MODEL_COLUMNS):
                raise PlotError(f"{path}:{reader.line_num}: expected {len(MODEL_COLUMNS)} fields")
            try:
                rows.append([float(cell) for cell in cells])
            except ValueError:
                raise PlotError(f"{path}:{reader.line_num}: not a line of numbers") from None
    data = np.array(rows)
    if data.shape != (4096, len(MODEL_COLUMNS)) or not np.array_equal(data[:, 0], np.arange(4096)):
        raise PlotError(f"{path}: expected codes 0 to 4095 once each, in order")
    columns = {name: data[:, index] for index, name in enumerate(MODEL_COLUMNS)}
    if not all(np.all(np.isfinite(columns[name][256:])) for name in MODEL_COLUMNS):
        raise PlotError(f"{path}: a value from code 256 up is not a finite number")
    return columns


def model_draws(folder):
    """{sample: columns} of every tt_sample_N folder below a model run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"missing model run: {folder}")
    draws = {}
    for item in folder.iterdir():
        match = SAMPLE_FOLDER.match(item.name)
        if match:
            draws[int(match.group(1))] = read_model_codes(item / "model_codes.csv")
    if not draws:
        raise PlotError(f"{folder}: no tt_sample_N folders")
    expected = list(range(1, len(draws) + 1))
    if sorted(draws) != expected:
        raise PlotError(f"{folder}: samples {sorted(draws)} are not 1 to {len(draws)}")
    return draws


def trim_codes(levels):
    """Each trim code at each sample, from the sequencer's steering and leg outputs.

    The bit under calibration is steered in offset binary, so while it is on its cells carry the
    whole register. Every other bit is two's complement: cells 1 to 8 show the low bits while it
    is on, and the 16-cell shows the sign while it is off. Each code is the latest of both parts.
    """
    high = {name: values > 0.5 for name, values in levels.items()}
    on = np.array([high[f"v(b{bit})"] for bit in BITS])
    low = {bit: 0 for bit in BITS}
    sign = {bit: 0 for bit in BITS}
    codes = {bit: np.zeros(on.shape[1], dtype=int) for bit in BITS}
    last_search = {bit: None for bit in BITS}
    for index in range(on.shape[1]):
        # bit under calibration: alone while judged, one above the lower MSBs while auto-zeroed,
        # bit 8 in the start cycle, when no MSB is on
        own = None
        if high["v(calen)"][index]:
            if high["v(az)"][index]:
                own = BITS[0] + int(on[:, index].sum())
            elif on[:, index].sum() == 1:
                own = BITS[int(np.argmax(on[:, index]))]
            elif on[:, index].sum() == 0:
                own = BITS[0]
        if own is not None:
            last_search[own] = index
        for row, bit in enumerate(BITS):
            cells = {weight: high[f"v(t{bit}_{weight})"][index] for weight in (1, 2, 4, 8, 16)}
            if bit == own:
                if on[row, index]:
                    register = sum(weight for weight, value in cells.items() if value)
                    low[bit], sign[bit] = register % 16, 1 - register // 16
            elif on[row, index]:
                low[bit] = sum(weight for weight, value in cells.items() if value and weight < 16)
            else:
                sign[bit] = int(cells[16])
            codes[bit][index] = low[bit] - 16 * sign[bit]

    # The last decision of a search shows only once the bit is next on. The register holds
    # still after its search, so the final code stands from the end of the search.
    for bit in BITS:
        if last_search[bit] is None:
            raise PlotError(f"bit {bit} is never calibrated")
        codes[bit][last_search[bit] + 1:] = codes[bit][-1]
    return codes


def read_logged_trims(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = TRIM_LINE.match(line.strip())
        if match:
            found[int(match.group(1))] = int(match.group(2))
    if sorted(found) != [8, 9, 10, 11]:
        raise PlotError(f"{log}: the trim codes of bits 8 to 11 are not all logged")
    return found


def figure_block(out, alt, caption, command, date):
    return "\n".join([
        f".. figure:: plots/{Path(out).name}",
        f"   :alt: {alt}",
        "",
        f"   {caption} Drawn by ``make plots`` from the run ``{command}`` of {date}.",
        "",
    ])


def save(fig, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def plot_linearity(args):
    draws = model_draws(args.run)
    one = draws[1]
    codes = one["code"]
    stack = {name: np.array([draw[name] for draw in draws.values()]) for name in ("inl_uncal", "inl_1v0", "dnl_1v0")}
    # codes below the fit's first code are drawn where the model gives them
    part = np.all([np.all(np.isfinite(values), axis=0) for values in stack.values()], axis=0)

    panels = [("inl_uncal", "INL before\ncalibration (LSB)", None),
              ("inl_1v0", "INL (LSB)", 1.0),
              ("dnl_1v0", "DNL (LSB)", 0.5)]
    fig, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True)
    for axis, (name, label, bound) in zip(axes, panels):
        axis.fill_between(codes[part], stack[name][:, part].min(axis=0), stack[name][:, part].max(axis=0),
                          color="0.8", label=f"envelope of {len(draws)} draws")
        axis.plot(codes[part], one[name][part], color="tab:blue", lw=0.6, label="draw 1")
        if bound is not None:
            for level in (-bound, bound):
                axis.axhline(level, color="k", ls="--", lw=0.8)
        axis.set_ylabel(label, fontsize=9)
        axis.grid(True, lw=0.3)
    axes[0].legend(loc="upper left", fontsize=8, ncol=2)
    axes[-1].set_xlabel("code")
    axes[-1].set_xlim(0, 4096)
    fig.tight_layout()
    save(fig, args.out)

    date = run_date(Path(args.run) / "tt_sample_1" / "model_codes.csv")
    return figure_block(
        args.out, "INL before and after calibration and DNL against code, one draw and the envelope of all draws",
        "INL before and after calibration and DNL after calibration of the model on the 1.0 V span, "
        "endpoint fit over codes 256 to 4095. The line is draw 1 and the grey band the envelope of "
        "every draw. The dashed lines mark the INL limit and the DNL limit of the four MSB "
        "transitions.",
        args.command, date)


def plot_calibration(args):
    names = ["time", "v(vout)", "v(done)", "v(calen)", "v(az)"]
    names += [f"v(b{bit})" for bit in (8, 9, 10, 11)]
    names += [f"v(t{bit}_{weight})" for bit in (8, 9, 10, 11) for weight in (1, 2, 4, 8, 16)]
    wave = Path(args.run) / "calibration_wave.txt"
    columns = read_columns(wave, names)
    time = columns["time"]
    supply = np.max(columns["v(done)"])
    if supply <= 0:
        raise PlotError(f"{wave}: DONE never rises")

    # cycle n starts on the clock edge at 3 us + n * 2 us, the count that done_cycles uses; the
    # logic is read 1 us into each cycle, away from the edges
    cycles = (time - 3e-6) / 2e-6
    samples = np.arange(0, int(cycles[-1] - 0.5) + 1)
    levels = {name: np.interp(3e-6 + 2e-6 * samples + 1e-6, time, columns[name]) / supply
              for name in names[2:]}
    codes = trim_codes(levels)
    logged = read_logged_trims(Path(args.run) / "run.log")
    for bit in BITS:
        if codes[bit][-1] != logged[bit]:
            raise PlotError(f"bit {bit}: the waveform ends at code {codes[bit][-1]}, the run logged {logged[bit]}")
    done_cycle = samples[np.argmax(levels["v(done)"] > 0.5)]

    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    top.plot(cycles, columns["v(vout)"], color="tab:blue", lw=0.8)
    top.set_ylabel("VOUT (V)")
    for bit, color in zip(BITS, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        bottom.step(samples, codes[bit], where="mid", color=color, lw=1.0, label=f"bit {bit}")
    bottom.set_ylabel("trim code (steps)")
    bottom.set_xlabel("clock cycle after reset release")
    bottom.set_ylim(-17, 16)
    bottom.legend(loc="lower right", fontsize=8, ncol=4)
    for axis in (top, bottom):
        axis.axvline(done_cycle, color="k", ls="--", lw=0.8)
        axis.grid(True, lw=0.3)
    top.text(done_cycle, top.get_ylim()[1], " DONE", va="top", fontsize=8)
    bottom.set_xlim(cycles[0], cycles[-1])
    fig.tight_layout()
    save(fig, args.out)

    return figure_block(
        args.out, "VOUT and the four trim codes against clock cycles during calibration",
        "Calibration of the whole circuit on transistors at tt without mismatch, then the sampled "
        "codes on both spans. The trim codes are decoded from the sequencer's leg and steering "
        "outputs in the middle of each cycle. During a bit's search its trace is the trial code, "
        "and from the end of the search the code found, which equals the code that the run logs.",
        args.command, run_date(wave))


def plot_noise(args):
    normal = read_columns(Path(args.run) / "noise_normal.txt", ["frequency", "onoise_spectrum"])
    calibration = read_columns(Path(args.run) / "noise_calibration.txt", ["frequency", "onoise_spectrum"])

    fig, axis = plt.subplots(figsize=SIZE)
    axis.axvspan(10, 100e3, color="0.92", label="band of the output noise row")
    axis.loglog(normal["frequency"], normal["onoise_spectrum"] * 1e9, color="tab:blue",
                label="normal operation")
    axis.loglog(calibration["frequency"], calibration["onoise_spectrum"] * 1e9, color="tab:orange",
                ls="--", label="calibration, comparator input network on")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise density (nV/\u221aHz)")
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    save(fig, args.out)

    return figure_block(
        args.out, "Output noise density against frequency",
        "Noise density at VOUT from ``.noise`` at code 2048 on the 1.0 V span with the load, in "
        "normal operation and in the calibration state.",
        args.command, run_date(Path(args.run) / "noise_normal.txt"))


def step_segments(columns):
    """(start, end, span, direction) of each code edge, from the MSB's own waveform."""
    time = columns["time"]
    msb = columns["v(b11)"] > 0.5 * np.max(columns["v(b11)"])
    edges = np.flatnonzero(msb[1:] != msb[:-1]) + 1
    if edges.size < 4:
        raise PlotError(f"expected at least four code edges, found {edges.size}")
    segments = []
    for number, edge in enumerate(edges):
        end = edges[number + 1] if number + 1 < edges.size else time.size
        gain2 = columns["v(gain2)"][edge] > 0.5 * np.max(columns["v(gain2)"])
        calen = columns["v(calen)"][edge] > 0.5 * np.max(columns["v(calen)"])
        if calen:
            continue
        direction = "up" if msb[edge] else "down"
        segments.append((edge, end, "1.0 V span" if gain2 else "0.5 V span", direction))
    return segments


def plot_step(args):
    wave = Path(args.run) / "step_wave.txt"
    columns = read_columns(wave, ["time", "v(vout)", "v(b11)", "v(gain2)", "v(calen)"])
    time, vout = columns["time"], columns["v(vout)"]
    segments = step_segments(columns)

    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    panels = {"1.0 V span": (axes[0], LSB_1V0), "0.5 V span": (axes[1], LSB_0V5)}
    drawn = set()
    for start, end, span, direction in segments:
        axis, lsb = panels[span]
        # the bench takes the final value 3.9 us after the edge
        final = np.interp(time[start] + 3.9e-6, time, vout)
        after = (time[start:end] - time[start]) * 1e6
        axis.plot(after, (vout[start:end] - final) / lsb, lw=1.0,
                  color="tab:blue" if direction == "up" else "tab:orange", label=direction)
        drawn.add(span)
    if drawn != set(panels):
        raise PlotError(f"{wave}: steps found on {sorted(drawn)} only")
    for span, (axis, _) in panels.items():
        axis.axhspan(-1, 1, color="0.85")
        axis.axvline(3.0, color="k", ls="--", lw=0.8)
        axis.set_title(span, fontsize=10)
        axis.set_xlabel("time after the code edge (us)")
        axis.set_xlim(0, 4)
        axis.set_ylim(-6, 6)
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=8, loc="upper right")
    axes[0].set_ylabel("VOUT minus final value (LSB)")
    fig.tight_layout()
    save(fig, args.out)

    return figure_block(
        args.out, "Settling of 64-LSB steps on both spans",
        "Settling of the 64-LSB steps between codes 2016 and 2080 into 10 pF and 20 kOhm, as "
        "the difference from the value 3.9 us after the edge. The grey band is 1 LSB of each "
        "span and the dashed line the 3 us limit.",
        args.command, run_date(wave))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("linearity", "calibration", "noise", "step"))
    parser.add_argument("--run", required=True, help="the run's folder (spec/BENCH/tt, or spec/model for linearity)")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", required=True, type=Path, help="the PNG; its caption goes beside it as .rst")
    args = parser.parse_args(argv)

    draw = {"linearity": plot_linearity, "calibration": plot_calibration,
            "noise": plot_noise, "step": plot_step}[args.plot]
    try:
        block = draw(args)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    args.out.with_suffix(".rst").write_text(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
