"""docs/datasheet.py on a small run folder made here (never build/): it writes the datasheet and its plots
from complete inputs, and fails, writing nothing, when an input is missing or contradicts another."""
import json
import math
import os
import struct
import subprocess
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "docs", "datasheet.py")
VT = [round(0.2 + 0.05 * k, 2) for k in range(29)]
OFFSETS = [10 ** (4 + k / 5) for k in range(16)]          # 10 kHz to 10 MHz, 1 MHz at index 10
SHARES = {"white": 0.3, "gates": 0.05, "tail_2f0": 0.05, "am_pm": 0.6}


def corners():
    """The corners as the project's configuration names them (the locked limits file)."""
    with open(os.path.join(ROOT, "signoff", "giltune.limits.toml"), "rb") as f:
        return tomllib.load(f)["corner"]


def db(x):
    return 10 * math.log10(x)


def model_json(corner, k):
    """A model.json whose parts agree: the worst point's curve reads the worst 1 MHz figure."""
    tuning = {}
    for code in range(8):
        f = [2.9 - 0.1 * code - 0.15 / (1 + math.exp(-(v - 0.9) / 0.1)) - 0.01 * k for v in VT]
        pn = [-118 + 4 * math.exp(-((v - 1.0) / 0.2) ** 2) - 0.3 * code + 0.3 * k for v in VT]
        tuning[str(code)] = {"vtune": VT, "f_ss_ghz": f, "pn_dbc": pn,
                             "kvco_mhz_per_v": [300.0] * len(VT),
                             "f_model_ghz": {"0.20": f[0] * 1.02, "0.90": f[14] * 1.02, "1.60": f[-1] * 1.02}}
    worst = max((p, int(c), VT[i]) for c, t in tuning.items() for i, p in enumerate(t["pn_dbc"]))
    p1 = worst[0]
    parts = {n: [p1 + db(s) - 20 * math.log10(df / 1e6) for df in OFFSETS] for n, s in SHARES.items()}
    total = [p1 - 20 * math.log10(df / 1e6) for df in OFFSETS]
    c4 = tuning["4"]["pn_dbc"][14]
    return {"corner": corner["name"], "vdd": corner["vdd"], "temp": float(corner["temp"]),
            "coil": {"f": [2.4e9], "leff_nh": [2.0], "q": [12.0]},
            "tuning": tuning,
            "pn_offset": {"code": worst[1], "vtune": worst[2], "offset_hz": OFFSETS, "parts_dbc": parts,
                          "total_dbc": total},
            "pn_offset_c4": {"offset_hz": OFFSETS, "total_dbc": [c4 - 20 * math.log10(df / 1e6) for df in OFFSETS]},
            "figures": {"pn_dbc": p1, "pn_worst_code": worst[1], "pn_worst_vtune_v": worst[2],
                        "overlap_pct": 30.0 - k, "ferr_pct": 0.1 + 0.01 * k, "pn_c4_v0p9_dbc": c4,
                        "coil_leff_2p4g_nh": 1.99, "coil_q_2p4g": 11.9,
                        **{f"pn_{n}_dbc": p1 + db(s) for n, s in SHARES.items()}}}


