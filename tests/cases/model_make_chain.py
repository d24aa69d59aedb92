"""Writes model_chain.json: model parameters of a chain with a known Sdd21 at every code and level.

Series passives are 1 micro-ohm, shunt ones 1 tera-ohm, except Rq1 (200 ohm); stage 1 is a 50 ohm
input (so A_in = 1/2) with gm1 = 20 mS x (1 + 0.05 code) into Rq1; stage 2 has gm2 = 25 mS,
gm_cas = 20 mS, y_x = 5 mS and legs of 25, 50 and 100 mS into the 50 ohm port. Top level at
code 0: Sdd21 = 2 x 1/2 x (20 mS x 200 ohm) x (25 mS x 20 mS / 25 mS x 50 ohm) = 4.
"""
import json
import pathlib

SHORT, OPEN = [1e-6, 0.0], [1e12, 0.0]
GM2, GM_CAS, Y_X = 25e-3, 20e-3, 5e-3
LEGS = (25e-3, 50e-3, 100e-3)
LEVEL_LEGS = {3: (), 2: (0,), 1: (0, 1), 0: (0, 1, 2)}


def c(value):
    return [float(value), 0.0]


def main():
    passives = {name: SHORT for name in ("Lg", "Cb", "Cc", "Co")}
    passives.update({name: OPEN for name in ("Cgap", "Ld1", "Cd1", "Cg2", "Ld2", "Cd2", "Cout", "Ro")})
    passives["Rq1"] = c(200)

    total = {level: GM_CAS + Y_X + sum(LEGS[leg] for leg in LEVEL_LEGS[level]) for level in LEVEL_LEGS}
    stage1, stage2, x_gain = [], [], []
    for code in range(16):
        stage1.append([[c(1 / 50), c(0)], [c(20e-3 * (1 + 0.05 * code)), c(0)]])
        stage2.append([[[c(0), c(0)], [c(GM2 * GM_CAS / total[level]), c(0)]] for level in range(4)])
        x_gain.append([c(-GM2 / total[level]) for level in range(4)])
    params = {
        "corner": "tt", "temp": 27.0, "vdd": 1.2,
        "passives": passives,
        "stage1": {"y": stage1, "source_gain": [[c(0), c(0)]] * 16},
        "stage2": {"y": stage2, "x_gain": x_gain, "gm": [GM2] * 16},
        "detector": {"y_in_off": c(0), "y_in_on": c(0),
                     # 20 dB at 27 C, 19.7 dB at -20 C and 20.4 dB at 85 C
                     "threshold_mv": {"-20": 70.7107 * 10 ** (-0.3 / 20), "27": 70.7107, "85": 70.7107 * 10 ** (0.4 / 20)},
                     "slope_mv_per_db": {"-20": 4.5, "27": 5.0, "85": 5.5}},
        "settling": {"msb_residual_pct": 5.0},
        # the model's search: +0.25 dB of large-signal expansion, +0.5 mV of comparator offset
        # (0.1 dB at 5 mV/dB): decision threshold 20.1 dB detected, 19.85 dB small-signal
        "search": {"large_signal_db": 0.25, "comparator_offset_mv": 0.5},
        "mismatch": {"avt_nmos": 4.0, "avt_pmos": 2.0, "follower_det_um2": 100.0, "follower_rep_um2": 100.0,
                     "sink_um2": 50.0, "sink_gm_id": 10.0, "follower_gm_id": 20.0,
                     "preamp_um2": 50.0, "latch_um2": 8.0, "preamp_gain": 4.0,
                     "measured_sigma_mv": 0.8},
    }
    path = pathlib.Path(__file__).with_name("model_chain.json")
    path.write_text(json.dumps(params, indent=1) + "\n")


if __name__ == "__main__":
    main()
