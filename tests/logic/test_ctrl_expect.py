import math
import pathlib
import random
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ctrl_expect as ex  # noqa: E402


def rising(offset=0.0):
    return [offset + k for k in range(16)]


def test_ff_cold_path_by_hand():
    # 21.44 > 20 clears bit 3, 19.54 keeps bit 2, 20.48 clears bit 1, 20.03 clears bit 0
    gains, threshold = ex.FF_COLD_DB, ex.THRESHOLD_DB
    path, code = ex.sar_path(lambda c: ex.comparator(gains, threshold, c))
    assert path == [(8, 1), (4, 0), (6, 1), (5, 1)]
    assert code == 4


def test_corner_curves_from_the_model():
    # five corners, rising curves, and the same code as the model's own search
    curves = ex.gain_curves()
    assert sorted(curves) == sorted(ex.CORNERS)
    for corner, (gains, threshold) in curves.items():
        assert all(b > a for a, b in zip(gains, gains[1:])), corner
        assert 18.0 < threshold < 22.0, corner
        assert ex.sar_code(gains, threshold) == ex.model.trim_search(gains, threshold), corner


def test_sense_of_the_comparator():
    gains = rising(12.0)           # code 8 sits at 20 dB
    assert ex.comparator(gains, 19.0, 8) == 1
    assert ex.comparator(gains, 21.0, 8) == 0
    assert ex.comparator(gains, 20.0, 8) == 0   # equal is not above
    with pytest.raises(ex.CurveError):
        ex.comparator(gains, 20.0, 16)


def test_sar_on_steps():
    # threshold between code c and c + 1 of a rising curve gives c; equal to a gain keeps it
    for code in range(16):
        assert ex.sar_code(rising(), code + 0.5) == code
        assert ex.sar_code(rising(), float(code)) == code
    assert ex.sar_code(rising(), -1.0) == 0       # all above
    assert ex.sar_code(rising(), 99.0) == 15      # all below


def test_sar_against_crossing_both_directions():
    rng = random.Random(3)
    for _ in range(200):
        gains = sorted(rng.uniform(10.0, 30.0) for _ in range(16))
        if len(set(gains)) < 16:
            continue
        threshold = rng.uniform(8.0, 32.0)
        assert ex.sar_code(gains, threshold) == ex.crossing_code(gains, threshold)
    with pytest.raises(ex.CurveError):
        ex.crossing_code(list(reversed(rising())), 7.5)
    # a falling curve: the search still follows the comparator, to the far end
    assert ex.sar_code(list(reversed(rising())), 7.5) == 15


def test_sar_follows_the_comparator_on_a_dip():
    # a dip at code 12 ends the search there, though codes 9 to 11 are above the threshold
    gains = rising(12.0)
    gains[12] = 10.0
    path, code = ex.sar_path(lambda c: ex.comparator(gains, 20.5, c))
    assert [c for c, _ in path] == [8, 12, 14, 13]
    assert code == 12


def test_bad_curves_fail():
    for gains, threshold in ((rising()[:15], 7.5), (rising() + [16.0], 7.5), (rising(), math.nan),
                             (rising()[:-1] + [math.inf], 7.5), (["a"] * 16, 7.5), (None, 7.5)):
        with pytest.raises(ex.CurveError):
            ex.sar_code(gains, threshold)
    with pytest.raises(ex.CurveError):
        ex.sar_path(lambda c: 2)


def test_decode_and_sat():
    assert [ex.decode(g) for g in range(4)] == [0b000, 0b100, 0b110, 0b111]
    assert [ex.saturated(c) for c in range(16)] == [1] + [0] * 14 + [1]
