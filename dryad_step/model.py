"""Model of dryad-step at 4.5 GHz, with its parameters from block simulations (benches/model.py).

Every quantity is the differential half circuit: 50 ohm source and load a side, voltages and
currents of the p side under antisymmetric drive, so Sdd21 = 2 v_out / E. Impedances of the
passives and admittances of the blocks are complex, at 4.5 GHz.
"""
import json
import math
import pathlib

import numpy as np
from scipy.constants import k as BOLTZMANN

from dryad_step.transient import crossings

FREQ = 4.5e9
RS = 50.0
RL = 50.0
T0 = 290.0
CODES = 16
LEVELS = (3, 2, 1, 0)

# shunt legs on at each level (the gain decoder: g = 11 top, 00 lowest)
LEVEL_LEGS = {3: (), 2: (0,), 1: (0, 1), 0: (0, 1, 2)}

# calibration tone, -30 dBm available, differential: P = E^2 / 200 ohm with E a side's peak EMF
TONE_DBM = -30.0
TARGET_DB = 20.0

# the calibration source that the datasheet asks for: tone level within +/-0.1 dB, VSWR at
# most 1.25 (about 0.3 dB against Sdd11 near -10 dB): 0.4 dB of the 1.5 dB budget off-chip
TONE_TOLERANCE_DB = 0.1
SOURCE_VSWR = 1.25

PASSIVES = ("Lg", "Cgap", "Cb", "Ld1", "Rq1", "Cd1", "Cc", "Cg2", "Ld2", "Cd2", "Co", "Cout", "Ro")


class ModelError(Exception):
    """Parameters the model cannot use: missing, garbled or out of range."""


# parameters

def _complex(value, where):
    try:
        re, im = value
        number = complex(float(re), float(im))
    except (TypeError, ValueError):
        raise ModelError(f"{where}: expected [re, im], got {value!r}") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ModelError(f"{where}: not finite")
    return number


def _real(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: expected a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{where}: not finite")
    return number


def _matrix(value, where):
    if not isinstance(value, list) or len(value) != 2 or any(not isinstance(row, list) or len(row) != 2 for row in value):
        raise ModelError(f"{where}: expected a 2 x 2 matrix of [re, im]")
    return np.array([[_complex(value[r][c], f"{where}[{r}][{c}]") for c in range(2)] for r in range(2)])


def need(params, *path):
    """params[path[0]][path[1]]...; a missing key is a ModelError naming the whole path."""
    node = params
    for depth, key in enumerate(path):
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"parameter {'.'.join(map(str, path[:depth + 1]))} missing")
        node = node[key]
    return node


def _list(params, length, *path):
    value = need(params, *path)
    if not isinstance(value, list) or len(value) != length:
        raise ModelError(f"parameter {'.'.join(path)}: expected {length} entries")
    return value


def load_params(path):
    """The bench's JSON; raises ModelError when the file is missing or garbled."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise ModelError(f"{path}: not a JSON object")
    for name in PASSIVES:
        _complex(need(params, "passives", name), f"passives.{name}")
    return params


def passive(params, name):
    return _complex(need(params, "passives", name), f"passives.{name}")


def stage1_y(params, code):
    return _matrix(_list(params, CODES, "stage1", "y")[code], f"stage1.y[{code}]")


def stage2_y(params, code, level):
    return _matrix(_list(params, CODES, "stage2", "y")[code][level], f"stage2.y[{code}][{level}]")


def detector_admittance(params, state):
    return _complex(need(params, "detector", f"y_in_{state}"), f"detector.y_in_{state}")


# stage 2: the current division at the cascode node x

def current_division(gm_cas, y_x, y_legs):
    """Share of the input device's signal current that the cascode passes to the drain."""
    return gm_cas / (gm_cas + y_x + y_legs)


def legs_admittance(legs, level):
    """Admittance the legs on at this level add at x (legs: {leg index: admittance})."""
    missing = [leg for leg in LEVEL_LEGS[level] if leg not in legs]
    if missing:
        raise ModelError(f"shunt leg {missing[0]} missing")
    return sum((complex(legs[leg]) for leg in LEVEL_LEGS[level]), 0j)


def stage2_gm(gm2, gm_cas, y_x, legs, level):
    """Gm2(level) = gm2 gm_cas / (gm_cas + y_x + Y_legs(level))."""
    return gm2 * current_division(gm_cas, y_x, legs_admittance(legs, level))


