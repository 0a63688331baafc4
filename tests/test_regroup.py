"""layout/regroup.py on small netlists written here: a schematic with a matched pair, a two-row device
on one gate node and a shorted dummy, and an extraction of it finger by finger (as Magic writes one)
whose inner nets carry other names."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REGROUP = os.path.join(ROOT, "layout", "regroup.py")

SCHEMATIC = """* test cell
.subckt cell A B G VDD VSS
XM1 A B CS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2
XM2 B A CS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2
XD CS VSS CS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1
XV0 G GN G VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=3
XV1 G GN G VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=3
XC GN A sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends cell
"""


def extraction(v_fingers=6):
    lines = [".subckt cell A B G VDD VSS"]
    k = 0
    for d, g in (("A", "B"), ("B", "A")):
        for _ in range(2):
            lines.append(f"X{k} {d} {g} net_7_1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=0.15")
            k += 1
    lines.append(f"X{k} net_7_1 VSS net_7_1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=8 l=0.15")
    k += 1
    for _ in range(v_fingers):
        lines.append(f"X{k} G net_3_3 G VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=1 as=0.5 ps=1 w=2 l=0.15")
        k += 1
    lines += [f"X{k} net_3_3 A sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "Cw0 A B 1e-15", ".ends cell"]
    return "\n".join(lines) + "\n"


def run(tmp_path, ext):
    (tmp_path / "sch.spice").write_text(SCHEMATIC)
    (tmp_path / "ext.spice").write_text(ext)
    out = tmp_path / "out.spice"
    p = subprocess.run([sys.executable, REGROUP, str(tmp_path / "ext.spice"), str(tmp_path / "sch.spice"),
                        "cell", str(out)], capture_output=True, text=True)
    return p, (out.read_text() if out.exists() else "")


def test_fingers_join_into_the_schematic_instances(tmp_path):
    p, text = run(tmp_path, extraction())
    assert p.returncode == 0, p.stderr
    mos = [l for l in text.splitlines() if "fet_01v8" in l]
    assert len(mos) == 5
    m1 = next(l for l in mos if l.startswith("XM1 "))
    assert m1.split()[1:5] == ["A", "B", "net_7_1", "VSS"] and "w=16" in m1 and "nf=2" in m1
    assert "ad=2" in m1 and "ps=4" in m1
    rows = [l for l in mos if l.startswith("XV")]
    assert len(rows) == 2 and all("nf=3" in l and "w=6" in l for l in rows)
    assert sum(l.startswith("XD ") for l in mos) == 1
    # what is not a MOS is kept as it was
    assert "Cw0 A B 1e-15" in text and "cap_mim_m3_1 l=10 w=10" in text


@pytest.mark.parametrize("fingers", [5, 7])
def test_a_finger_count_unlike_the_schematic_stops_it(tmp_path, fingers):
    p, _ = run(tmp_path, extraction(v_fingers=fingers))
    assert p.returncode != 0
    assert "match no group" in p.stderr
