#!/usr/bin/env python3
"""Datasheet plots from one rf bench run folder (sp_*, noise_l3.txt, tran.txt).

    python scripts/datasheet_plots.py RUN_FOLDER OUT_FOLDER [--label TEXT]

Writes sdd21.png, match.png, nf.png, mu.png and search.png into OUT_FOLDER. The layout
pictures come from `make layout-png`.
"""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from dryad_step import sparams, transient, wrdata  # noqa: E402
from dryad_step.figures import BAND_HZ, LEVELS  # noqa: E402
from dryad_step.noise import noise_figure_db  # noqa: E402
from dryad_step.rf_post import read_modes  # noqa: E402
from dryad_step.stability import mu  # noqa: E402
from dryad_step.wrdata import MeasurementError  # noqa: E402

LEVEL_NAMES = {"l3": "g = 11", "l2": "g = 10", "l1": "g = 01", "l0": "g = 00"}
SIZE_IN = (5.2, 3.2)
DPI = 80
SAMPLE_DELAY_S = 2.5e-9


def new_axes(title, label):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    return figure, axes


def shade_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)


def log_axis(axes):
    axes.set_xscale("log")
    axes.set_xlim(0.5, 20)
    axes.set_xticks([0.5, 1, 2, 4.5, 10, 20])
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_gain(frequency, sdd, out, label):
    figure, axes = new_axes("Sdd21 at the four gain levels, after trim", label)
    shade_band(axes)
    for level in LEVELS:
        axes.plot(frequency / 1e9, sparams.db(sdd[level][:, 1, 0]), label=LEVEL_NAMES[level])
    log_axis(axes)
    axes.set_ylim(-30, 25)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.legend(fontsize=7, loc="lower center")
    save(figure, out / "sdd21.png")


def plot_match(frequency, sdd, out, label):
    figure, axes = new_axes("Sdd11 (solid) and Sdd22 (dashed), four levels", label)
    shade_band(axes)
    for level in LEVELS:
        line, = axes.plot(frequency / 1e9, sparams.db(sdd[level][:, 0, 0]), label=LEVEL_NAMES[level])
        axes.plot(frequency / 1e9, sparams.db(sdd[level][:, 1, 1]), "--", color=line.get_color())
    axes.set_xlim(2, 8)
    axes.set_ylim(-25, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.legend(fontsize=7, loc="lower left")
    save(figure, out / "match.png")


def plot_noise(run, frequency, sdd, out, label):
    noise_frequency, onoise = wrdata.read(run / "noise_l3.txt", 1)
    sdd21 = np.interp(noise_frequency, frequency, sdd["l3"][:, 1, 0].real) \
        + 1j * np.interp(noise_frequency, frequency, sdd["l3"][:, 1, 0].imag)
    nf = noise_figure_db(onoise[:, 0], sdd21)
    figure, axes = new_axes("Noise figure at the top level (.noise estimate)", label)
    shade_band(axes)
    axes.plot(noise_frequency / 1e9, nf, "o-", markersize=3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_ylim(0, 5)
    save(figure, out / "nf.png")


def plot_mu(frequency, sdd, scc, out, label):
    figure, axes = new_axes("Edwards-Sinsky mu, differential (solid), common mode (dashed)", label)
    for level in LEVELS:
        line, = axes.plot(frequency / 1e9, mu(sdd[level]), label=LEVEL_NAMES[level])
        axes.plot(frequency / 1e9, mu(scc[level]), "--", color=line.get_color())
    axes.axhline(1.0, color="k", linewidth=0.8)
    log_axis(axes)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("mu")
    axes.legend(fontsize=7)
    save(figure, out / "mu.png")


def plot_search(run, out, label, vddd):
    time, values = wrdata.read(run / "tran.txt", len(transient.VECTORS))
    waves = dict(zip(transient.VECTORS, values.T))
    threshold = vddd / 2
    strobes = transient.crossings(time, waves["cmp_clk"], threshold, +1)
    if strobes.size == 0:
        raise MeasurementError("tran: cmp_clk never rises")

    # the code read half a clock period after each rising edge, clear of the bits' skew
    edges = transient.crossings(time, waves["clk"], threshold, +1)
    reads = edges + SAMPLE_DELAY_S
    reads = reads[reads < time[-1]]
    code = np.zeros_like(reads)
    for bit in transient.CODE_BITS:
        code = 2 * code + (np.interp(reads, time, waves[bit]) > threshold)
    strobe_code = code[np.searchsorted(reads, strobes) - 1]

    figure, axes = new_axes("Power-up search at 4.5 GHz, -30 dBm tone", label)
    axes.plot(time * 1e9, (waves["det"] - waves["rep"]) * 1e3, linewidth=0.8, label="det - rep")
    for when in strobes:
        axes.axvline(when * 1e9, color="0.6", linewidth=0.6)
    axes.axhline(0, color="k", linewidth=0.6)
    axes.set_ylim(-40, 40)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("det - rep (mV)")
    code_axes = axes.twinx()
    code_axes.step(reads * 1e9, code, where="post", color="tab:red", linewidth=1.0, label="trim code")
    code_axes.plot(strobes * 1e9, strobe_code, "o", color="tab:red", markersize=3)
    code_axes.set_ylim(-0.5, 15.5)
    code_axes.set_ylabel("trim code", color="tab:red")
    save(figure, out / "search.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=pathlib.Path, help="an rf bench run folder")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--label", default="", help="names the run on every plot")
    parser.add_argument("--vddd", type=float, default=1.2, help="the run's logic supply (V)")
    args = parser.parse_args(argv)

    if not args.run.is_dir():
        print(f"datasheet_plots: {args.run}: no such run folder", file=sys.stderr)
        return 2
    label = args.label or str(args.run)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        frequency, sdd, scc = read_modes(args.run)
        plot_gain(frequency, sdd, args.out, label)
        plot_match(frequency, sdd, args.out, label)
        plot_noise(args.run, frequency, sdd, args.out, label)
        plot_mu(frequency, sdd, scc, args.out, label)
        plot_search(args.run, args.out, label, args.vddd)
    except MeasurementError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