def x_node(params, code):
    """gm2, gm_cas, y_x and the legs {0, 1, 2} of stage 2 at a trim code.

    The block gives, at each level, y21 = i_d / v_g and a = v_x / v_g with the drain shorted.
    The input device draws gm2 v_g out of x (gm2 from its operating point), so the total
    admittance at x is -gm2 / a; the cascode draws gm_cas v_x, so i_d = -gm_cas v_x and
    gm_cas = -y21 / a; a leg is what it adds at x when it turns on.
    """
    gm2 = _real(_list(params, CODES, "stage2", "gm")[code], f"stage2.gm[{code}]")
    x_gain = _list(params, CODES, "stage2", "x_gain")[code]
    if not isinstance(x_gain, list) or len(x_gain) != 4:
        raise ModelError(f"stage2.x_gain[{code}]: expected four levels")
    a = {level: _complex(x_gain[level], f"stage2.x_gain[{code}][{level}]") for level in LEVELS}
    if gm2 <= 0 or any(value == 0 for value in a.values()):
        raise ModelError(f"stage 2 at code {code}: gm or x gain is zero")
    y_total = {level: -gm2 / a[level] for level in LEVELS}
    gm_cas = -stage2_y(params, code, 3)[1, 0] / a[3]
    y_x = y_total[3] - gm_cas
    legs = {0: y_total[2] - y_total[3], 1: y_total[1] - y_total[2], 2: y_total[0] - y_total[1]}
    return gm2, gm_cas, y_x, legs


# the chain

def chain(params, code, level, detector="off", legs=None):
    """Named factors of Sdd21 = 2 A_in (-Gm1 Z1) A_cc (-Gm2 Z2) A_out, and Sdd11.

    legs overrides the legs' admittances at x ({leg index: admittance}).
    """
    z = {name: passive(params, name) for name in PASSIVES}
    y1 = stage1_y(params, code)
    y2 = stage2_y(params, code, level)
    gm2, gm_cas, y_x, measured_legs = x_node(params, code)
    legs = measured_legs if legs is None else legs
    gm1 = y1[1, 0]
    gm2_level = stage2_gm(gm2, gm_cas, y_x, legs, level)

    # output: Co into the 50 ohm port, the 1.5 kOhm, the pad and the detector's input
    y_port = 1 / RL + 1 / z["Ro"] + 1 / z["Cout"] + detector_admittance(params, detector)
    z_port = 1 / y_port
    a_out = z_port / (z["Co"] + z_port)
    y_load2 = 1 / z["Ld2"] + 1 / z["Cd2"] + 1 / (z["Co"] + z_port)
    z2 = 1 / (y2[1, 1] + y_load2)

    # interstage: Ld1 || Rq1 and Cc into stage 2's input
    y_in2 = y2[0, 0] - y2[0, 1] * gm2_level * z2
    y_g2 = 1 / z["Cg2"] + y_in2
    a_cc = (1 / y_g2) / (z["Cc"] + 1 / y_g2)
    y_load1 = 1 / z["Ld1"] + 1 / z["Rq1"] + 1 / z["Cd1"] + 1 / (z["Cc"] + 1 / y_g2)
    z1 = 1 / (y1[1, 1] + y_load1)

    # input: Lg, the pad, Cb into stage 1's gate
    y_in1 = y1[0, 0] - y1[0, 1] * gm1 * z1
    z_gate = z["Cb"] + 1 / y_in1
    y_gap = 1 / z["Cgap"] + 1 / z_gate
    z_in = z["Lg"] + 1 / y_gap
    a_in = (1 / y_gap) / (RS + z_in) * (1 / y_in1) / z_gate

    sdd21 = 2 * a_in * (-gm1 * z1) * a_cc * (-gm2_level * z2) * a_out
    return {
        "a_in": a_in, "gm1": gm1, "z1": z1, "a_cc": a_cc, "gm2": gm2_level,
        "division": current_division(gm_cas, y_x, legs_admittance(legs, level)),
        "z2": z2, "a_out": a_out, "z_in": z_in, "y_in2": y_in2, "sdd11": (z_in - RS) / (z_in + RS), "sdd21": sdd21,
    }


def db(value):
    return 20 * math.log10(abs(value))


def sdd21_db(params, code, level, detector="off"):
    return db(chain(params, code, level, detector)["sdd21"])


def top_gain_per_code(params):
    """Sdd21 in dB at the top level, 4.5 GHz, codes 0..15, as the search sees it (detector on)."""
    return [sdd21_db(params, code, 3, "on") for code in range(CODES)]


# calibration

def tone_emf(dbm=TONE_DBM):
    """Peak EMF a side of a tone of this available power (the calibration tone by default)."""
    return math.sqrt(200 * 10 ** (dbm / 10) * 1e-3)


