"""Four-port S-parameters from the e1..e4 excitation files, and their mixed-mode two-ports."""
import pathlib

import numpy as np
import skrf

from dryad_step import wrdata
from dryad_step.wrdata import MeasurementError

Z0 = 50.0

# ports 1 rfin_p, 2 rfin_n, 3 rfout_p, 4 rfout_n: se2gmm pairs consecutive ports
PORTS = 4


def read_state(folder, state):
    """Frequency and single-ended S (n, 4, 4) of one state.

    File e<j> holds the port voltages with 1 V EMF behind port j's 50 ohm and the other
    sources at 0 V, so S_ij = 2 v_i - delta_ij.
    """
    folder = pathlib.Path(folder)
    frequency = None
    excitations = []
    for port in range(1, PORTS + 1):
        path = folder / f"sp_{state}_e{port}.txt"
        scale, voltages = wrdata.read(path, PORTS, complex_values=True)
        if frequency is None:
            frequency = scale
        elif scale.shape != frequency.shape or not np.allclose(scale, frequency, rtol=1e-9):
            raise MeasurementError(f"{path}: frequency grid differs from sp_{state}_e1.txt")
        excitations.append(voltages)

    voltage = np.stack(excitations, axis=2)
    return frequency, 2 * voltage - np.eye(PORTS)


def mixed_mode(frequency, s):
    """Differential-mode and common-mode two-ports (Sdd, Scc), each (n, 2, 2)."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)
    network.se2gmm(p=2)
    return network.s[:, :2, :2], network.s[:, 2:, 2:]


def db(s):
    return 20 * np.log10(np.abs(s))
