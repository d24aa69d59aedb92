import importlib.util
import json
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT
from dryad_step import model
from dryad_step.model import ModelError
from dryad_step.wrdata import MeasurementError

CHAIN = CASES / "model_chain.json"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.fixture(scope="module")
def bench():
    return load_bench()


@pytest.fixture
def chain():
    return model.load_params(CHAIN)


def edited(tmp_path, change):
    params = json.loads(CHAIN.read_text())
    change(params)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path


# gain

def test_chain_by_hand(chain):
    # 2 x 1/2 x (20 mS x 200 ohm) x (25 mS x 20 mS / 25 mS x 50 ohm) = 4; legs 25, 50, 100 mS
    expected = {3: 4.0, 2: 2.0, 1: 1.0, 0: 0.5}
    for level, gain in expected.items():
        assert abs(model.chain(chain, 0, level)["sdd21"]) == pytest.approx(gain, rel=1e-6)
        assert model.sdd21_db(chain, 0, level) == pytest.approx(20 * math.log10(gain), abs=1e-4)


def test_named_factors(chain):
    factors = model.chain(chain, 0, 3)
    assert factors["a_in"] == pytest.approx(0.5, rel=1e-6)
    assert factors["z1"] == pytest.approx(200, rel=1e-6)
    assert factors["z2"] == pytest.approx(50, rel=1e-6)
    assert factors["division"] == pytest.approx(20 / 25, rel=1e-9)
    assert factors["sdd11"] == pytest.approx(0, abs=1e-6)


def test_doubled_gm_reads_6_db_higher(tmp_path, chain):
    def double(params):
        params["stage1"]["y"][0][1][0] = [40e-3, 0.0]
    doubled = model.load_params(edited(tmp_path, double))
    for level in model.LEVELS:
        assert model.sdd21_db(doubled, 0, level) - model.sdd21_db(chain, 0, level) == pytest.approx(6.0206, abs=1e-3)


def test_gain_follows_the_code(chain):
    gains = model.top_gain_per_code(chain)
    assert len(gains) == 16
    assert gains == pytest.approx([20 * math.log10(4 * (1 + 0.05 * code)) for code in range(16)], abs=1e-4)


def test_current_division():
    assert model.current_division(20e-3, 0, 0) == pytest.approx(1.0)
    assert model.current_division(20e-3, 5e-3, 15e-3) == pytest.approx(0.5)
    legs = {0: 25e-3, 1: 50e-3, 2: 100e-3}
    assert model.stage2_gm(25e-3, 20e-3, 5e-3, legs, 3) == pytest.approx(20e-3)
    assert model.stage2_gm(25e-3, 20e-3, 5e-3, legs, 2) == pytest.approx(10e-3)
    assert model.stage2_gm(25e-3, 20e-3, 5e-3, legs, 0) == pytest.approx(2.5e-3)


def test_legs_in_both_orders(chain):
    given = {0: 25e-3, 1: 50e-3, 2: 100e-3}
    backwards = {2: 100e-3, 1: 50e-3, 0: 25e-3}
    for level in model.LEVELS:
        assert model.chain(chain, 0, level, legs=given)["sdd21"] == model.chain(chain, 0, level, legs=backwards)["sdd21"]
    gains = [abs(model.chain(chain, 0, level, legs=backwards)["sdd21"]) for level in model.LEVELS]
    assert gains == sorted(gains, reverse=True)
    # level 2 turns on leg 0 alone: the strongest leg there gives 4 x 25 / 125
    swapped = {0: 100e-3, 1: 50e-3, 2: 25e-3}
    assert abs(model.chain(chain, 0, 2, legs=swapped)["sdd21"]) == pytest.approx(4 * 25 / 125)


def test_legs_from_the_block(chain):
    gm2, gm_cas, y_x, legs = model.x_node(chain, 0)
    assert gm2 == pytest.approx(25e-3)
    assert gm_cas == pytest.approx(20e-3)
    assert y_x == pytest.approx(5e-3)
    assert [legs[leg] for leg in (0, 1, 2)] == pytest.approx([25e-3, 50e-3, 100e-3])
    with pytest.raises(ModelError, match="leg 2 missing"):
        model.legs_admittance({0: 1e-3, 1: 1e-3}, 0)


def test_agreement_picks_the_worst_in_either_order():
    model_db = {3: 20.0, 2: 16.0, 1: 12.0, 0: 8.0}
    assert model.agreement_db(model_db, {3: 20.1, 2: 15.5, 1: 12.0, 0: 8.2}) == pytest.approx(0.5)
    assert model.agreement_db(model_db, {3: 20.6, 2: 16.0, 1: 12.3, 0: 8.0}) == pytest.approx(0.6)
    with pytest.raises(ModelError, match="levels differ"):
        model.agreement_db(model_db, {3: 20.0, 2: 16.0, 1: 12.0})


