#!/usr/bin/env python3
"""The routed trim_sar for the datasheet: python3 flow/png.py ORFS_DIR OUT.png

ORFS_DIR is the flow's work folder of a run of flow/run.sh (make flow: build/flow/spec/flow/tt/orfs).
Reads the picture of the routed block that the flow's final report saves (final_routing.webp.png,
a PNG despite its name), the die from 6_final.def and the cell counts from 6_report.log, and writes
a smaller PNG with a title. Needs matplotlib (and Pillow, which matplotlib brings).
"""
import re
import sys
from pathlib import Path

import io

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

BASE = "sky130hd/trim_sar/base"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 flow/png.py ORFS_DIR OUT.png")
    orfs, out = Path(sys.argv[1]), Path(sys.argv[2])
    picture = orfs / "reports" / BASE / "final_routing.webp.png"
    def_text = (orfs / "results" / BASE / "6_final.def").read_text()
    report = (orfs / "logs" / BASE / "6_report.log").read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text)[1])
    x0, y0, x1, y1 = (float(v) / units for v in re.search(
        r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", def_text).groups())
    counts = {name.strip(): int(count) for name, count in
              re.findall(r"(?m)^  ([A-Za-z][A-Za-z -]+?)\s{2,}(\d+)\s+[\d.]+$", report)}
    registers = counts.get("Sequential cell")
    logic = sum(count for name, count in counts.items()
                if name not in ("Fill cell", "Tap cell", "Total", "Sequential cell"))
    if registers is None or not logic:
        sys.exit(f"flow/png.py: no cell type report in {orfs / 'logs' / BASE / '6_report.log'}")
    image = mpimg.imread(picture)
    fig, ax = plt.subplots(figsize=(5.6, 5.9), dpi=90)
    ax.imshow(image, interpolation="antialiased")
    ax.set_axis_off()
    ax.set_title(f"trim_sar routed: stock OpenROAD flow, sky130_fd_sc_hd\n"
                 f"die {x1 - x0:.0f} x {y1 - y0:.0f} um; {registers} registers, {logic} other cells "
                 f"(buffers included); make flow", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    # A palette of 48 colours keeps the file small (the flow's picture has few colours of its own).
    Image.open(buffer).convert("RGB").quantize(colors=48).save(out, optimize=True)
    print(f"flow/png.py: wrote {out} from {picture}")


if __name__ == "__main__":
    main()
