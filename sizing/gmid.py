"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from the kit's models, one CSV per device, corner and length."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

LENGTHS = [0.13, 0.26, 0.5, 1.0]
WIDTH = 1.0
VDS = 0.6
PARAMS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]


def deck(device):
    sign = 1 if device == "nmos" else -1
    lines = ["vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"xm{index} d{index} g 0 0 sg13_lv_{device} w={WIDTH}u l={length}u ng=1")
        saves += [f"@n.xm{index}.nsg13_lv_{device}[{name}]" for name in PARAMS]
    stop = sign * 1.0
    step = sign * 0.01
    return "\n".join(lines + [
        ".control",
        "save " + " ".join(saves),
        f"dc vg 0 {stop} {step}",
        "wrdata table.txt " + " ".join(saves),
        ".endc",
    ])


def tables(device, corner, folder):
    spice.run(deck(device), corner, folder=folder)
    data = np.loadtxt(Path(folder) / "table.txt", ndmin=2)
    # wrdata writes a sweep column before every vector
    columns = data[:, 1::2]
    vgs = np.abs(data[:, 0])
    out = {}
    for index, length in enumerate(LENGTHS):
        ids, gm, gds, cgg, cgsol, cgdol = (np.abs(columns[:, index * len(PARAMS) + k]) for k in range(len(PARAMS)))
        ctotal = cgg + cgsol + cgdol
        with np.errstate(divide="ignore", invalid="ignore"):
            out[length] = np.column_stack([
                vgs, gm / ids, ids / WIDTH, gm / gds, gm / (2 * math.pi * ctotal),
                ids, gm, gds, ctotal,
            ])
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    header = "vgs_v,gm_id_per_v,id_w_a_per_um,gm_gds,ft_hz,id_a,gm_s,gds_s,cgg_f"
    for corner in args.corners.split(","):
        for device in ("nmos", "pmos"):
            with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
                result = tables(device, corner, folder)
            for length, table in result.items():
                path = out / f"{device}_{corner}_l{length:g}.csv"
                np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.6g")
            print(f"{device} {corner}: {len(result)} tables")


if __name__ == "__main__":
    main()