# the search

def test_sar_on_a_known_curve():
    gains = [18 + 0.25 * code for code in range(16)]
    assert model.trim_search(gains, 20.1) == 8
    assert model.trim_search(gains, 19.6) == 6
    assert model.trim_search(gains, 10) == 0
    assert model.trim_search(gains, 30) == 15
    # equal is not above: the comparator keeps the bit
    assert model.trim_search(gains, 20.0) == 8
    # a falling curve (a swapped sense) ends at the other end
    assert model.trim_search(gains[::-1], 20.1) == 15
    with pytest.raises(ModelError, match="15 gains"):
        model.trim_search(gains[:15], 20.0)


def test_threshold(chain):
    assert model.tone_emf() == pytest.approx(14.142e-3, rel=1e-4)
    assert model.threshold_gain_db(70.7107) == pytest.approx(20.0, abs=1e-4)
    assert model.threshold_gain_db(7.07107) == pytest.approx(0.0, abs=1e-4)
    assert model.threshold_db(chain) == pytest.approx(20.0, abs=1e-4)
    assert model.trim_search(model.top_gain_per_code(chain), 14.0) == 5


def test_tone_crossing():
    low, high = 66.8, 66.8 * 10 ** (1 / 20)
    amplitude, slope = model.tone_crossing((low, -2.0), (high, 2.0))
    assert slope == pytest.approx(4.0)
    assert amplitude == pytest.approx(low * 10 ** (0.5 / 20))
    with pytest.raises(ModelError, match="wrong order"):
        model.tone_crossing((high, 2.0), (low, -2.0))
    with pytest.raises(ModelError, match="falls"):
        model.tone_crossing((low, 2.0), (high, -2.0))


# calibration terms

def test_quantisation_is_one_sided_under_the_threshold():
    gains = [18 + 0.25 * code for code in range(16)]
    assert model.adjacent_step_db(gains, 8) == pytest.approx(0.25)
    # the detected level ends 0 to one step under the threshold, never above
    assert model.quantisation_window(gains, 8, 20.1) == pytest.approx((-0.15, 0.1))
    # a threshold half a step above 20 dB centres it: +/- half a step
    assert model.quantisation_window(gains, 8, 20.125) == pytest.approx((-0.125, 0.125))
    # the larger step next to the code, in either order
    gains[9] += 0.4
    assert model.quantisation_window(gains, 8, 20.0) == pytest.approx((-0.65, 0.0))
    gains = [18 + 0.25 * code for code in range(16)]
    gains[7] -= 0.4
    assert model.quantisation_window(gains, 8, 20.0) == pytest.approx((-0.65, 0.0))
    assert model.adjacent_step_db(gains, 0) == pytest.approx(0.25)
    assert model.adjacent_step_db(gains, 15) == pytest.approx(0.25)
    with pytest.raises(ModelError, match="code 16"):
        model.quantisation_window(gains, 16, 20.0)
    with pytest.raises(ModelError, match="of 15 gains"):
        model.quantisation_window(gains[:15], 8, 20.0)


def test_law_window_from_the_corner_temperature(tmp_path, chain):
    # thresholds 19.7 (-20 C), 20.0 (27 C, the corner's) and 20.4 dB (85 C)
    assert model.law_window(chain) == pytest.approx((-0.3, 0.4), abs=1e-4)

    def swap(params):
        table = params["detector"]["threshold_mv"]
        table["-20"], table["85"] = 70.7107 * 10 ** (0.4 / 20), 70.7107 * 10 ** (0.3 / 20)
    # both above the corner's: the window holds 0 (the corner's own temperature)
    assert model.law_window(model.load_params(edited(tmp_path, swap))) == pytest.approx((0.0, 0.4), abs=1e-4)


def test_offsets(chain):
    sigma = model.offsets(chain)
    assert sigma["followers"] == pytest.approx(4.0 * math.sqrt(2 / 100))
    assert sigma["sinks"] == pytest.approx(4.0 * math.sqrt(2 / 50) * 10 / 20)
    assert sigma["comparator"] == pytest.approx(2.0 * math.sqrt(2 / 50))
    assert sigma["latch"] == pytest.approx(4.0 * math.sqrt(2 / 8) / 4)
    # the term takes the measured spread (0.8 mV in the chain), not the Pelgrom parts:
    # 3 x 0.8 mV over 5 mV/dB at 27 C
    assert model.measured_sigma_mv(chain) == 0.8
    assert model.offset_db(chain) == pytest.approx(3 * 0.8 / 5.0)
    assert model.offset_db(chain, sigmas=1) == pytest.approx(0.16)
    assert model.pelgrom_mv(3.9, 150, 95) == pytest.approx(0.5114, abs=1e-4)


