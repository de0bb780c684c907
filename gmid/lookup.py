#!/usr/bin/env python3
"""Reads the gm/ID tables of gmid/sweep.py: the width, V_GS and V_dsat that give a current at a gm/ID.

  gmid/lookup.py DEVICE CORNER L_UM ID_A GM_ID      e.g. gmid/lookup.py nfet_01v8 tt 4 10e-6 25
prints W (um), V_GS, V_dsat = 2 I_D/g_m, g_m/g_ds and the current density, interpolated in gm/ID at
the table's nearest length. As a module: point(device, corner, l, gm_id) returns the same as a dict.
"""
import csv
import sys
from pathlib import Path

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"


def table(device, corner):
    path = TABLES / f"{device}_{corner}.csv"
    if not path.exists():
        sys.exit(f"lookup: {path} is missing; run 'make gmid'")
    with path.open() as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def point(device, corner, length, gm_id):
    rows = table(device, corner)
    lengths = sorted({row["l_um"] for row in rows})
    near = min(lengths, key=lambda value: abs(value - length))
    curve = sorted((row for row in rows if row["l_um"] == near), key=lambda row: -row["gm_id"])  # weak to strong
    for low, high in zip(curve, curve[1:]):
        if low["gm_id"] >= gm_id >= high["gm_id"]:
            share = (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"] or 1)
            found = {key: low[key] + share * (high[key] - low[key]) for key in low}
            found["l_um"] = near
            return found
    sys.exit(f"lookup: gm/ID {gm_id} lies outside {device} {corner} L={near} "
             f"({curve[-1]['gm_id']:.1f} .. {curve[0]['gm_id']:.1f})")


def main():
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    device, corner, length, current, gm_id = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]), float(sys.argv[5])
    found = point(device, corner, length, gm_id)
    width = current / found["id_per_w"]
    print(f"{device} {corner} L={found['l_um']:g} I={current:g} gm/ID={gm_id:g}: W={width:.3g} um  "
          f"VGS={found['vgs']:.3f} V  Vdsat={found['vdsat']:.3f} V  gm/gds={found['gm_gds']:.0f}  "
          f"ID/W={found['id_per_w']:.3g} A/um  Vth={found['vth']:.3f} V")


if __name__ == "__main__":
    main()