def write_raw(path, t, cols):
    """An ngspice binary raw file (real) with time and the given vectors."""
    names = ["time"] + list(cols)
    head = ["Title: fabricated", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        for i in range(len(t)):
            f.write(struct.pack(f"<{len(names)}d", t[i], *(cols[n][i] for n in cols)))


def put(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


@pytest.fixture
def run(tmp_path):
    """A run folder with everything that the datasheet needs and nothing else."""
    r = tmp_path / "run"
    cs = corners()
    values = ["row,where,value,unit,netlist"]
    for k, c in enumerate(cs):
        d = model_json(c, k)
        put(str(r / "spec" / "model" / c["name"] / "model.json"), json.dumps(d))
        f = d["figures"]
        values += [f"overlap,{c['name']},{f['overlap_pct']:.6g},%,extracted",
                   f"phase_noise,{c['name']},{f['pn_dbc']:.6g},dBc/Hz,extracted",
                   f"model_freq,{c['name']},{f['ferr_pct']:.6g},%,extracted"]
    values += ["startup,tt,12.5,ns,extracted", "power,tt,11.7,mW,extracted",
               "peak_voltage,tt vdd=1.98,1.95,V,extracted"]
    put(str(r / "spec" / "values.csv"), "\n".join(values) + "\n")
    put(str(r / "report.json"), json.dumps({
        "name": "giltune", "verdict": "OPEN",
        "figures": {"spec.power": 11.7, "spec.startup": 12.5, "core.area_um2": 61934.4},
        "checks": {"spec": {"items": [{"name": "swing", "status": "fail", "text": "not run here"}]}}}))
    put(str(r / "spec" / "startup" / "tt" / "post.log"),
        "t90_v0p2_ns = 12.1\npeak_v0p2_v = 0.98\nt90_ns = 12.5\n")
    t = [k * 25e-12 for k in range(2400)]                    # 60 ns, a 2.2 GHz tank growing after 5 ns
    vd = [0.98 * math.tanh(max(0.0, x - 5e-9) / 4e-9) ** 3 * math.sin(2 * math.pi * 2.2e9 * x) for x in t]
    write_raw(str(r / "spec" / "startup" / "tt" / "startup_c7_v0p2.raw"), t,
              {"v(tankp)": [1.8 + v / 2 for v in vd], "v(tankn)": [1.8 - v / 2 for v in vd]})
    put(str(r / "spec" / "power" / "tt" / "post.log"), "p_mw = 11.7\nf_ghz = 2.417\ni_ma = 6.5\np_core_mw = 8.3\np_pin_mw = 3.4\n")
    put(str(r / "spec" / "bias" / "tt" / "run.log"),
        "Circuit: * run at tt\nviref_off_v = 0.76\ntail_t4_ma = 4.51\nibias_ma = 0.97\n")
    put(str(r / "spec" / "peakv" / "tt_vdd_1.98" / "post.log"),
        "peakv: largest terminal voltage 1.950 V: xdut.xcore.x1 |Vgd| at c0_v0p2\n"
        "vmax_v = 1.95\nvgb_max_v = 2.7\nvj_max_v = 2.7\n")
    return r


def sheet(run, out, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(run), "--out", str(out), *extra],
                          capture_output=True, text=True, cwd=ROOT, env={**os.environ, "HOME": str(out) + "_home"})


def made(run, out):
    """The datasheet's text from a run that must make one."""
    r = sheet(run, out)
    assert r.returncode == 0, r.stderr
    return (out / "datasheet.md").read_text()


def test_complete_run_makes_the_datasheet(run, tmp_path):
    out = tmp_path / "out"
    p = sheet(run, out)
    assert p.returncode == 0, p.stderr
    md = (out / "datasheet.md").read_text()
    lines = md.splitlines()
    assert "Generated by docs/datasheet.py" in lines[0] and "do not edit by hand" in lines[0]
    assert "signoff run signoff/giltune.toml" in md and "RUN/report.json written" in md
    assert "**Verdict of this run: SIGNOFF OPEN**" in md
    assert "model estimate from .noise" in md
    assert "| overlap | binding; model |" in md
    assert "Not in this run: RUN/spec/model/tt/model.json has no `trims`." in md
    assert "Neither mode bench" in md
    assert "Start-up after power-up: not in this run" in md
    assert "not in this run (this peakv post script prints the overall worst only" in md
    assert "NOT SHOWN" not in md and "DRAFT" not in md
    pngs = sorted(os.listdir(out / "plots"))
    assert pngs == ["datasheet_pn_offset.png", "datasheet_pn_vtune.png", "datasheet_startup.png",
                    "datasheet_tuning.png"]
    for n in pngs:
        assert 0 < os.path.getsize(out / "plots" / n) < 80_000
        assert f"plots/{n}" in md


def test_trims_and_mode_benches_are_shown_when_present(run, tmp_path):
    p = run / "spec" / "model" / "tt" / "model.json"
    d = json.loads(p.read_text())
    d["trims"] = {c: {"pn_dbc": -112.0 - int(c), "p_mw": 9.0 + int(c), "f_ghz": 2.4, "fom_dbc": -181.0}
                  for c in ("0", "4", "7")}
    p.write_text(json.dumps(d))
    put(str(run / "spec" / "encycle" / "tt" / "post.log"), "ioff_ma = 0.49\ntr_ns = 11.8\n")
    md = made(run, tmp_path / "out")
    assert "| 7 | -119 | 16 | 2.4 | -181 |" in md
    assert "supply current with EN low (tt) | 0.490 mA | encycle, tt (ioff_ma)" in md
    assert "bandstep: not in this run" in md
    assert "encycle: not in this run at ss_hot, ss_cold, ss_hot_rclow, ff_cold" in md
    assert "Not in this run: no RUN/spec/supply/ folder" in md


def test_powerup_case_is_shown_when_present(run, tmp_path):
    put(str(run / "spec" / "startup" / "tt" / "post.log"),
        "t90_v0p2_ns = 12.1\npeak_v0p2_v = 0.98\nt90_ns = 12.5\nt90_pu_ns = 13.0\npu_wait_us = 100.0\n"
        "t90_pu_v0p2_ns = 12.6\nt90_pu_v1p6_ns = 13.0\npu_amp_end_v0p2_pct = 100.1\npu_span_v0p2_ns = 60.0\n")
    md = made(run, tmp_path / "out")
    assert "EN raised 100.0 us after the ramp's end" in md
    assert "12.60 ns (VTUNE 0.2 V) and 13.00 ns (1.6 V) after EN" in md
    assert "over 10 ns is 100.1% at 60 ns (0.2 V) after EN, against that amplitude" in md
    put(str(run / "spec" / "startup" / "tt" / "post.log"),
        "t90_v0p2_ns = 12.1\npeak_v0p2_v = 0.98\nt90_ns = 12.5\nt90_pu_ns = 13.0\n")
    r = sheet(run, tmp_path / "out2")
    assert r.returncode != 0 and "prints t90_pu_ns but not pu_wait_us" in r.stderr


def test_supply_bench_is_shown_when_present(run, tmp_path):
    figs = {f"dfdv_c{c}_{f}_mhz_per_v": v for c in (0, 4) for f, v in (("10k", 140), ("100k", 220), ("1m", 235), ("10m", 237))}
    figs.update({"static_c0_mhz_per_v": 50, "static_c4_mhz_per_v": 29, "kvco_c0_1m_mhz_per_v": 217,
                 "kvco_c4_1m_mhz_per_v": 140, "kvco_static_c0_mhz_per_v": 287, "kvco_static_c4_mhz_per_v": 186,
                 "gate_corner_c0_khz": 12.8})
    put(str(run / "spec" / "supply" / "tt" / "post.log"), "".join(f"{k} = {v}\n" for k, v in figs.items()))
    md = made(run, tmp_path / "out")
    assert "| tt | 0 | 140 | 220 | 235 | 237 | 50 |" in md
    assert "| tt | 217 / 287 | 140 / 186 | 12.8 |" in md
    assert "supply: not in this run at ss_hot, ss_cold, ss_hot_rclow, ff_cold" in md


@pytest.mark.parametrize("missing", ["spec/values.csv", "report.json", "spec/model/ff_cold/model.json",
                                     "spec/startup/tt/startup_c7_v0p2.raw", "spec/power/tt/post.log",
                                     "spec/bias/tt/run.log", "spec/peakv/tt_vdd_1.98/post.log"])
def test_a_missing_input_fails_and_writes_nothing(run, tmp_path, missing):
    os.remove(run / missing)
    out = tmp_path / "out"
    p = sheet(run, out)
    assert p.returncode != 0
    assert missing.split("/")[-1] in p.stderr and "nothing written" in p.stderr
    assert not (out / "datasheet.md").exists()


@pytest.mark.parametrize("change, reason", [
    (lambda r: put(str(r / "spec" / "power" / "tt" / "post.log"), "p_mw = 11.7\nf_ghz = 2.4\n"),
     "does not print i_ma"),
    (lambda r: put(str(r / "spec" / "power" / "tt" / "post.log"), "error: no oscillation\n"),
     "reports an error"),
    (lambda r: put(str(r / "spec" / "values.csv"), "row,where,value,unit,netlist\npower,tt,abc,mW,x\n"),
     "is not a number"),
    (lambda r: put(str(r / "spec" / "values.csv"),
                   (r / "spec" / "values.csv").read_text().replace("power,tt,11.7", "power,tt,11.9")),
     "is not values.csv's worst"),
    (lambda r: put(str(r / "spec" / "model" / "tt" / "model.json"), "{"), "is not valid JSON"),
])
def test_an_unparsable_or_contradicting_input_fails(run, tmp_path, change, reason):
    change(run)
    out = tmp_path / "out"
    p = sheet(run, out)
    assert p.returncode != 0 and reason in p.stderr, p.stderr
    assert not (out / "datasheet.md").exists()


def test_an_offset_curve_that_is_not_the_worst_points_own_fails(run, tmp_path):
    p = run / "spec" / "model" / "tt" / "model.json"
    d = json.loads(p.read_text())
    d["pn_offset"]["total_dbc"] = [x - 0.5 for x in d["pn_offset"]["total_dbc"]]
    d["pn_offset"]["parts_dbc"] = {k: [x - 0.5 for x in v] for k, v in d["pn_offset"]["parts_dbc"].items()}
    p.write_text(json.dumps(d))
    out = tmp_path / "out"
    r = sheet(run, out)
    assert r.returncode != 0 and "not the worst point's own" in r.stderr
    assert not (out / "datasheet.md").exists()
    # A draft shows the rest, marks the part, and still fails.
    r = sheet(run, out, "--draft")
    assert r.returncode != 0
    md = (out / "datasheet.md").read_text()
    assert "DRAFT: not a datasheet" in md and "**NOT SHOWN:**" in md
    assert not (out / "plots" / "datasheet_pn_offset.png").exists()