def test_settling(chain):
    gains = [18 + 0.25 * code for code in range(16)]
    assert model.settling_db(chain, gains) == pytest.approx(0.05 * 1.0)
    assert model.settle_residual_pct(1.0, 1.98, 2.0) == pytest.approx(2.0)
    assert model.settle_residual_pct(2.0, 1.02, 1.0) == pytest.approx(2.0)
    assert model.msb_residual_pct({"a": (1.0, 1.98, 2.0), "b": (1.0, 1.9, 2.0)}) == pytest.approx(10.0)
    assert model.msb_residual_pct({"b": (1.0, 1.9, 2.0), "a": (1.0, 1.98, 2.0)}) == pytest.approx(10.0)
    with pytest.raises(ModelError, match="did not move"):
        model.settle_residual_pct(1.0, 1.0, 1.0)


def test_source_match():
    # VSWR 1.5: |Gamma| = 0.2; |Sdd11| 0.316: 20 log(1 - 0.0632)
    assert model.source_match_db(0.3162, vswr=1.5) == pytest.approx(0.5671, abs=1e-3)
    # VSWR 1.25 (the datasheet's source): |Gamma| = 0.1111; 20 log(1 - 0.03513)
    assert model.source_match_db(0.3162, vswr=1.25) == pytest.approx(0.3106, abs=1e-3)
    assert model.source_match_db(0.3162) == pytest.approx(0.3106, abs=1e-3)
    assert model.source_match_db(0.0) == 0
    assert model.source_match_db(0.3162j, vswr=1.0) == 0


def test_the_models_search(tmp_path, chain):
    # params.search: +0.25 dB large-signal, +0.5 mV offset at 5 mV/dB
    assert model.search_terms(chain) == (0.25, 0.5)
    assert model.decision_threshold_db(chain) == pytest.approx(20.1, abs=1e-4)
    assert model.search_threshold_db(chain) == pytest.approx(19.85, abs=1e-4)
    assert model.search_threshold_db(chain, 1.0) == pytest.approx(19.1, abs=1e-4)
    assert model.detected_level_db(chain, 5.0) == pytest.approx(21.0, abs=1e-4)
    assert model.detected_level_db(chain, -2.5) == pytest.approx(19.5, abs=1e-4)
    # code 0: 12.04 dB small-signal, +0.25 detected: 5 mV/dB x (12.29 - 20)
    assert model.det_rep_mv(chain, 0) == pytest.approx(5 * (20 * math.log10(4) + 0.25 - 20), abs=1e-3)
    # the chain tops out at 16.9 dB: every bit kept
    assert model.model_search(chain) == 15

    def large(params):
        params["search"]["large_signal_db"] = 6.0
    # small-signal threshold 20.1 - 6 = 14.1 dB: 4 (1 + 0.05 code) up to code 5 (13.98 dB)
    assert model.model_search(model.load_params(edited(tmp_path, large))) == 5
    with pytest.raises(ModelError, match="search.comparator_offset_mv missing"):
        model.model_search(model.load_params(edited(tmp_path, lambda p: p["search"].pop("comparator_offset_mv"))))


def test_large_signal_parts(chain):
    small = 20 * math.log10(4)
    # detected 0.5 dB over the small-signal gain, the fundamental 0.2 dB over
    det_rep = 5 * (small + 0.5 - 20)
    parts = model.large_signal_parts(chain, 0, det_rep, small + 0.2)
    assert parts["total"] == pytest.approx(0.5, abs=1e-4)
    assert parts["gain"] == pytest.approx(0.2, abs=1e-6)
    assert parts["detector"] == pytest.approx(0.3, abs=1e-4)


def test_worst_case_sums():
    assert model.worst_case({"a": (-0.1, 0.2), "b": (-0.3, -0.3)}) == pytest.approx((-0.4, -0.1, 0.4))
    assert model.worst_case({"a": (-0.1, 0.2), "b": (0.3, 0.3)}) == pytest.approx((0.2, 0.5, 0.5))
    with pytest.raises(ModelError, match="no calibration terms"):
        model.worst_case({})
    with pytest.raises(ModelError, match="term b"):
        model.worst_case({"a": (-0.1, 0.2), "b": (0.3, -0.3)})
    with pytest.raises(ModelError, match="term a"):
        model.worst_case({"a": (float("nan"), 0.2)})
    assert model.largest_term({"a": (-0.1, 0.2), "b": (-0.3, -0.3), "c": (0.0, 0.25)}) == "b"


