import numpy as np
import pytest

from dryad_step import MeasurementError, wrdata

GOOD = (" 1.0e+09  0.5 -0.1  1.0e+09  0.2  0.3\n"
        " 2.0e+09  0.4 -0.2  2.0e+09  0.1  0.3\n")


def write(tmp_path, text):
    path = tmp_path / "sp.txt"
    path.write_text(text)
    return path


def test_complex_vectors(tmp_path):
    scale, values = wrdata.read(write(tmp_path, GOOD), 2, complex_values=True)
    np.testing.assert_array_equal(scale, [1e9, 2e9])
    np.testing.assert_array_equal(values, [[0.5 - 0.1j, 0.2 + 0.3j], [0.4 - 0.2j, 0.1 + 0.3j]])


def test_real_vectors(tmp_path):
    scale, values = wrdata.read(write(tmp_path, "0 1 0 -2\n1e-9 3 1e-9 -4\n"), 2)
    np.testing.assert_array_equal(values, [[1, -2], [3, -4]])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (GOOD.replace(" 0.3\n", "\n", 1), "row 1: 5 columns, expected 6 for 2 complex vectors"),
    (GOOD + " 3.0e+09  0.4 -0.2  3.0e+09  0.1\n", "row 3: 5 columns"),
    (GOOD.replace("0.4", "0.4x"), "row 2: '0.4x' is not a number"),
    (GOOD.replace("0.4", "nan"), "row 2: nan or inf"),
    (GOOD.splitlines()[0] + "\n", "1 rows, expected at least 2"),
    (GOOD.replace(" 2.0e+09  0.1", " 2.5e+09  0.1"), "do not share one scale"),
    ("".join(reversed(GOOD.splitlines(keepends=True))), "goes backwards"),
])
def test_garbled(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        wrdata.read(write(tmp_path, text), 2, complex_values=True)


def test_real_file_read_as_complex(tmp_path):
    with pytest.raises(MeasurementError, match="4 columns, expected 6"):
        wrdata.read(write(tmp_path, "0 1 0 -2\n1e-9 3 1e-9 -4\n"), 2, complex_values=True)


def test_missing(tmp_path):
    with pytest.raises(MeasurementError, match="sp_l3_e1.txt: missing"):
        wrdata.read(tmp_path / "sp_l3_e1.txt", 4, complex_values=True)
