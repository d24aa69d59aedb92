"""Reader for ngspice wrdata files (scale, then re im or one value, for every vector)."""
import pathlib

import numpy as np


class MeasurementError(Exception):
    """A simulation output that cannot be measured."""


def read(path, vectors, complex_values=False, min_rows=2):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise MeasurementError(f"{path}: empty")

    width = 3 if complex_values else 2
    kind = "complex" if complex_values else "real"
    for number, row in enumerate(rows, start=1):
        if len(row) != width * vectors:
            raise MeasurementError(f"{path}, row {number}: {len(row)} columns, expected "
                                   f"{width * vectors} for {vectors} {kind} vectors")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=1):
            for token in row:
                try:
                    float(token)
                except ValueError:
                    raise MeasurementError(f"{path}, row {number}: '{token}' is not a number") from None
        raise
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise MeasurementError(f"{path}, row {np.flatnonzero(bad)[0] + 1}: nan or inf")
    if len(data) < min_rows:
        raise MeasurementError(f"{path}: {len(data)} rows, expected at least {min_rows}")

    scale = data[:, 0]
    if not np.allclose(data[:, ::width], scale[:, None], rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: the vectors do not share one scale")
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: scale (time or frequency) goes backwards")

    if complex_values:
        return scale, data[:, 1::3] + 1j * data[:, 2::3]
    return scale, data[:, 1::2]
