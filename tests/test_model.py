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

def test_quantisation_takes_the_larger_step_in_either_order():
    gains = [18 + 0.25 * code for code in range(16)]
    gains[8] += 0.2
    assert model.quantisation_db(gains, 8) == pytest.approx(0.225)
    gains = [18 + 0.25 * code for code in range(16)]
    gains[9] += 0.4
    assert model.quantisation_db(gains, 8) == pytest.approx(0.325)
    gains = [18 + 0.25 * code for code in range(16)]
    gains[7] -= 0.4
    assert model.quantisation_db(gains, 8) == pytest.approx(0.325)
    assert model.quantisation_db(gains, 0) == pytest.approx(0.125)
    assert model.quantisation_db(gains, 15) == pytest.approx(0.125)


def test_law_takes_the_worst_temperature(tmp_path, chain):
    assert model.law_db(chain) == pytest.approx(0.4, abs=1e-4)

    def swap(params):
        table = params["detector"]["threshold_mv"]
        table["-20"], table["85"] = 70.7107 * 10 ** (-0.4 / 20), 70.7107 * 10 ** (0.3 / 20)
    assert model.law_db(model.load_params(edited(tmp_path, swap))) == pytest.approx(0.4, abs=1e-4)


def test_offsets(chain):
    sigma = model.offsets(chain)
    assert sigma["followers"] == pytest.approx(4.0 * math.sqrt(2 / 100))
    assert sigma["sinks"] == pytest.approx(4.0 * math.sqrt(2 / 50) * 10 / 20)
    assert sigma["comparator"] == pytest.approx(2.0 * math.sqrt(2 / 50))
    assert sigma["latch"] == pytest.approx(4.0 * math.sqrt(2 / 8) / 4)
    total = math.sqrt(sum(value ** 2 for value in sigma.values()))
    assert model.offset_db(chain) == pytest.approx(3 * total / 5.0)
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
    assert model.source_match_db(0.3162) == pytest.approx(0.5671, abs=1e-3)
    assert model.source_match_db(0.0) == 0
    assert model.source_match_db(0.3162j, vswr=1.0) == 0


def test_calibration_total(chain):
    terms = model.calibration(chain)
    assert terms["tone_level"] == model.TONE_TOLERANCE_DB
    assert terms["law"] == pytest.approx(0.4, abs=1e-4)
    assert terms["total"] == pytest.approx(sum(v for k, v in terms.items() if k != "total"))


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
        model.calibration(model.load_params(edited(tmp_path, lambda p: p.pop("settling"))))
    with pytest.raises(ModelError, match="mismatch.preamp_gain missing"):
        model.offsets(model.load_params(edited(tmp_path, lambda p: p["mismatch"].pop("preamp_gain"))))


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
