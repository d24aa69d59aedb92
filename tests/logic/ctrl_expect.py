"""What dryad_ctrl must do, computed in Python: gain curves, the SAR's path and code, decode(g).

The cocotb bench (cocotb_ctrl.py) holds the RTL to these.
"""
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from dryad_step import model  # noqa: E402

CODES = 16
RESET_CODE = 0b1000

# the model's parameters at the five corners (make model-params)
PARAMS = ROOT / "tests" / "cases" / "model_params"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# a known curve for hand-worked cases: Sdd21 at 4.5 GHz, top level, codes 0..15, ff_cold,
# from the range bench on transistors
FF_COLD_DB = [17.34, 17.93, 18.50, 19.03, 19.54, 20.03, 20.48, 20.92,
              21.44, 21.98, 22.50, 22.98, 23.44, 23.87, 24.28, 24.67]
THRESHOLD_DB = 20.0


class CurveError(ValueError):
    pass


def check_curve(gains, threshold):
    """16 finite gains in dB and a finite threshold, as floats; else CurveError."""
    try:
        gains = [float(x) for x in gains]
        threshold = float(threshold)
    except (TypeError, ValueError) as error:
        raise CurveError(f"gain curve or threshold is not numbers: {error}") from None
    if len(gains) != CODES:
        raise CurveError(f"gain curve has {len(gains)} codes, not {CODES}")
    if not all(math.isfinite(x) for x in gains + [threshold]):
        raise CurveError("gain curve or threshold is not finite")
    return gains, threshold


def gain_curves():
    """The model's curves at each corner: {corner: (16 gains in dB, threshold in dB)}."""
    curves = {}
    for corner in CORNERS:
        params = model.load_params(PARAMS / f"{corner}.json")
        curves[corner] = check_curve(model.top_gain_per_code(params), model.threshold_db(params))
    return curves


def comparator(gains, threshold, code):
    """cmp at a strobe: 1 if the gain at the trim code is above the threshold (too high)."""
    if not 0 <= code < CODES:
        raise CurveError(f"trim code {code} outside 0..15")
    return 1 if gains[code] > threshold else 0


def sar_path(decide):
    """The search over decide(code) -> cmp: [(trial code, cmp)] for bits 3..0, and the code.

    From 1000: set the bit under test, strobe, clear it on cmp = 1.
    """
    code, path = RESET_CODE, []
    for bit in (3, 2, 1, 0):
        code |= 1 << bit
        cmp = decide(code)
        if cmp not in (0, 1):
            raise CurveError(f"comparator gave {cmp!r}, not 0 or 1")
        path.append((code, cmp))
        if cmp:
            code &= ~(1 << bit)
    return path, code


def sar_code(gains, threshold):
    """The code that the search must find on this curve (any shape)."""
    gains, threshold = check_curve(gains, threshold)
    return sar_path(lambda code: comparator(gains, threshold, code))[1]


def crossing_code(gains, threshold):
    """On a rising curve: the highest code whose gain is not above the threshold, else 0."""
    gains, threshold = check_curve(gains, threshold)
    if any(b <= a for a, b in zip(gains, gains[1:])):
        raise CurveError("crossing_code needs a strictly rising curve")
    below = [code for code, gain in enumerate(gains) if gain <= threshold]
    return max(below) if below else 0


def saturated(code):
    return 1 if code in (0b0000, 0b1111) else 0


def decode(g):
    """sh[2:0] for the gain level g[1:0] (thermometer: 00 -> 000 ... 11 -> 111)."""
    return {0: 0b000, 1: 0b100, 2: 0b110, 3: 0b111}[g]