def test_calibration_terms_and_sums(chain):
    gains = model.top_gain_per_code(chain)
    terms = model.calibration(chain, 0.25)
    # code 15 (the chain's top): the detected level 0 to one step under 20.1 dB
    step = gains[15] - gains[14]
    assert terms["quantisation"] == pytest.approx((0.1 - step, 0.1), abs=1e-4)
    assert terms["law"] == pytest.approx((-0.3, 0.4), abs=1e-4)
    offset = model.offset_db(chain)
    assert terms["offsets"] == pytest.approx((-offset, offset))
    settling = 0.05 * (gains[8] - gains[4])
    assert terms["settling"] == pytest.approx((-settling, settling))
    # +0.25 dB detected over the small-signal gain: the trimmed gain lies 0.25 dB lower
    assert terms["large_signal"] == (-0.25, -0.25)
    assert terms["tone_level"] == (-model.TONE_TOLERANCE_DB, model.TONE_TOLERANCE_DB)
    assert terms["source_match"] == pytest.approx((0.0, 0.0), abs=1e-6)

    sums = model.calibration_sums(terms)
    low = 0.1 - step - 0.3 - offset - settling - 0.25
    high = 0.1 + 0.4 + offset + settling - 0.25
    assert sums["onchip"] == pytest.approx((low, high, max(-low, high)), abs=1e-4)
    tone = model.TONE_TOLERANCE_DB
    assert tone == 0.1
    assert sums["worst"] == pytest.approx((low - tone, high + tone, max(tone - low, high + tone)), abs=1e-4)
    with pytest.raises(ModelError, match="large_signal missing"):
        model.calibration_sums({k: v for k, v in terms.items() if k != "large_signal"})
    with pytest.raises(ModelError, match="large-signal term"):
        model.calibration(chain, "none")


def test_lower_tone():
    # 0.8 dB at -30 dBm goes as the power: 0.2 dB at -36.02 dBm; the offset term doubles
    tone, cost = model.lower_tone(0.8, 0.5)
    assert tone == pytest.approx(-30 - 10 * math.log10(4))
    assert cost == pytest.approx(0.5, rel=1e-6)
    assert model.lower_tone(-0.8, 0.5)[0] == pytest.approx(tone)
    assert model.lower_tone(0.15, 0.5) is None
    with pytest.raises(ModelError, match="limit"):
        model.lower_tone(0.8, 0.5, limit_db=0)


# noise and compression

def test_noise_figure_by_hand(chain):
    from scipy.constants import k as boltzmann
    source1 = 4 * boltzmann * 290 * 50 * 1.0 ** 2 / 2
    # the short-circuit current at stage 1's drains: 20 mS x 1/2 per volt of EMF
    source2 = 4 * boltzmann * 290 * 50 * (100 * 10e-3) ** 2 / 2
    params = dict(chain, noise={"stage1": {"transfer": [1.0, 0.0], "terms": {"input_pair": source1}},
                                "stage2": {"transfer": [100.0, 0.0], "terms": {"stage2": 0.5 * source2}}})
    nf, terms = model.noise_figure(params, 0)
    assert terms == pytest.approx({"input_pair": 1.0, "stage2": 0.5})
    assert nf == pytest.approx(10 * math.log10(2.5))


def test_fundamental_of_a_known_tone():
    time = np.linspace(0, 1.5e-9, 1500)
    wave = 0.3 * np.cos(2 * np.pi * 4.5e9 * time + 0.7) + 0.05 * np.cos(2 * np.pi * 9e9 * time) + 0.6
    assert model.fundamental(time, wave) == pytest.approx(0.3, rel=1e-3)
    assert model.fundamental(time, 2 * wave) == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(ModelError, match="two periods"):
        model.fundamental(time[:100], wave[:100])


def test_cubic_of_a_sweep():
    drive = np.array([0.001, 0.01, 0.02, 0.04, 0.08])
    a1, a3 = 10.0, -400.0
    out = a1 * drive + 0.75 * a3 * drive ** 3
    assert model.cubic(drive, out) == pytest.approx((a1, a3), rel=1e-6)
    assert model.compression_db(drive, 2 * drive, 0.03) == pytest.approx(0.0, abs=1e-12)


def large_signal(k, levels=60, top_dbm=-12.0):
    """Sweeps of the chain's stages: stage 1 compresses as 1 - k E^2, stage 2 is linear."""
    emf = np.array([math.sqrt(200 * 10 ** (p / 10) * 1e-3) for p in np.linspace(-40, top_dbm, levels)])
    current = 10e-3 * emf * 1.05
    return {"emf_v": list(emf), "stage1_out_v": list(8 * emf * (1 - k * emf ** 2)),
            "current_a": list(current), "stage2_out_v": list(100 * current), "headroom1_v": 0.5, "headroom2_v": 0.5}


def test_p1db_of_a_compressing_first_stage(chain):
    k = 20.0
    result = model.p1db(dict(chain, large_signal=large_signal(k)), 0)
    emf = math.sqrt((1 - 10 ** (-1 / 20)) / k)
    assert result["gm_dbm"] == pytest.approx(model.dbm(emf), abs=0.05)
    assert model.dbm(math.sqrt(200 * 1e-6)) == pytest.approx(-30.0)
    # the chain's small-signal gain from the sweeps: 10 mS a volt of EMF into 100 ohm
    assert result["small_signal_db"] == pytest.approx(20 * math.log10(10e-3 * 100), abs=1e-6)
    assert result["stage1"] == pytest.approx((8.0, -4 / 3 * 8 * k), rel=1e-3)


