#!/usr/bin/env python3
"""gm/ID tables of the kit devices that Gwadder uses, from ngspice DC sweeps.

For each device and corner, one ngspice run sweeps V_GS of one W = 10 um device per length, each
with V_DS = V_GS/2 + 0.2 V (saturated, as the bias cells run), source and bulk at 0, and writes
build/gmid/DEVICE_CORNER.csv with the columns
  l_um, vgs (V), id_per_w (A/um), gm_id (1/V), vdsat (2 I_D/g_m, V), gm_gds, vth (V)
Usage: gmid/sweep.py [OUT_DIR]   (default build/gmid). gmid/lookup.py reads the tables.
The kit is $PDK_ROOT/sky130A/libs.tech/combined (continuous models, which stop at L = 20 um).
"""
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if "PDK_ROOT" not in os.environ:
    sys.exit("gmid: PDK_ROOT is not set; it names the folder that holds sky130A")
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 27), "ss": ("ss", 0), "ff": ("ff", 70)}
DEVICES = {
    "nfet_01v8": ("n", [0.5, 1, 2, 4, 8, 16, 20]),
    "pfet_01v8": ("p", [0.5, 1, 2, 4, 8, 16, 20]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8, 16, 20]),
}
W = 10.0
QUANTITIES = ("id", "gm", "gds", "vth")


def deck(device, kind, lengths, section, temp):
    sign = 1 if kind == "n" else -1
    inst = f"sky130_fd_pr__{device}"
    lines = [f"* gm/ID sweep of {device}", f".lib {PDK} {section}", f".temp {temp}", "vg g 0 0",
             "ed d 0 g 0 0.5"]
    saves, lets, names = ["g"], ["let vgs = abs(v(g))"], ["vgs"]
    for n, length in enumerate(lengths):
        lines.append(f"vb{n} d{n} d {0.2 * sign}")
        lines.append(f"xm{n} d{n} g 0 0 {inst} w={W} l={length} ad={W * 0.29} as={W * 0.29} "
                     f"pd={2 * (W + 0.29)} ps={2 * (W + 0.29)}")
        for q in QUANTITIES:
            saves.append(f"@m.xm{n}.m{inst}[{q}]")
            lets.append(f"let {q}{n} = abs(@m.xm{n}.m{inst}[{q}])")
            names.append(f"{q}{n}")
    lines += [".control", "save " + " ".join(saves), f"dc vg 0 {1.8 * sign} {0.01 * sign}", *lets,
              "wrdata sweep.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner, out_dir):
    kind, lengths = DEVICES[device]
    section, temp = CORNERS[corner]
    rows = []
    with tempfile.TemporaryDirectory() as tmp:
        Path(tmp, "d.sp").write_text(deck(device, kind, lengths, section, temp))
        done = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp, capture_output=True, text=True)
        data = Path(tmp, "sweep.txt")
        if done.returncode or not data.exists():
            sys.exit(f"gmid: ngspice failed for {device} at {corner}:\n{done.stdout[-2000:]}")
        for line in data.read_text().split("\n"):
            cols = [float(word) for word in line.split()]
            if not cols:
                continue
            values = cols[1::2]  # wrdata writes (scale, value) pairs
            vgs = values[0]
            for n, length in enumerate(lengths):
                ident, gm, gds, vth = values[1 + 4 * n: 5 + 4 * n]
                if ident > 0 and gm > 0 and vgs >= 0.05:
                    rows.append([length, round(vgs, 4), ident / W, gm / ident, 2 * ident / gm, gm / gds if gds else 0, vth])
    rows.sort(key=lambda row: (row[0], row[1]))
    out = Path(out_dir, f"{device}_{corner}.csv")
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "vgs", "id_per_w", "gm_id", "vdsat", "gm_gds", "vth"])
        writer.writerows(rows)
    return out


def main():
    out_dir = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gmid")
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=min(3, os.cpu_count() or 1)) as pool:
        for out in pool.map(lambda job: sweep(*job, out_dir), jobs):
            print(f"gmid: wrote {out}")


if __name__ == "__main__":
    main()
