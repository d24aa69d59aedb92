import numpy as np
import pytest

from conftest import SP_GRID, single_ended, write_state
from dryad_step import MeasurementError, sparams

SDD = np.array([[0.1 + 0.05j, 0.02 - 0.01j],
                [8 - 6j, 0.3j]])
SCC = np.array([[0.5, 0.04],
                [0.2 + 0.1j, -0.4]])


def test_mode_two_ports_in_order():
    frequency = np.array([4.2e9, 4.5e9])
    sdd, scc = sparams.mixed_mode(frequency, single_ended(np.stack([SDD, SDD]), np.stack([SCC, SCC])))

    np.testing.assert_allclose(sdd[1], SDD, atol=1e-12)
    np.testing.assert_allclose(scc[1], SCC, atol=1e-12)
    assert sparams.db(sdd[1, 1, 0]) == pytest.approx(20.0, abs=0.01)
    assert sparams.db(sdd[1, 0, 1]) == pytest.approx(20 * np.log10(abs(0.02 - 0.01j)), abs=0.01)


def test_doubled_transmission_reads_6_db_higher():
    frequency = np.array([4.5e9])
    doubled = SDD.copy()
    doubled[1, 0] *= 2
    sdd, _ = sparams.mixed_mode(frequency, single_ended(doubled[None], SCC[None]))
    assert sparams.db(sdd[0, 1, 0]) == pytest.approx(26.02, abs=0.01)


def test_ports_numbered_in_and_out_break_the_pairing():
    # independent halves of gain 10, numbered 1 rfin_p, 2 rfout_p, 3 rfin_n, 4 rfout_n
    half = np.array([[0.2, 0.01], [10.0, 0.3]])
    right = single_ended(half[None], half[None])
    wrong = right[:, [0, 2, 1, 3]][:, :, [0, 2, 1, 3]]
    frequency = np.array([4.5e9])
    assert abs(sparams.mixed_mode(frequency, right)[0][0, 1, 0]) == pytest.approx(10.0)
    assert abs(sparams.mixed_mode(frequency, wrong)[0][0, 1, 0]) < 1.0


def test_reader_gives_s_from_port_voltages(tmp_path):
    s = single_ended(np.broadcast_to(SDD, (len(SP_GRID), 2, 2)), np.broadcast_to(SCC, (len(SP_GRID), 2, 2)))
    write_state(tmp_path, "l3", SP_GRID, s)

    frequency, read = sparams.read_state(tmp_path, "l3")
    np.testing.assert_allclose(frequency, SP_GRID)
    np.testing.assert_allclose(read, s, atol=1e-9)
    sdd, _ = sparams.mixed_mode(frequency, read)
    assert sparams.db(sdd[0, 1, 0]) == pytest.approx(20.0, abs=0.01)


def test_reader_rejects_a_file_on_another_grid(tmp_path):
    s = single_ended(np.broadcast_to(SDD, (len(SP_GRID), 2, 2)), np.broadcast_to(SCC, (len(SP_GRID), 2, 2)))
    write_state(tmp_path, "l3", SP_GRID, s)
    shifted = tmp_path / "other"
    shifted.mkdir()
    write_state(shifted, "l3", SP_GRID + 1e6, s)
    (shifted / "sp_l3_e3.txt").replace(tmp_path / "sp_l3_e3.txt")
    with pytest.raises(MeasurementError, match="sp_l3_e3.txt: frequency grid differs"):
        sparams.read_state(tmp_path, "l3")