def test_p1db_beyond_the_sweeps(chain):
    result = model.p1db(dict(chain, large_signal=large_signal(20.0, top_dbm=-20)), 0)
    assert result["gm_dbm"] is None
    assert result["reach_dbm"] == pytest.approx(-20, abs=0.05)


def test_p1db_sweep_garbled(chain):
    sweep = large_signal(20.0)
    sweep["emf_v"] = sweep["emf_v"][::-1]
    with pytest.raises(ModelError, match="garbled sweep"):
        model.p1db(dict(chain, large_signal=sweep), 0)
    sweep = large_signal(20.0)
    sweep["stage2_out_v"] = sweep["stage2_out_v"][:-1]
    with pytest.raises(ModelError, match="garbled sweep"):
        model.p1db(dict(chain, large_signal=sweep), 0)


def test_tone_compression(chain):
    k = 20.0
    sweep = large_signal(k)
    emf0, emf = sweep["emf_v"][0], model.tone_emf()
    expected = 20 * math.log10((1 - k * emf ** 2) / (1 - k * emf0 ** 2))
    result = model.tone_compression_db(dict(chain, large_signal=sweep), 0)
    assert result == pytest.approx(expected, abs=0.005)
    assert result < 0
    # an expanding stage reads positive
    sweep = large_signal(-k)
    assert model.tone_compression_db(dict(chain, large_signal=sweep), 0) == pytest.approx(-expected, abs=0.005)
    with pytest.raises(ModelError, match="outside the sweeps"):
        model.tone_compression_db(dict(chain, large_signal=large_signal(k, top_dbm=-35)), 0)


# parameters from simulations

def test_two_port_from_two_excitations():
    y = np.array([[0.02 + 0.01j, -1e-4j], [0.04 - 0.01j, 2e-3 + 1e-3j]])
    v_first, v_second = np.array([1.0, 0.3 - 0.2j]), np.array([0.1j, 0.8])
    recovered = model.two_port(v_first, y @ v_first, v_second, y @ v_second)
    np.testing.assert_allclose(recovered, y, rtol=1e-12)
    # the node voltage as a sum over the ports
    gains = np.array([0.5 - 0.1j, 0.02])
    np.testing.assert_allclose(model.node_gains(gains @ v_first, gains @ v_second, v_first, v_second), gains)
    with pytest.raises(ModelError, match="not independent"):
        model.two_port(v_first, y @ v_first, 2 * v_first, y @ (2 * v_first))
    assert model.half(1 + 1j, -1 - 1j) == 1 + 1j


def test_noise_groups():
    spectrum = {"frequency": 4.5e9, "inoise_spectrum": 1.0, "onoise_spectrum": 5.0,
                "onoise_n.xin.xm1.nsg13_lv_nmos": 3e-9, "onoise_n.xin.xm1.nsg13_lv_nmos_idid": 2.9e-9,
                "onoise_n.xin.x262.nr1": 1e-9, "onoise_n.xin.x262.nr1_body thermal noise": 1e-9,
                "onoise_rvref": 2e-9}
    groups = model.noise_groups(spectrum, lambda path: path[1] if path[0] == "xin" else path[0])
    assert groups == pytest.approx({"xm1": 9e-18, "x262": 1e-18, "rvref": 4e-18})
    with pytest.raises(ModelError, match="no device noise"):
        model.noise_groups({"onoise_spectrum": 1.0}, lambda path: "x")


# missing or garbled inputs

