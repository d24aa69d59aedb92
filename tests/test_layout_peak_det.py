"""layout/peak_det.py: the unit patterns (common centroid) and the series-metal estimate's form."""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import peak_det  # noqa: E402


def test_follower_rows_are_point_images():
    a, b = peak_det.pattern_rows()
    assert len(a) == len(b) == 52
    # 30 + 30 followers, 19 + 19 replica units, dummies at the rows' ends only
    count = {k: a.count(k) + b.count(k) for k in ("fp", "fn", "rp", "rn", "D")}
    assert count == {"fp": 30, "fn": 30, "rp": 19, "rn": 19, "D": 6}
    assert [i for i, k in enumerate(a) if k == "D"] == [0, 1, 51]
    assert [i for i, k in enumerate(b) if k == "D"] == [0, 50, 51]
    # B is A turned half a turn (the replica's two gates swapped): every kind's centroid,
    # and the replica's as a whole, at the array's centre
    swap = {"rp": "rn", "rn": "rp"}
    assert b == [swap.get(k, k) for k in reversed(a)]
    for kinds in (("fp",), ("fn",), ("rp", "rn")):
        xs = [i for row in (a, b) for i, k in enumerate(row) if k in kinds]
        assert abs(sum(xs) / len(xs) - 25.5) < 1e-9, kinds


def test_kick_row_is_mirrored():
    k = peak_det.pattern_k()
    assert len(k) == 52 and k.count("Y") == 24 and k.count("Z") == 15
    inner = [x for x in k if x != "D"]
    assert inner == inner[::-1]
    assert k[:6] == ["D"] * 6 and k[-7:] == ["D"] * 7


def test_estimate_goes_into_a_netlist(tmp_path):
    """the generic form that scripts/wire_series.py reads, on a small netlist of the block's nets"""
    est = {"peak_det": {net: {"ohms": 8.0, "pins": [["sg13_lv_nmos", 2]]} for net in ("gp", "gn", "grp", "grn")}}
    est["peak_det"]["det"] = {"ohms": 8.3, "pins": [["cap_cmim", 1]]}
    (tmp_path / "est.json").write_text(json.dumps(est))
    (tmp_path / "in.spice").write_text(
        ".subckt peak_det inp inn det rep gnd\n"
        "Xm1 det gp vdf gnd sg13_lv_nmos w=5u l=0.5u m=30\nXm2 det gn vdf gnd sg13_lv_nmos w=5u l=0.5u m=30\n"
        "Xm3 rep grp vdf gnd sg13_lv_nmos w=5u l=0.5u m=19\nXm4 rep grn vdf gnd sg13_lv_nmos w=5u l=0.5u m=19\n"
        "X5 det gnd cap_cmim w=38.3u l=38.3u\nX6 inp gp cap_cmim w=38u l=38u\n.ends\n")
    r = subprocess.run([sys.executable, str(ROOT / "scripts" / "wire_series.py"), str(tmp_path / "est.json"),
                        "peak_det", str(tmp_path / "in.spice"), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    e = {t[0]: t for t in (l.split() for l in (tmp_path / "out.spice").read_text().splitlines()) if t}
    assert e["Xm1"][2] == "gp_w" and e["Xm4"][2] == "grn_w"
    assert e["X5"][1] == "det_w" and e["X6"][1:3] == ["inp", "gp"]   # Cd's bottom plate stays on gp
    assert e["rwire_det"][1:] == ["det", "det_w", "8.3"]