def threshold_gain_db(amplitude_mv):
    """Sdd21 that puts amplitude_mv (peak, a side) on the outputs with the tone: v = Sdd21 E / 2."""
    if amplitude_mv <= 0:
        raise ModelError(f"detector threshold {amplitude_mv} mV")
    return 20 * math.log10(amplitude_mv * 1e-3 / (tone_emf() / 2))


def _detector_temperatures(params):
    table = need(params, "detector", "threshold_mv")
    if not isinstance(table, dict) or not table:
        raise ModelError("detector.threshold_mv: expected {temperature: mV}")
    return {_real(t, "detector temperature"): _real(v, f"detector.threshold_mv[{t}]") for t, v in table.items()}


def threshold_db(params):
    """Top gain at which det - rep = 0 with the tone, at the corner's temperature."""
    temperature = _real(need(params, "temp"), "temp")
    table = _detector_temperatures(params)
    match = [t for t in table if abs(t - temperature) < 1e-6]
    if not match:
        raise ModelError(f"detector threshold at {temperature} C missing")
    return threshold_gain_db(table[match[0]])


def trim_search(gains, threshold):
    """4-bit SAR: set each bit from 3 down, clear it when the comparator reads gain > threshold."""
    if len(gains) != CODES:
        raise ModelError(f"{len(gains)} gains, expected {CODES}")
    code = 0
    for bit in (8, 4, 2, 1):
        code |= bit
        if gains[code] > threshold:
            code &= ~bit
    return code


# the search as the circuit runs it: the detector sees the level that the tone gives (the
# small-signal gain plus the large-signal term), and the comparator clears a bit when
# det - rep exceeds its own offset. params.search holds the model's own terms: the
# large-signal term predicted from the stages' sweeps (tone_compression_db) and the
# comparator's offset from its own bench, neither taken from the top's search

def search_terms(params):
    """(large-signal term in dB, comparator offset in mV) from params.search."""
    return (_real(need(params, "search", "large_signal_db"), "search.large_signal_db"),
            _real(need(params, "search", "comparator_offset_mv"), "search.comparator_offset_mv"))


def detected_level_db(params, det_rep_mv):
    """The tone's level at the outputs, as a top gain in dB, that gives this det - rep."""
    return threshold_db(params) + det_rep_mv / detector_slope(params)


def det_rep_mv(params, code):
    """det - rep that the model predicts with the tone at a trim code (top level, detector on)."""
    large_signal, _ = search_terms(params)
    return detector_slope(params) * (sdd21_db(params, code, 3, "on") + large_signal - threshold_db(params))


def decision_threshold_db(params):
    """Detected level at which det - rep equals the comparator's offset: where a bit is cleared."""
    _, offset = search_terms(params)
    return threshold_db(params) + offset / detector_slope(params)


def search_threshold_db(params, large_signal_db=None):
    """The decision threshold as a small-signal top gain (detector on): less the large-signal
    term (the model's own unless given)."""
    if large_signal_db is None:
        large_signal_db, _ = search_terms(params)
    return decision_threshold_db(params) - large_signal_db


def model_search(params):
    """The model's trim code: bit cleared when det - rep > the comparator's offset."""
    return trim_search(top_gain_per_code(params), search_threshold_db(params))


def large_signal_parts(params, code, det_rep_measured_mv, tone_gain_db):
    """Large-signal term at a code from the chain at the tone: {total, gain, detector} in dB.

    total: the detected level (det - rep through the detector's threshold and slope) less the
    model's small-signal top gain with the detector on; gain: the outputs' fundamental at the
    tone less that small-signal gain; detector: the rest (harmonics, the detector's drive).
    """
    small_signal = sdd21_db(params, code, 3, "on")
    total = detected_level_db(params, det_rep_measured_mv) - small_signal
    gain = tone_gain_db - small_signal
    return {"total": total, "gain": gain, "detector": total - gain}


# residual calibration error: each term is a window (low, high) in dB of the trimmed top gain
# about the 20 dB target; the worst-case sum adds the lows and the highs

def adjacent_step_db(gains, code):
    """The larger gain step next to a code."""
    steps = [abs(gains[code + 1] - gains[code])] if code < CODES - 1 else []
    steps += [abs(gains[code] - gains[code - 1])] if code > 0 else []
    return max(steps)


def quantisation_window(gains, code, threshold):
    """The search leaves the detected level 0 to one code step under its threshold: (low, high)
    about the target. A threshold half a step above the target gives +/- half a step."""
    if len(gains) != CODES or not 0 <= code < CODES:
        raise ModelError(f"code {code} of {len(gains)} gains")
    step = adjacent_step_db(gains, code)
    return threshold - step - TARGET_DB, threshold - TARGET_DB


