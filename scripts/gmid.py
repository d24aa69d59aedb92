#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, built in ngspice through signoff's model header."""
import argparse
import pathlib
import subprocess
import sys

import numpy as np

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
COLUMNS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]


def read_sweep(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns, found {data.shape[1]}")
    vgs = np.abs(data[:, 0])
    return vgs, {name: np.abs(data[:, 2 * k + 1]) for k, name in enumerate(COLUMNS)}


def table(vgs, sweep):
    # per um of width; overlap caps counted in Cgg for fT
    cgg = sweep["cgg"] + sweep["cgsol"] + sweep["cgdol"]
    ids = np.maximum(sweep["ids"], 1e-15)
    return np.column_stack([
        vgs,
        sweep["gm"] / ids,
        ids * 1e6,
        sweep["gm"] / (2 * np.pi * cgg) / 1e9,
        sweep["gm"] / np.maximum(sweep["gds"], 1e-15),
        cgg * 1e15,
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()

    run = subprocess.run(["signoff", "sim", "signoff/dryad_step.toml", "gmid",
                          "--corner", args.corner, "--samples", "0"],
                         capture_output=True, text=True)
    print(run.stdout, end="")
    folder = pathlib.Path("build/signoff/dryad_step.sim.gmid/spec/gmid") / args.corner
    out = pathlib.Path(args.out) / args.corner
    out.mkdir(parents=True, exist_ok=True)
    header = "vgs_V gm_id_perV id_w_uA_per_um ft_GHz gm_gds cgg_fF_per_um"
    for kind, prefix in (("nmos", "xn"), ("pmos", "xp")):
        for index, length in enumerate(LENGTHS_UM, start=1):
            source = folder / f"gmid_{prefix}{index}.txt"
            if not source.exists():
                sys.exit(f"gmid: {source} missing; the sweep failed (see its run.log)")
            vgs, sweep = read_sweep(source)
            target = out / f"{kind}_l{length:g}.tsv"
            np.savetxt(target, table(vgs, sweep), fmt="%.5g", header=header)
            print(f"wrote {target}")


if __name__ == "__main__":
    main()
