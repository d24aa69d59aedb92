"""scripts/merge_parallel.py: parallel fingers become one device with m."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "merge_parallel.py"

NETLIST = """* test
.subckt pair a b g s gnd
X0 a g s gnd sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u
X1 s g a gnd sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X2 b g s gnd sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u m=3
X3 a b gnd rppd l=3u w=1u b=0
Cw0 a b 1e-15
.ends pair
"""


def run(tmp_path, text):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(text)
    r = subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)], capture_output=True, text=True)
    return r, dst


def test_fingers_merge_in_either_order(tmp_path):
    r, dst = run(tmp_path, NETLIST)
    assert r.returncode == 0
    mos = [line.split() for line in dst.read_text().splitlines() if "sg13_lv_nmos" in line]
    assert len(mos) == 2
    by_nets = {tuple(t[1:5]): t for t in mos}
    a = by_nets[("a", "g", "s", "gnd")]
    assert "m=2" in a and "ad=0.68p" in a and "as=0.38p" in a
    b = by_nets[("b", "g", "s", "gnd")]
    assert "m=3" in b


def test_other_lines_kept(tmp_path):
    r, dst = run(tmp_path, NETLIST)
    text = dst.read_text()
    assert "X3 a b gnd rppd" in text and "Cw0 a b 1e-15" in text
    assert text.strip().endswith(".ends pair")


def test_no_subcircuit_fails(tmp_path):
    r, _ = run(tmp_path, "* nothing\nR1 a b 1k\n")
    assert r.returncode != 0