def law_window(params):
    """How far the detector's threshold moves over its temperatures from where it sits at the
    corner's own: (low, high) in dB."""
    here = threshold_db(params)
    shifts = [threshold_gain_db(mv) - here for mv in _detector_temperatures(params).values()]
    return min(shifts + [0.0]), max(shifts + [0.0])


def pelgrom_mv(avt_mv_um, *areas_um2):
    """sigma of a difference of threshold voltages, devices of these gate areas."""
    return avt_mv_um * math.sqrt(sum(1 / area for area in areas_um2))


def offsets(params):
    """sigma in mV at the comparator's inputs: (followers, sinks, comparator pair, latch pair)."""
    keys = ("avt_nmos", "avt_pmos", "follower_det_um2", "follower_rep_um2", "sink_um2", "sink_gm_id",
            "follower_gm_id", "preamp_um2", "latch_um2", "preamp_gain")
    real = {key: _real(need(params, "mismatch", key), f"mismatch.{key}") for key in keys}
    followers = pelgrom_mv(real["avt_nmos"], real["follower_det_um2"], real["follower_rep_um2"])
    # a sink's current error moves its follower's source by dI / gm
    sinks = pelgrom_mv(real["avt_nmos"], real["sink_um2"], real["sink_um2"]) * real["sink_gm_id"] / real["follower_gm_id"]
    comparator = pelgrom_mv(real["avt_pmos"], real["preamp_um2"], real["preamp_um2"])
    latch = pelgrom_mv(real["avt_nmos"], real["latch_um2"], real["latch_um2"]) / real["preamp_gain"]
    return {"followers": followers, "sinks": sinks, "comparator": comparator, "latch": latch}


def detector_slope(params):
    """mV of det - rep per dB of tone at the corner's temperature."""
    temperature = _real(need(params, "temp"), "temp")
    table = need(params, "detector", "slope_mv_per_db")
    for t, value in table.items():
        if abs(_real(t, "detector temperature") - temperature) < 1e-6:
            slope = _real(value, f"detector.slope_mv_per_db[{t}]")
            if slope <= 0:
                raise ModelError(f"detector slope {slope} mV/dB: det - rep must rise with the tone")
            return slope
    raise ModelError(f"detector slope at {temperature} C missing")


def measured_sigma_mv(params):
    """sigma in mV of the whole path's offset (followers, sinks and comparator, the detector as
    its source), measured over mismatch seeds on the drawn blocks (det_offset bench)."""
    sigma = _real(need(params, "mismatch", "measured_sigma_mv"), "mismatch.measured_sigma_mv")
    if sigma <= 0:
        raise ModelError(f"measured offset sigma {sigma} mV: must be positive")
    return sigma


def corner_sigma_mv(table, corner):
    """(sigma in mV, where it comes from) for a corner from the measured table
    {"corners": {corner: {"sigma_mv": s}}}: the corner's own, else the largest measured."""
    corners = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise ModelError("measured offsets: no corners")
    sigmas = {}
    for name, entry in corners.items():
        value = entry.get("sigma_mv") if isinstance(entry, dict) else None
        sigmas[name] = _real(value, f"measured offsets {name}.sigma_mv")
        if sigmas[name] <= 0:
            raise ModelError(f"measured offsets {name}: sigma {sigmas[name]} mV must be positive")
    if corner in sigmas:
        return sigmas[corner], corner
    worst = max(sigmas, key=lambda name: sigmas[name])
    return sigmas[worst], f"{worst} (the largest measured; {corner} not measured)"


def offset_db(params, sigmas=3):
    """The offset term: the measured spread, sigmas x sigma over the detector's slope (offsets()
    keeps the Pelgrom estimate of its parts for comparison)."""
    return sigmas * measured_sigma_mv(params) / detector_slope(params)


def settling_db(params, gains):
    """Bias left unsettled at the bit-2 strobe after bit 3 is cleared (1000 to 0100)."""
    residual = _real(need(params, "settling", "msb_residual_pct"), "settling.msb_residual_pct") / 100
    return residual * abs(gains[8] - gains[4])


def source_match_db(sdd11, vswr=SOURCE_VSWR):
    """Greatest of 20 log(1 +/- |Gamma_s| |Sdd11|): the tone reaching the input, dB for dB."""
    gamma = (vswr - 1) / (vswr + 1)
    return max(abs(20 * math.log10(1 + gamma * abs(sdd11))), abs(20 * math.log10(1 - gamma * abs(sdd11))))


# the terms that the part's own circuit makes; the tone's level and the source's match are the
# calibration source's
ON_CHIP = ("quantisation", "law", "offsets", "settling", "large_signal")


