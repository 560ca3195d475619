"""gm/ID and driver delay tables of the kit's 1.8 V devices, from ngspice sweeps."""

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import tempfile
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 1.80, 27), "ss_cold": ("ss", 1.62, -40), "ff_hot": ("ff", 1.98, 125)}
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH = 5.0
STEP = 0.01


def device_deck(process, vdd, temp, kind, length):
    model = f"sky130_fd_pr__{kind}_01v8"
    sign = 1 if kind == "nfet" else -1
    diffusion = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    # the drain sits at mid-supply, where most analog devices of this design live
    return f"""* {kind} L={length}
.lib {KIT_LIB} {process}
.temp {temp}
vg g 0 0
vd d 0 {sign * vdd / 2}
xm d g 0 0 {model} w={WIDTH} l={length} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save @m.xm.m{model}[id] @m.xm.m{model}[gm] @m.xm.m{model}[gds] @m.xm.m{model}[cgg] @m.xm.m{model}[vth]
dc vg 0 {sign * vdd} {sign * STEP}
wrdata table.txt abs(@m.xm.m{model}[id]) @m.xm.m{model}[gm] @m.xm.m{model}[gds] abs(@m.xm.m{model}[cgg]) abs(@m.xm.m{model}[vth])
.endc
.end
"""


def driver_deck(process, vdd, temp, width, load_ff):
    return f"""* inverter delay
.lib {KIT_LIB} {process}
.temp {temp}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={2 * width} l=0.15
xn out in 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15
cl out 0 {load_ff}f
.control
set num_threads=1
tran 5p 12n
meas tran fall trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1
meas tran rise trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1
echo "delays $&fall $&rise" > delay.txt
.endc
.end
"""


def run(deck, folder):
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted)", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def device_rows(corner, kind, length, folder):
    process, vdd, temp = CORNERS[corner]
    run(device_deck(process, vdd, temp, kind, length), folder)
    for line in (folder / "table.txt").read_text().split("\n"):
        words = line.split()
        if len(words) < 10:
            continue
        vgs, current, gm, gds, cgg, vth = (abs(float(words[i])) for i in (0, 1, 3, 5, 7, 9))
        if current <= 0:
            continue
        yield {"corner": corner, "device": kind, "l_um": length, "vgs": round(vgs, 4), "vth": vth,
               "id_per_um": current / WIDTH, "gm_id": gm / current, "gm_gds": gm / gds if gds else float("inf"),
               "ft_hz": gm / (2 * 3.141592653589793 * cgg) if cgg else 0.0}


def sweep_device(corner, kind, length):
    with tempfile.TemporaryDirectory() as scratch:
        return list(device_rows(corner, kind, length, Path(scratch)))


def sweep_driver(corner, width, load):
    process, vdd, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        run(driver_deck(process, vdd, temp, width, load), folder)
        fall, rise = map(float, (folder / "delay.txt").read_text().split()[1:3])
    return {"corner": corner, "nfet_w_um": width, "load_ff": load, "fall_ns": fall * 1e9, "rise_ns": rise * 1e9}


def write(path, rows):
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)


def build(out, corners, jobs):
    out.mkdir(parents=True, exist_ok=True)
    devices = [(corner, kind, length) for corner in corners for kind in ("nfet", "pfet") for length in LENGTHS]
    drivers = [(corner, width, load) for corner in corners for width in (0.42, 1.0, 2.0, 4.0) for load in (5, 20, 50, 200)]
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        swept = pool.map(sweep_device, *zip(*devices))
        delays = list(pool.map(sweep_driver, *zip(*drivers)))
        write(out / "gmid.csv", [row for rows in swept for row in rows])
    write(out / "delay.csv", delays)


def lookup(table, device, length, gm_id, corner="tt"):
    """Current density (A/um) and gm/gds at a given gm/ID, by linear interpolation on the swept curve."""
    rows = [row for row in table if row["corner"] == corner and row["device"] == device and float(row["l_um"]) == length]
    rows.sort(key=lambda row: float(row["gm_id"]))
    for low, high in zip(rows, rows[1:]):
        a, b = float(low["gm_id"]), float(high["gm_id"])
        if a <= gm_id <= b:
            share = (gm_id - a) / (b - a) if b > a else 0
            return {key: float(low[key]) + share * (float(high[key]) - float(low[key])) for key in ("id_per_um", "gm_gds", "vgs", "ft_hz")}
    raise ValueError(f"gm/ID of {gm_id} is outside the {device} table at L = {length} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/tables"))
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    build(args.out, args.corners.split(","), args.jobs)


if __name__ == "__main__":
    main()