def test_params_missing_or_garbled(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load_params(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(ModelError, match="not JSON"):
        model.load_params(tmp_path / "bad.json")
    with pytest.raises(ModelError, match="passives.Rq1 missing"):
        model.load_params(edited(tmp_path, lambda p: p["passives"].pop("Rq1")))
    with pytest.raises(ModelError, match="expected \\[re, im\\]"):
        model.load_params(edited(tmp_path, lambda p: p["passives"].update(Cc="short")))

    def garble(params):
        params["stage1"]["y"][3][1][0] = ["nan", 0]
    params = model.load_params(edited(tmp_path, garble))
    with pytest.raises(ModelError, match=r"stage1.y\[3\]\[1\]\[0\]: not finite"):
        model.top_gain_per_code(params)
    params = model.load_params(edited(tmp_path, lambda p: p["stage2"].pop("x_gain")))
    with pytest.raises(ModelError, match="stage2.x_gain missing"):
        model.sdd21_db(params, 0, 3)
    params = model.load_params(edited(tmp_path, lambda p: p["detector"]["threshold_mv"].pop("27")))
    with pytest.raises(ModelError, match="threshold at 27.0 C missing"):
        model.threshold_db(params)
    with pytest.raises(ModelError, match="settling missing"):
        model.calibration(model.load_params(edited(tmp_path, lambda p: p.pop("settling"))), 0.0)
    with pytest.raises(ModelError, match="search missing"):
        model.model_search(model.load_params(edited(tmp_path, lambda p: p.pop("search"))))
    with pytest.raises(ModelError, match="mismatch.preamp_gain missing"):
        model.offsets(model.load_params(edited(tmp_path, lambda p: p["mismatch"].pop("preamp_gain"))))
    with pytest.raises(ModelError, match="mismatch.measured_sigma_mv missing"):
        model.offset_db(model.load_params(edited(tmp_path, lambda p: p["mismatch"].pop("measured_sigma_mv"))))
    for bad in (0.0, -0.5):
        def put(p, bad=bad):
            p["mismatch"]["measured_sigma_mv"] = bad
        with pytest.raises(ModelError, match="must be positive"):
            model.offset_db(model.load_params(edited(tmp_path, put)))


def test_simulation_output_missing_or_garbled(tmp_path, bench):
    with pytest.raises(bench.BenchError, match="not printed"):
        bench.echoed("top_l3 = 19.9\ntop_l2 = \n", ["top_l3", "top_l2"], "deck")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.echoed("top_l3 = 19.9dB\n", ["top_l3"], "deck")
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.echoed("top_l3 = nan\n", ["top_l3"], "deck")
    assert bench.echoed("x\n top_l3 = 19.9\n", ["top_l3"], "deck") == {"top_l3": 19.9}

    with pytest.raises(bench.BenchError, match="missing"):
        bench.printed_vectors(tmp_path / "noise.txt")
    (tmp_path / "noise.txt").write_text("onoise_r1 = 1e-9\nonoise_r2 = garbage\n")
    with pytest.raises(bench.BenchError, match="not 'name = number'"):
        bench.printed_vectors(tmp_path / "noise.txt")
    (tmp_path / "noise.txt").write_text("onoise_n.x1.nr1_body thermal noise = 1e-9\n")
    assert bench.printed_vectors(tmp_path / "noise.txt") == {"onoise_n.x1.nr1_body thermal noise": 1e-9}

    rows = np.column_stack([np.full(3, 4.5e9), np.ones(3), np.zeros(3)])
    np.savetxt(tmp_path / "y.txt", rows)
    with pytest.raises(MeasurementError, match="3 rows, expected at least 16"):
        bench.wrdata_read(tmp_path / "y.txt", 1, 16)
    with pytest.raises(bench.BenchError, match="3 rows, expected 2"):
        bench.wrdata_read(tmp_path / "y.txt", 1, 2)
    with pytest.raises(MeasurementError, match="columns"):
        bench.wrdata_read(tmp_path / "y.txt", 2, 3)
    with pytest.raises(MeasurementError, match="missing"):
        bench.wrdata_read(tmp_path / "none.txt", 1, 1)


def test_failed_simulation_fails(tmp_path, bench):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    with pytest.raises(bench.BenchError, match="failed"):
        bench.run_deck(tmp_path, "broken", "broken\nv1 a 0 1\nx1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n")
    log, _ = bench.run_deck(tmp_path, "fine", "fine\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                                              "echo \"i = $&i(v1)\"\n.endc\n.end\n")
    assert bench.echoed(log, ["i"], "fine")["i"] == pytest.approx(-1e-3)


def test_bench_needs_its_environment(capsys, bench):
    assert bench.main({"SIGNOFF_DIR": "/nowhere"}) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_top_passives_by_role(bench):
    top = bench.cell(bench.read_subckts(bench.TOP), "dryad_step", bench.TOP)
    for role, (name, signal) in bench.ROLES.items():
        nodes, cell_type, params = bench.top_instance(top, name)
        assert signal in nodes, role
    assert bench.top_instance(top, "xrq1p")[1] == "rppd"
    line = bench.instance_line("xa", (["vdda", "d1p", "gnd"], "rppd", {"w": "2u"}), {"vdda": "f"})
    assert line == "xa f d1p 0 rppd w=2u"


# the search on transistors, read from its waveforms

def test_window_mean_and_tone_gain():
    time = np.linspace(0, 20e-9, 20001)
    assert model.window_mean(time, 3 * time / 20e-9, 5e-9, 15e-9) == pytest.approx(1.5, rel=1e-9)
    # a ripple over whole periods averages out
    ripple = 0.002 + 0.01 * np.sin(2 * np.pi * 9e9 * time)
    assert model.window_mean(time, ripple, 1e-9, 2e-9) == pytest.approx(0.002, abs=1e-6)
    with pytest.raises(ModelError, match="outside the run"):
        model.window_mean(time, ripple, -1e-9, 2e-9)
    # 141.4 mV differential at the outputs from 14.142 mV EMF a side: Sdd21 = 20 dB
    out = 0.14142 * np.sin(2 * np.pi * 4.5e9 * time + 0.3) + 0.01
    assert model.tone_gain_db(time, out, 5e-9, 15e-9, model.tone_emf()) == pytest.approx(20.0, abs=1e-3)
    assert model.tone_gain_db(time, 2 * out, 5e-9, 15e-9, model.tone_emf()) == pytest.approx(26.0206, abs=1e-3)
    with pytest.raises(ModelError, match="EMF"):
        model.tone_gain_db(time, out, 5e-9, 15e-9, 0.0)


def search_waves(decisions=(0, 1, 0, 1), det_rep=(-1.5e-3, 2e-3, -0.5e-3, 1e-3), end=100e-9):
    """A search as the top runs it: release at 12.5 ns, strobes rising at 40, 50, 60, 70 ns
    (2.5 ns high), each bit set 8 ns before its strobe and cleared 1 ns after it on cmp = 1,
    done at 80 ns; det - rep of each phase, a 20 dB tone at the outputs."""
    vdd = 1.2
    time = np.arange(0, end, 10e-12)
    waves = {name: np.zeros_like(time) for name in model.SEARCH_WAVES}
    waves["rst_n"][time >= 12.5e-9] = vdd
    waves["done"][time >= 80e-9] = vdd
    waves["rep"][:] = 0.5
    waves["det"][:] = 0.5
    waves["out"] = 0.14142 * np.sin(2 * np.pi * 4.5e9 * time)
    kept = 0
    code = np.zeros_like(time, dtype=int)
    for k, (bit, decision) in enumerate(zip(model.SEARCH_BITS, decisions)):
        strobe = 40e-9 + 10e-9 * k
        code[time >= strobe - 8e-9] = kept | bit
        waves["cmp_clk"][(time >= strobe) & (time < strobe + 2.5e-9)] = vdd
        waves["cmp"][time >= strobe + 0.2e-9] = vdd * decision
        waves["det"][(time >= strobe - 5e-9) & (time < strobe + 5e-9)] = 0.5 + det_rep[k]
        kept |= 0 if decision else bit
        code[time >= strobe + 1e-9] = kept
    for bit, k in zip(model.SEARCH_BITS, (3, 2, 1, 0)):
        waves[f"q{k}"] = vdd * ((code & bit) > 0)
    return time, waves, kept


def test_transistor_search_reads_a_known_search():
    time, waves, kept = search_waves()
    found = model.transistor_search(time, waves, 1.2, 5e-9, model.tone_emf())
    assert kept == 0b1010
    assert found["code"] == 10 and found["sat"] == 0
    assert found["done_s"] == pytest.approx(80e-9, abs=20e-12)
    assert [s["trial"] for s in found["strobes"]] == [8, 12, 10, 11]
    assert [s["decision"] for s in found["strobes"]] == [0, 1, 0, 1]
    assert [s["det_rep_mv"] for s in found["strobes"]] == pytest.approx([-1.5, 2.0, -0.5, 1.0], abs=1e-6)
    assert all(s["tone_gain_db"] == pytest.approx(20.0, abs=1e-3) for s in found["strobes"])
    # every bit cleared: code 0
    time, waves, kept = search_waves(decisions=(1, 1, 1, 1))
    assert model.transistor_search(time, waves, 1.2, 5e-9, model.tone_emf())["code"] == 0


def test_transistor_search_missing_or_garbled():
    time, waves, _ = search_waves()
    with pytest.raises(ModelError, match="waveform cmp missing"):
        model.transistor_search(time, {k: v for k, v in waves.items() if k != "cmp"}, 1.2, 5e-9, 0.01)
    # the run stops under two cycles after done
    short = time < 85e-9
    with pytest.raises(ModelError, match="under two cycles"):
        model.transistor_search(time[short], {k: v[short] for k, v in waves.items()}, 1.2, 5e-9, 0.01)
    # done never rises
    with pytest.raises(ModelError, match="done never rises"):
        model.transistor_search(time, dict(waves, done=np.zeros_like(time)), 1.2, 5e-9, 0.01)
    # a code that the decisions do not give (q0 stuck high at the end)
    q0 = waves["q0"].copy()
    q0[time > 90e-9] = 1.2
    with pytest.raises(ModelError, match="the decisions give 1010"):
        model.transistor_search(time, dict(waves, q0=q0), 1.2, 5e-9, 0.01)
    # a strobe missing
    clk = waves["cmp_clk"].copy()
    clk[(time > 69e-9) & (time < 73e-9)] = 0
    with pytest.raises(ModelError, match="3 strobes"):
        model.transistor_search(time, dict(waves, cmp_clk=clk), 1.2, 5e-9, 0.01)


def test_code_diff():
    assert model.code_diff(7, 9) == 2
    assert model.code_diff(np.int64(11), 11) == 0
    with pytest.raises(ModelError, match="trim codes"):
        model.code_diff(16, 0)
    with pytest.raises(ModelError, match="trim codes"):
        model.code_diff(True, 0)


def test_search_decks(bench, tmp_path):
    decks = bench.Decks.__new__(bench.Decks)
    decks.header, decks.netlist, decks.vddd = "/h.spice", "/n.spice", "1.2"
    decks.cells = {"strongarm": {"ports": [], "instances": {}}}
    text = decks.search()
    # the rf bench's tone, integration setting and run length
    assert f".include {bench.ROOT / 'benches' / 'tone_tran.inc'}" in text
    assert "tran 5p 195n 0 $&tone_tmax" in text
    assert ".param ain=1.414214e-02" in text
    assert "alter vtrim_ovr dc = $supply" in text
    offset = decks.comparator_offset(0.5)
    assert "repeat 10" in offset and "comparator_offset_mv" in offset
    # strobes as the top's cmp_clk (5 ns high), q read after the strobe falls
    assert "pulse(0 {vdd} 2n 100p 100p 4.9n 10n)" in offset and offset.count("tran 2p 8n") == 3
    decks.top = bench.cell(bench.read_subckts(bench.TOP), "dryad_step", bench.TOP)
    tone = decks.detector_at_tone({"vb1": 0.6, "vb2": 0.6, "vcas": 1.0}, 1e-3, 0.01 + 0.002j)
    assert f".include {bench.ROOT / 'benches' / 'tone_tran.inc'}" in tone
    assert "tran 5p 60n 0 $&tone_tmax" in tone
    assert "xdet rfout_p rfout_n vref idet en enb det rep vdda 0 peak_det" in tone
    assert "isp 0 d1p dc 0 sin(0 1.000000e-03 4.5e9)" in tone


def test_corner_sigma_takes_own_corner_else_largest():
    table = {"corners": {"tt": {"sigma_mv": 0.6}, "ss_hot": {"sigma_mv": 0.9}, "ff_cold": {"sigma_mv": 0.7}}}
    assert model.corner_sigma_mv(table, "tt") == (0.6, "tt")
    sigma, where = model.corner_sigma_mv(table, "ss_cold")
    assert sigma == 0.9 and where.startswith("ss_hot")
    # unequal values in the other order: the largest is still taken
    table = {"corners": {"ss_hot": {"sigma_mv": 0.5}, "tt": {"sigma_mv": 1.1}}}
    assert model.corner_sigma_mv(table, "ff_hot")[0] == 1.1


def test_corner_sigma_garbled_fails():
    for bad in ({}, {"corners": {}}, {"corners": {"tt": {}}}, {"corners": {"tt": {"sigma_mv": "x"}}},
                {"corners": {"tt": {"sigma_mv": -0.2}}}, {"corners": {"tt": 0.5}}, None):
        with pytest.raises(ModelError):
            model.corner_sigma_mv(bad, "tt")


def test_measured_offsets_file_missing_or_garbled(tmp_path, bench):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_measured_offsets(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    with pytest.raises(bench.BenchError, match="not JSON"):
        bench.read_measured_offsets(bad)


def test_devices_by_role_in_an_extracted_netlist(bench):
    """Extraction writes drain and source either way round and splits a drawn net by its series
    metal (rwire_NET NET NET_w): the roles are found as on the schematic."""
    decks = bench.Decks.__new__(bench.Decks)
    decks.cells = bench.read_subckts(CASES / "model_extracted_cells.spice")
    roles = decks.detector_devices()
    assert roles == {"follower": ["xm5", "xm9"], "replica": ["xm2"], "sink": ["xm12"]}
    assert decks.preamp_gates() == ("sp", "sn")
    assert decks.preamp_outputs() == ["dn", "dp"]
    preamp, latch = decks.comparator_devices()
    assert preamp == ["xm5"] and latch == ["xl2"]


def test_devices_by_role_on_the_schematics(bench):
    decks = bench.Decks.__new__(bench.Decks)
    decks.cells = {**bench.read_subckts(bench.ROOT / "spice" / "peak_det.spice"),
                   **bench.read_subckts(bench.ROOT / "spice" / "strongarm.spice")}
    roles = decks.detector_devices()
    assert roles["follower"] == ["xfn", "xfp"] and roles["replica"] == ["xrn", "xrp"]
    assert roles["sink"] == ["xsd"]
    assert decks.preamp_outputs() == ["dn", "dp"]


def test_devices_by_role_missing_fails(bench, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt peak_det det rep vdd gnd\nXm1 vdd g det gnd sg13_lv_nmos w=1u l=1u\n.ends\n")
    decks = bench.Decks.__new__(bench.Decks)
    decks.cells = bench.read_subckts(netlist)
    with pytest.raises(bench.BenchError, match="no follower"):
        decks.detector_devices()