def worst_case(windows):
    """(low sum, high sum, worst |sum|) of {name: (low, high)} windows."""
    if not windows:
        raise ModelError("no calibration terms")
    for name, (low, high) in windows.items():
        if not (math.isfinite(low) and math.isfinite(high)) or low > high:
            raise ModelError(f"calibration term {name}: window ({low}, {high})")
    low = sum(window[0] for window in windows.values())
    high = sum(window[1] for window in windows.values())
    return low, high, max(-low, high)


def calibration(params, large_signal_db):
    """Residual calibration error: {term: (low, high)} in dB of the trimmed top gain about 20 dB.

    The search stops with the detected level 0 to one step under the decision threshold (where
    det - rep equals the comparator's offset at the corner); the trimmed small-signal gain lies
    the large-signal term (large_signal_db: detected level less small-signal gain, measured on
    the top's search) under the detected level.
    """
    large_signal_db = _real(large_signal_db, "large-signal term")
    gains = top_gain_per_code(params)
    code = trim_search(gains, search_threshold_db(params, large_signal_db))
    offset = offset_db(params)
    settling = settling_db(params, gains)
    source = source_match_db(chain(params, code, 3, "on")["sdd11"])
    return {
        "quantisation": quantisation_window(gains, code, decision_threshold_db(params)),
        "law": law_window(params),
        "offsets": (-offset, offset),
        "settling": (-settling, settling),
        "large_signal": (-large_signal_db, -large_signal_db),
        "tone_level": (-TONE_TOLERANCE_DB, TONE_TOLERANCE_DB),
        "source_match": (-source, source),
    }


def largest_term(terms):
    """Name of the term of the widest reach from zero, max(|low|, |high|)."""
    if not terms:
        raise ModelError("no calibration terms")
    return max(terms, key=lambda name: max(abs(terms[name][0]), abs(terms[name][1])))


def lower_tone(large_signal_db, offset_db_now, limit_db=0.2, tone_dbm=TONE_DBM):
    """(tone in dBm, added offset term in dB) that brings the large-signal term to limit_db.

    The large-signal term is taken to go as the tone's power (third order: dB for dB of a
    square of the amplitude); the detector's slope in mV/dB as the tone's amplitude, so the
    offset term (mV over that slope) grows by the amplitude's ratio. None when already within.
    """
    if limit_db <= 0:
        raise ModelError(f"limit {limit_db} dB")
    if abs(large_signal_db) <= limit_db:
        return None
    drop_db = 10 * math.log10(abs(large_signal_db) / limit_db)
    return tone_dbm - drop_db, offset_db_now * (10 ** (drop_db / 20) - 1)


def calibration_sums(terms):
    """cal_worst (every term) and cal_onchip (the part's own terms): {name: (low, high, worst)}."""
    missing = [name for name in ON_CHIP if name not in terms]
    if missing:
        raise ModelError(f"calibration term {missing[0]} missing")
    return {"worst": worst_case(terms), "onchip": worst_case({k: terms[k] for k in ON_CHIP})}


# noise figure

def noise_figure(params, code):
    """NF at 4.5 GHz, top level, and its terms (F - 1 shares).

    The source's noise is 4 k T0 R a side at 290 K; its two halves reach a differential output
    through half the differential transfer each. Stage 1's terms are its devices' noise at its drains over the source's there. Stage 2, its
    output network and the detector come in by Friis: their noise at the outputs, referred
    to a current at stage 1's drains, over the source's short-circuit current there.
    """
    n1 = need(params, "noise", "stage1")
    transfer1 = _complex(need(params, "noise", "stage1", "transfer"), "noise.stage1.transfer")
    source1 = 4 * BOLTZMANN * T0 * RS * abs(transfer1) ** 2 / 2
    terms = {name: _real(value, f"noise.stage1.terms.{name}") / source1
             for name, value in need(n1, "terms").items()}

    current = drain_current_per_emf(params, code)
    transfer2 = _complex(need(params, "noise", "stage2", "transfer"), "noise.stage2.transfer")
    source2 = 4 * BOLTZMANN * T0 * RS * abs(transfer2 * current) ** 2 / 2
    for name, value in need(params, "noise", "stage2", "terms").items():
        terms[name] = _real(value, f"noise.stage2.terms.{name}") / source2
    factor = 1 + sum(terms.values())
    return 10 * math.log10(factor), terms


# input compression

def stage1_output_admittance(params, code):
    """Stage 1's admittance at its drains with the source and input network on its gates."""
    y1 = stage1_y(params, code)
    z = {name: passive(params, name) for name in ("Lg", "Cgap", "Cb")}
    y_source = 1 / (z["Cb"] + 1 / (1 / z["Cgap"] + 1 / (RS + z["Lg"])))
    return y1[1, 1] - y1[0, 1] * y1[1, 0] / (y1[0, 0] + y_source)


