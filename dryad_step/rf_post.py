"""Figures of the rf bench from the files its deck writes in the run folder."""
import pathlib
import sys

from dryad_step import sparams, transient, wrdata
from dryad_step.figures import gain_figures, noise_figures, output_figures
from dryad_step.wrdata import MeasurementError

STATES = ("pre", "l3", "l2", "l1", "l0")


def read_modes(folder):
    """Frequency grid, Sdd and Scc (n, 2, 2) of every state; all states on one grid."""
    frequency = None
    sdd, scc = {}, {}
    for state in STATES:
        grid, s = sparams.read_state(folder, state)
        if frequency is None:
            frequency = grid
        elif grid.shape != frequency.shape or (abs(grid - frequency) > 1e3).any():
            raise MeasurementError(f"{folder}: sp_{state} has another frequency grid than sp_{STATES[0]}")
        sdd[state], scc[state] = sparams.mixed_mode(grid, s)
    return frequency, sdd, scc


def supply(environ, name):
    if name not in environ:
        raise MeasurementError(f"{name} not set")
    try:
        return float(environ[name])
    except ValueError:
        raise MeasurementError(f"{name} = '{environ[name]}' is not a number") from None


def measure(folder, environ):
    """Yields (group, figures or the error that stopped it)."""
    folder = pathlib.Path(folder)
    try:
        frequency, sdd, scc = read_modes(folder)
        yield "sp", {**gain_figures(frequency, sdd), **output_figures(frequency, sdd, scc)}
    except MeasurementError as error:
        yield "sp", error
    try:
        frequency, s = sparams.read_state(folder, "l3")
        sdd_top, _ = sparams.mixed_mode(frequency, s)
        noise_frequency, onoise = wrdata.read(folder / "noise_l3.txt", 1)
        yield "noise", noise_figures(noise_frequency, onoise[:, 0], frequency, sdd_top)
    except MeasurementError as error:
        yield "noise", error
    try:
        vdda, vddd = supply(environ, "SIGNOFF_VDD"), supply(environ, "SIGNOFF_VDDD")
        time, values = wrdata.read(folder / "tran.txt", len(transient.VECTORS))
        yield "tran", transient.tran_figures(time, values, vdda, vddd)
    except MeasurementError as error:
        yield "tran", error


def main(environ, out=sys.stdout, err=sys.stderr):
    if not environ.get("SIGNOFF_DIR"):
        print("rf_post: SIGNOFF_DIR not set", file=err)
        return 2
    failed = False
    for group, result in measure(environ["SIGNOFF_DIR"], environ):
        if isinstance(result, MeasurementError):
            print(f"rf_post: {group}: {result}", file=err)
            failed = True
            continue
        for name, value in result.items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", file=out)
    return 1 if failed else 0
