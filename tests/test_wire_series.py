"""scripts/wire_series.py: the layout's series metal estimates into the extracted netlists."""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wire_series.py"
CASES = ROOT / "tests" / "cases"


def run(tmp_path, cell, netlist=None, estimate=None):
    src = tmp_path / "in.spice"
    src.write_text(netlist if netlist is not None else (CASES / f"wire_{cell}.spice").read_text())
    est = tmp_path / "est.json"
    est.write_text(estimate if estimate is not None else (CASES / "wire_estimate.json").read_text())
    dst = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, str(SCRIPT), str(est), cell, str(src), str(dst)],
                       capture_output=True, text=True)
    return r, dst


def elements(dst):
    return {t[0]: t for t in (line.split() for line in dst.read_text().splitlines()) if t}


def test_legs_and_x_straps_go_in_series(tmp_path):
    r, dst = run(tmp_path, "lna_vga")
    assert r.returncode == 0, r.stderr
    e = elements(dst)
    # p leg 0: the rppd leaves xlp0_inner for xlp0_inner_w, the estimate joins them
    assert e["X1"][1:3] == ["xlp0_mid", "xlp0_inner_w"]
    assert e["rwire_xlp0"][1:] == ["xlp0_inner_w", "xlp0_inner", "0.6"]
    # n leg 0 is written the other way round: its inner terminal is the first
    assert e["X2"][1:3] == ["xln0_inner_w", "xln0_mid"]
    assert e["rwire_xln0"][1:] == ["xln0_inner_w", "xln0_inner", "0.61"]
    assert e["rwire_xln2"][3] == "0.41" and e["rwire_xlp1"][3] == "0.5"
    # the three Cs of a side hang off x through the shared strap; vcas's MIM does not move
    assert [e[k][1] for k in ("X10", "X12", "X14")] == ["xp_legs"] * 3
    assert [e[k][1] for k in ("X11", "X13", "X15")] == ["xn_legs"] * 3
    assert e["rwire_xp"][1:] == ["xp", "xp_legs", "0.15"]
    assert e["rwire_xn"][1:] == ["xn", "xn_legs", "0.14"]
    assert e["X16"][1:3] == ["vcas", "gnd"] and e["X7"][1:3] == ["vb", "ip"]
    # the switch and the capacitors keep their nets; the resistors sit inside the subcircuit
    assert e["Xm0"][3] == "xlp0_inner" and e["C1"][1] == "xlp0_inner" and e["C0"][1] == "xp"
    text = dst.read_text()
    assert text.index("rwire_xn") < text.index(".ends")
    assert sum(1 for t in e if t.startswith("rwire_")) == 8


def test_gates_move_behind_the_gate_path(tmp_path):
    r, dst = run(tmp_path, "lna_in")
    assert r.returncode == 0, r.stderr
    e = elements(dst)
    assert e["Xm1"][2] == "gp_gates" and e["Xm2"][2] == "gn_gates"
    assert e["rwire_gp"][1:] == ["gp", "gp_gates", "0.2"]
    assert e["rwire_gn"][1:] == ["gn", "gn_gates", "0.3"]
    # bias resistors, the cascode, dummies and capacitors stay on their nets
    assert e["X2"][1] == "gp" and e["C0"][1] == "gp"
    assert e["Xm0"][2] == "vcas" and e["Xm3"][2] == "gnd"


def test_missing_leg_net_fails(tmp_path):
    netlist = (CASES / "wire_lna_vga.spice").read_text().replace("xlp1_inner gnd rppd", "xlp1_other gnd rppd")
    r, dst = run(tmp_path, "lna_vga", netlist=netlist)
    assert r.returncode != 0 and "xlp1_inner" in r.stderr and not dst.exists()


def test_missing_gate_net_fails(tmp_path):
    netlist = (CASES / "wire_lna_in.spice").read_text().replace("sn gn xn", "sn gn2 xn")
    r, _ = run(tmp_path, "lna_in", netlist=netlist)
    assert r.returncode != 0 and "gn" in r.stderr