def drain_current_per_emf(params, code):
    """|Short-circuit current at stage 1's drains| per volt of EMF a side, top level."""
    y1 = stage1_y(params, code)
    z = {name: passive(params, name) for name in ("Lg", "Cgap", "Cb")}
    z_gate = z["Cb"] + 1 / y1[0, 0]
    y_gap = 1 / z["Cgap"] + 1 / z_gate
    a_in_short = (1 / y_gap) / (RS + z["Lg"] + 1 / y_gap) * (1 / y1[0, 0]) / z_gate
    return y1[1, 0] * a_in_short


def _sweep(params, drive, out):
    ls = need(params, "large_signal")
    x = np.array([_real(v, f"large_signal.{drive}") for v in need(ls, drive)])
    y = np.array([_real(v, f"large_signal.{out}") for v in need(ls, out)])
    if len(x) < 4 or len(x) != len(y) or np.any(np.diff(x) <= 0) or np.any(x <= 0) or np.any(y <= 0):
        raise ModelError(f"large_signal.{drive}, {out}: garbled sweep")
    return x, y


def compression_db(drive, out, at):
    """Gain at a drive level against the lowest level's, in dB (log-log interpolation)."""
    gain_db = 20 * np.log10(out / drive)
    return float(np.interp(math.log(at), np.log(drive), gain_db - gain_db[0]))


def cubic(drive, out):
    """(a1, a3) of out = a1 x + 3/4 a3 x^3 over the levels within 1 dB of the lowest's gain."""
    gain_db = 20 * np.log10(out / drive)
    near = np.abs(gain_db - gain_db[0]) <= 1.0
    if near.sum() < 2:
        raise ModelError("fewer than two levels within 1 dB of the small-signal gain")
    powers = np.column_stack([drive[near], drive[near] ** 3])
    (a1, c3), *_ = np.linalg.lstsq(powers, out[near], rcond=None)
    return a1, 4 * c3 / 3


def dbm(emf_peak):
    """Available power of a differential source of this peak EMF a side, in dBm."""
    return 10 * math.log10(emf_peak ** 2 / 200 / 1e-3)


def tone_compression_db(params, code, tone_dbm=TONE_DBM):
    """The top's gain at a tone of this level against the sweeps' lowest level, in dB, from
    each stage's sweep: c1(E) + c2(I_N c1(E) E), as in p1db (positive: expansion)."""
    emf, out1 = _sweep(params, "emf_v", "stage1_out_v")
    current, out2 = _sweep(params, "current_a", "stage2_out_v")
    e = tone_emf(tone_dbm)
    if not emf[0] <= e <= emf[-1]:
        raise ModelError(f"tone {tone_dbm} dBm outside the sweeps ({dbm(emf[0]):.1f} to {dbm(emf[-1]):.1f} dBm)")
    c1 = compression_db(emf, out1, e)
    drive = abs(drain_current_per_emf(params, code)) * 10 ** (c1 / 20) * e
    if not current[0] <= drive <= current[-1]:
        raise ModelError("stage 2's drive at the tone outside its sweep")
    return c1 + compression_db(current, out2, drive)


def p1db(params, code):
    """Input 1 dB compression (dBm, available, differential) at the top level.

    Stage 1's sweep gives its drains' swing against the tone's EMF (stage 2's input a linear
    load), stage 2's its output against a current at stage 1's drains. Stage 1's compressed
    current drives stage 2: gain(E) = c1(E) c2(I_N c1(E) E), with I_N the short-circuit
    current per volt of EMF. gm_dbm is None when the sweeps end before 1 dB.
    """
    emf, out1 = _sweep(params, "emf_v", "stage1_out_v")
    current, out2 = _sweep(params, "current_a", "stage2_out_v")
    per_emf = abs(drain_current_per_emf(params, code))
    grid = np.exp(np.linspace(math.log(emf[0]), math.log(emf[-1]), 2000))
    total = []
    for e in grid:
        c1 = compression_db(emf, out1, e)
        drive = per_emf * 10 ** (c1 / 20) * e
        if drive > current[-1]:
            break
        total.append(c1 + compression_db(current, out2, drive))
    total = np.array(total)
    below = np.flatnonzero(total <= -1)
    result = {"stage1": cubic(emf, out1), "stage2": cubic(current, out2),
              "small_signal_db": 20 * math.log10(per_emf * out2[0] / current[0]), "gm_dbm": None}
    if below.size:
        k = below[0]
        if k == 0:
            raise ModelError("compressed by 1 dB at the lowest level")
        fraction = (-1 - total[k - 1]) / (total[k] - total[k - 1])
        result["gm_dbm"] = dbm(math.exp(math.log(grid[k - 1]) + fraction * math.log(grid[k] / grid[k - 1])))
    result["reach_dbm"] = dbm(grid[len(total) - 1])
    return result


# parameters from block simulations

def half(p_side, n_side):
    """Differential-mode half of a p and an n quantity: (p - n) / 2."""
    return (np.asarray(p_side) - np.asarray(n_side)) / 2


def two_port(v_first, i_first, v_second, i_second):
    """Y of a two-port from two excitations: v_*, i_* are [port 1, port 2] of each excitation."""
    voltages = np.array([v_first, v_second], dtype=complex).T
    currents = np.array([i_first, i_second], dtype=complex).T
    if abs(np.linalg.det(voltages)) < 1e-12 * np.abs(voltages).max() ** 2:
        raise ModelError("the two excitations are not independent")
    return currents @ np.linalg.inv(voltages)


def node_gains(node_first, node_second, v_first, v_second):
    """(to port 1, to port 2): an inner node's voltage as a sum over the port voltages."""
    voltages = np.array([v_first, v_second], dtype=complex).T
    return np.array([node_first, node_second], dtype=complex) @ np.linalg.inv(voltages)


def tone_crossing(low, high):
    """Node amplitude (mV, peak) where det - rep crosses 0, and the slope (mV/dB), from two tones.

    low, high: (amplitude mV, det - rep mV); det - rep is taken as linear in dB between them.
    """
    (a_low, d_low), (a_high, d_high) = low, high
    if a_low <= 0 or a_high <= 0:
        raise ModelError("tone amplitude not positive")
    span_db = 20 * math.log10(a_high / a_low)
    if span_db <= 0:
        raise ModelError("tones in the wrong order: the high tone is not larger")
    slope = (d_high - d_low) / span_db
    if slope <= 0:
        raise ModelError(f"det - rep falls as the tone rises ({d_low:.3f} to {d_high:.3f} mV)")
    crossing_db = -d_low / slope
    return a_low * 10 ** (crossing_db / 20), slope