def test_missing_leg_capacitor_fails(tmp_path):
    netlist = (CASES / "wire_lna_vga.spice").read_text().replace("X15 xn xln2_mid cap_cmim", "X15 xp xln2_mid cap_cmim")
    r, _ = run(tmp_path, "lna_vga", netlist=netlist)
    assert r.returncode != 0 and "leg capacitors" in r.stderr


def test_garbled_estimate_fails(tmp_path):
    r, _ = run(tmp_path, "lna_vga", estimate='{"lna_vga": {"x": {"xp": 0.15,')
    assert r.returncode != 0 and "not JSON" in r.stderr
    est = json.loads((CASES / "wire_estimate.json").read_text())
    est["lna_vga"]["legs"]["n"] = [0.61, "0.51", 0.41]
    r, _ = run(tmp_path, "lna_vga", estimate=json.dumps(est))
    assert r.returncode != 0 and "legs/n/1" in r.stderr
    est["lna_vga"]["legs"]["n"] = [0.61, -0.5, 0.41]
    r, _ = run(tmp_path, "lna_vga", estimate=json.dumps(est))
    assert r.returncode != 0


def test_missing_estimate_fails(tmp_path):
    est = json.loads((CASES / "wire_estimate.json").read_text())
    del est["lna_in"]["gate"]["gn"]
    r, _ = run(tmp_path, "lna_in", estimate=json.dumps(est))
    assert r.returncode != 0 and "gate/gn" in r.stderr
    src = tmp_path / "in.spice"
    src.write_text((CASES / "wire_lna_in.spice").read_text())
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.json"), "lna_in", str(src),
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert r.returncode != 0 and "cannot read" in r.stderr


def test_second_run_on_its_own_output_fails(tmp_path):
    r, dst = run(tmp_path, "lna_in")
    assert r.returncode == 0
    r, _ = run(tmp_path, "lna_in", netlist=dst.read_text())
    assert r.returncode != 0 and "already" in r.stderr


PINS_NETLIST = """.subckt blk a b vdd gnd
Xm1 d1 a s gnd sg13_lv_nmos w=1u l=1u
Xm2 d2 a s gnd sg13_lv_nmos w=1u l=1u
Xm3 a b s gnd sg13_lv_nmos w=1u l=1u
X4 a gnd cap_cmim w=5u l=5u
X5 b a gnd rppd w=1u l=2u
.ends blk
"""


def test_generic_pins_move_listed_terminals_only(tmp_path):
    est = json.dumps({"blk": {"a": {"ohms": 2.5, "pins": [["sg13_lv_nmos", 2], ["rppd", 2]]},
                              "b": {"ohms": 0.75, "pins": [["sg13_lv_nmos", 2]]}}})
    r, dst = run(tmp_path, "blk", netlist=PINS_NETLIST, estimate=est)
    assert r.returncode == 0, r.stderr
    e = elements(dst)
    # gates on a move behind rwire_a; Xm3's drain on a and the MIM stay put
    assert e["Xm1"][2] == "a_w" and e["Xm2"][2] == "a_w" and e["Xm3"][1] == "a"
    assert e["Xm3"][2] == "b_w" and e["X4"][1] == "a" and e["X5"][2] == "a_w"
    assert e["rwire_a"][1:] == ["a", "a_w", "2.5"]
    assert e["rwire_b"][1:] == ["b", "b_w", "0.75"]


def test_generic_net_with_no_listed_pin_fails(tmp_path):
    est = json.dumps({"blk": {"vdd": {"ohms": 1.0, "pins": [["sg13_lv_nmos", 2]]}}})
    r, dst = run(tmp_path, "blk", netlist=PINS_NETLIST, estimate=est)
    assert r.returncode != 0 and "vdd" in r.stderr and not dst.exists()


def test_generic_garbled_estimate_fails(tmp_path):
    for bad in ({"blk": {"a": {"ohms": -1, "pins": [["sg13_lv_nmos", 2]]}}},
                {"blk": {"a": {"ohms": 1.0, "pins": [["sg13_lv_nmos", 7]]}}},
                {"blk": {"a": {"ohms": 1.0}}}, {"other": {}}):
        r, dst = run(tmp_path, "blk", netlist=PINS_NETLIST, estimate=json.dumps(bad))
        assert r.returncode != 0 and not dst.exists(), bad