def fundamental(time, value, freq=FREQ):
    """Peak amplitude at freq of a sampled waveform (least squares over whole periods)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 20 or time[-1] - time[0] < 2 / freq:
        raise ModelError("fewer than two periods to fit")
    basis = np.column_stack([np.cos(2 * np.pi * freq * time), np.sin(2 * np.pi * freq * time), np.ones_like(time)])
    (c, d, _), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return math.hypot(c, d)


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], ends interpolated (trapezoids)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise ModelError("window mean: fewer than two samples or unequal lengths")
    if not time[0] <= start < stop <= time[-1]:
        raise ModelError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns outside the run "
                         f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def tone_gain_db(time, out_diff, start, stop, emf, freq=FREQ):
    """Top gain at the tone from a transient: the differential output's fundamental over
    [start, stop] against the EMF a side (Sdd21 = v_diff / E)."""
    if emf <= 0:
        raise ModelError(f"tone EMF {emf}")
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    amplitude = fundamental(time[inside], np.asarray(out_diff, dtype=float)[inside], freq)
    if amplitude <= 0:
        raise ModelError("no tone at the outputs")
    return 20 * math.log10(amplitude / emf)


# waveforms of the search transient on transistors, by name
SEARCH_WAVES = ("rst_n", "done", "sat", "q3", "q2", "q1", "q0", "cmp_clk", "cmp", "det", "rep", "out")
SEARCH_BITS = (8, 4, 2, 1)
# det - rep is read over the last ns before each strobe: nine periods of the full-wave ripple
STROBE_WINDOW_S = 1e-9
# the tone's gain over the last 10 ns before each strobe (45 periods)
TONE_WINDOW_S = 10e-9


def transistor_search(time, waves, vddd, cycle_s, emf):
    """The search as the top ran it: found code, sat, done's rise, and at each strobe the code
    on the DAC, the comparator's decision (1: det > rep, bit cleared), det - rep in mV over the
    last ns before it and the tone's top gain over the 10 ns before it.

    waves: {name: samples} for SEARCH_WAVES (out is rfout_p - rfout_n); logic threshold vddd / 2.
    The run must end at least two cycles after done, hold four strobes between the reset's
    release and done, and decide each bit as the code shows.
    """
    time = np.asarray(time, dtype=float)
    missing = [name for name in SEARCH_WAVES if name not in waves]
    if missing:
        raise ModelError(f"search: waveform {missing[0]} missing")
    waves = {name: np.asarray(waves[name], dtype=float) for name in SEARCH_WAVES}
    if len(time) < 2 or any(len(w) != len(time) for w in waves.values()) or np.any(np.diff(time) <= 0):
        raise ModelError("search: waveforms of unequal length or time not rising")
    half = vddd / 2
    releases = crossings(time, waves["rst_n"], half, +1)
    if releases.size == 0:
        raise ModelError("search: rst_n never rises")
    dones = crossings(time, waves["done"], half, +1)
    dones = dones[dones > releases[0]]
    if dones.size == 0:
        raise ModelError("search: done never rises after the release")
    done = dones[0]
    if time[-1] - done < 2 * cycle_s - 1e-12:
        raise ModelError(f"search: the run ends {(time[-1] - done) * 1e9:.2f} ns after done, "
                         f"under two cycles")
    rises = crossings(time, waves["cmp_clk"], half, +1)
    falls = crossings(time, waves["cmp_clk"], half, -1)
    rises = rises[(rises > releases[0]) & (rises < done)]
    if rises.size != len(SEARCH_BITS):
        raise ModelError(f"search: {rises.size} strobes between release and done, expected {len(SEARCH_BITS)}")

    def bits_at(t):
        return sum(bit * int(np.interp(t, time, waves[f"q{k}"]) > half)
                   for bit, k in zip(SEARCH_BITS, (3, 2, 1, 0)))

    strobes, kept = [], 0
    for bit, rise in zip(SEARCH_BITS, rises):
        trial = bits_at(rise)
        if trial != kept | bit:
            raise ModelError(f"search: code {trial:04b} on the DAC at the strobe of bit {bit}, "
                             f"expected {kept | bit:04b}")
        after = falls[falls > rise]
        if after.size == 0:
            raise ModelError("search: a strobe that never ends")
        decision = int(np.interp(after[0], time, waves["cmp"]) > half)
        kept |= 0 if decision else bit
        offset = waves["det"] - waves["rep"]
        strobes.append({"time_s": float(rise), "trial": trial, "decision": decision,
                        "det_rep_mv": 1e3 * window_mean(time, offset, rise - STROBE_WINDOW_S, rise),
                        "tone_gain_db": tone_gain_db(time, waves["out"], rise - TONE_WINDOW_S, rise, emf)})
    code = sum(bit * int(waves[f"q{k}"][-1] > half) for bit, k in zip(SEARCH_BITS, (3, 2, 1, 0)))
    if code != kept:
        raise ModelError(f"search: code {code:04b} at the end, the decisions give {kept:04b}")
    return {"code": code, "sat": int(waves["sat"][-1] > half), "done_s": float(done), "strobes": strobes}


def code_diff(model_code, transistor_code):
    """|model's trim code - transistors'|."""
    codes = (model_code, transistor_code)
    if any(not isinstance(c, (int, np.integer)) or isinstance(c, bool) or not 0 <= c < CODES for c in codes):
        raise ModelError(f"trim codes {codes}")
    return abs(int(model_code) - int(transistor_code))


def settle_residual_pct(before, late, end):
    """What is left of a step at the strobe, in % of the step."""
    if end == before:
        raise ModelError("the step did not move the current")
    return 100 * abs(late - end) / abs(end - before)


def msb_residual_pct(stages):
    """The worst stage's residual: stages is {name: (before, at the strobe, settled)}."""
    if not stages:
        raise ModelError("no stage currents")
    return max(settle_residual_pct(*values) for values in stages.values())


def agreement_db(model_db, transistors_db):
    """Greatest |model - transistors| over the levels; both {level: dB} with the same levels."""
    if not model_db or set(model_db) != set(transistors_db):
        raise ModelError(f"levels differ: model {sorted(model_db)}, transistors {sorted(transistors_db)}")
    return max(abs(model_db[level] - transistors_db[level]) for level in model_db)


def device_totals(names):
    """Noise vectors that are a device's total (not one of its parts, name_thermal, ...)."""
    devices = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    return [name for name in devices if not any(name != other and name.startswith(other + "_") for other in devices)]


def noise_groups(spectrum, classify):
    """Sum of squared output noise densities (V^2/Hz) by group; classify(path) gives a group or None.

    spectrum: {vector name: V/sqrt(Hz)}, path: the device's instance path without its type
    letter (onoise_n.xin.xm1.nsg13_lv_nmos gives ['xin', 'xm1', 'nsg13_lv_nmos']), or a top-level
    element's name (onoise_rvref gives ['rvref']).
    """
    groups = {}
    totals = device_totals(spectrum)
    if not totals:
        raise ModelError("no device noise in the spectrum")
    for name in totals:
        parts = name[len("onoise_"):].split(".")
        path = parts[1:] if len(parts) > 1 else parts
        group = classify(path)
        if group is not None:
            groups[group] = groups.get(group, 0.0) + float(spectrum[name]) ** 2
    return groups
