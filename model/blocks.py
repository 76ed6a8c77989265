#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# blocks.py  Block benches of the model and its command bench
# ------------------------------------------------------------------------------------------------
"""The model's command bench: block benches at one corner, the fit, and the comparison.

Run by signoff as the bench `model`: SIGNOFF_HEADER and SIGNOFF_NETLIST name the corner's
models and the cells, SIGNOFF_DIR the run folder. Prints err_max_mv, the model's VREF against
the transistors' over 0 to 70 C at mid-scale code, and the model's own figures; writes
params.json (the fitted model) and model.txt (both curves) in the run folder.
"""
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import drovane as dm  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "model" / "benches"
TRUTH_TEMPS = [0, 10, 20, 27, 30, 40, 50, 60, 70]
PAIR_SCALE = [0.70, 0.80, 0.90, 1.00, 1.12, 1.25, 1.40]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- running decks

def analog_parents():
    """The parents that the analog-only decks need, without the logic's d_cosim model."""
    top = (ROOT / "cells" / "drovane.spice").read_text()
    start = top.find(".subckt drovane_analog")
    end = top.find(".ends drovane_analog")
    if start < 0 or end < 0:
        raise BenchError("cells/drovane.spice has no drovane_analog")
    return "\n".join([f".include {ROOT}/cells/ptrim_reduced.spice",
                      f".include {ROOT}/cells/vref_core.spice",
                      f".include {ROOT}/cells/ota_cal.spice",
                      top[start:end + len(".ends drovane_analog")]])


def run_deck(name, workdir, header, netlist, params=None, extra="", body=None):
    """Write and run one deck; returns its log text. Any ngspice error fails the bench."""
    text = body if body is not None else (BENCHES / f"{name}.sp").read_text()
    title, rest = text.split("\n", 1)
    # ngspice's default reltol leaves node voltages some 0.1 to 1 mV from the solution, more
    # than the model's error budget; the tight one needs more iterations at 0 C
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT}/cells/ptrim_reduced.spice" if name == "res" else "",
             ".options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=1000"]
    if params:
        lines.append(".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()))
    if extra:
        lines.append(extra)
    deck = workdir / f"{name}_run.sp"
    deck.write_text("\n".join(lines) + "\n" + rest)
    log = workdir / f"{name}.log"
    err = workdir / f"{name}.err"
    # stderr apart, so that ngspice's notes never break a printed line
    with open(log, "w") as out, open(err, "w") as notes:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                              stderr=notes, timeout=1800)
    text = log.read_text()
    bad = [ln for ln in (text + "\n" + err.read_text()).splitlines()
           if re.search(r"\berror\b|singular matrix|timestep too small|no convergence", ln, re.I)]
    if proc.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({proc.returncode}): {bad[:3]}")
    return text


def load_columns(path, count):
    """wrdata output: a scale column before every vector; returns [scale, v1, ..., vcount]."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise BenchError(f"cannot read {path.name}: {err}") from err
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise BenchError(f"{path.name}: {data.shape} is not {count} vectors")
    return data[:, 0], data[:, 1::2]


def echoed(text, tag, width):
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != width + 1:
                raise BenchError(f"garbled line: {line}")
            rows.append([float(p) for p in parts[1:]])
    return rows


# ---------------------------------------------------------------- block benches

def bench_res(work, header, netlist, va, vc, vr):
    run_deck("res", work, header, netlist, {"va": va, "vc": vc, "vr": vr})
    temps, values = res_values(work)
    return {name: dm.Resistor.fit(temps, values[name]) for name in values}


def res_values(work):
    """Each resistor against temperature, from the res bench's currents at its node voltages."""
    deck = (work / "res_run.sp").read_text()
    found = {k: float(v) for k, v in re.findall(r"\b(va|vc|vr)=([-+0-9.eE]+)", deck)}
    if set(found) != {"va", "vc", "vr"}:
        raise BenchError("res: node voltages not found in its deck")
    va, vc, vr = found["va"], found["vc"], found["vr"]
    temps, cols = load_columns(work / "res.txt", 5)
    i_a, i_ap, i_b, i_c, i_r = (cols[:, k] for k in range(5))
    values = {"r1": (va - vc) / i_c, "r3a": va / -(i_a + i_ap), "r3b": va / -(i_b + i_c),
              "r4": vr / -i_r, "rt": 0.5e-3 / i_ap}
    if any(np.any(v <= 0) for v in values.values()):
        raise BenchError("res: a resistor read non-positive")
    return temps, values


def bench_pair(work, header, netlist, i0):
    run_deck("pair", work, header, netlist, {"i0": i0})
    temps, cols = load_columns(work / "pair.txt", 14)
    currents = [s * i0 for s in PAIR_SCALE]
    p1, err1 = dm.Pfet.fit(temps, currents, cols[:, 0::2])
    p2, err2 = dm.Pfet.fit(temps, currents, cols[:, 1::2])
    return p1, p2, max(err1, err2)


def bench_mirror(work, header, netlist, va, vr):
    run_deck("mirror", work, header, netlist, {"va": va, "vr": vr})
    return bench_mirror_read(work)


def bench_mirror_read(work):
    deck = (work / "mirror_run.sp").read_text()
    found = dict(re.findall(r"\b(va|vr)=([-+0-9.eE]+)", deck))
    if set(found) != {"va", "vr"}:
        raise BenchError("mirror: drain voltages not found in its deck")
    _, cols = load_columns(work / "mirror.txt", 14)
    temps = list(range(0, 71, 10))
    rows = cols.shape[0] // len(temps)
    if rows * len(temps) != cols.shape[0]:
        raise BenchError("mirror: sweep rows do not split by temperature")
    cut = cols.reshape(len(temps), rows, 14)
    vg = cut[0, :, 0]
    i_a = np.stack([cut[:, :, 1 + 3 * c] for c in range(4)], axis=1)
    i_b = np.stack([cut[:, :, 2 + 3 * c] for c in range(4)], axis=1)
    i_r = np.stack([cut[:, :, 3 + 3 * c] for c in range(4)], axis=1)
    return dm.MirrorSweep(temps, vg, i_a, i_b, i_r, cut[:, :, 13], float(found["va"]),
                          float(found["vr"]))


def reduce_mirror(sweep, core_guess, temps):
    """Mirror ratios along the operating point that core_guess solves for with no offset."""
    k2, k3, kb, vg = [], [], [], []
    for temp in temps:
        op = core_guess.solve(temp, 0.0)
        ratios = sweep.at(op["i_mp1"], temp, op["va"], op["vref"])
        for store, value in zip((k2, k3, kb, vg), ratios):
            store.append(value)
    return dm.Mirror(temps, k2, k3, kb, vg)


def poly_params(prefix, temps, values):
    c2, c1, c0 = np.polyfit(np.asarray(temps, dtype=float) - dm.T_REF, values, 2)
    return {f"{prefix}0": c0, f"{prefix}1": c1, f"{prefix}2": c2}


def bench_ota(work, header, netlist, core):
    temps = list(range(0, 71, 10))
    ops = [core.solve(t, 0.0) for t in temps]
    params = {}
    params.update(poly_params("va", temps, [op["va"] for op in ops]))
    params.update(poly_params("vg", temps, [op["vg"] for op in ops]))
    params.update(poly_params("ib", temps, [op["ib"] for op in ops]))
    text = run_deck("ota", work, header, netlist, params,
                    extra=f".include {ROOT}/cells/ota_cal.spice")
    t_off, cols = load_columns(work / "ota_temp.txt", 1)
    trim = {}
    for temp, code, value in echoed(text, "trim", 3):
        trim.setdefault(temp, {})[int(code)] = value
    trim_temps = sorted(trim)
    if trim_temps != [0.0, 27.0, 70.0] or any(len(trim[t]) != dm.CODES for t in trim_temps):
        raise BenchError("ota: trim table incomplete")
    tables = [[trim[t][c] - trim[t][dm.MID] for c in range(dm.CODES)] for t in trim_temps]
    return dm.Ota(t_off, cols[:, 0], trim_temps, tables)


def bench_truth(work, header, netlist):
    text = run_deck("truth", work, header, netlist, extra="\n".join([
        f".include {ROOT}/benches/fixture.spice", analog_parents(),
        f".include {ROOT}/benches/midscale.spice"]))
    rows = echoed(text, "truth", 7)
    by_tran = [line.split()[1] for line in text.splitlines() if line.endswith(" tran")]
    (work / "truth_by_tran.txt").write_text(" ".join(by_tran) + "\n")
    if [row[0] for row in rows] != TRUTH_TEMPS:
        raise BenchError("truth: a temperature printed no point")
    for temp, vref, va, vab, vbc, vg, rdy in rows:
        if vbc < 0.06 or not 0.1 < vref < 1.2 or rdy < 0.9:
            raise BenchError(f"truth: no valid operating point at {temp:g} C")
    return rows


def bench_noise(work, header, netlist):
    """The noise bench's deck through the analog parents, spectrum 1 Hz to 10 kHz."""
    deck = (ROOT / "benches" / "noise.sp").read_text()
    swaps = {".include fixture.spice": f".include {ROOT}/benches/fixture.spice",
             ".include ../cells/drovane.spice": analog_parents(),
             ".include ../cells/ptrim_reduced.spice": "",
             ".include midscale.spice": f".include {ROOT}/benches/midscale.spice"}
    for old, new in swaps.items():
        if old not in deck:
            raise BenchError(f"benches/noise.sp has no line '{old}'")
        deck = deck.replace(old, new)
    anchor = "  noise v(vref) vnin lin 1 1k 1k\n"
    if anchor not in deck:
        raise BenchError("benches/noise.sp: its 1 kHz noise line moved")
    deck = deck.replace(anchor, "  noise v(vref) vnin dec 10 1 10k\n"
                                "  setplot noise1\n  wrdata noise.txt onoise_spectrum\n"
                                "  noise v(vref) vnin lin 1 1k 1k 1\n"
                                "  setplot noise3\n  set filetype=ascii\n"
                                "  write noise_sources.raw\n" + anchor)
    text = run_deck("noise", work, header, netlist, body=deck)
    freq, cols = load_columns(work / "noise.txt", 1)
    match = re.search(r"^vn_1k_uv = ([-+0-9.eE]+)", text, re.M)
    if not match:
        raise BenchError("noise: no 1 kHz figure")
    return freq, cols[:, 0], float(match.group(1)), noise_sources(work / "noise_sources.raw")


# groups of the noise budget: first match of a prefix of the device's path
NOISE_GROUPS = [
    ("OTA input pair", ["xdut.xota.xpair."]),
    ("OTA load and second stage", ["xdut.xota.xota."]),
    ("trim DAC", ["xdut.xota.xdac."]),
    ("OTA bias and switches", ["xdut.xota."]),
    ("MP1 and MP2", ["xdut.xcore.xmirror.xmp1", "xdut.xcore.xmirror.xmp2"]),
    ("MP3", ["xdut.xcore.xmirror.xmp3"]),
    ("core pair P1, P2", ["xdut.xcore.xpair."]),
    ("R1 body", ["rn1"]),
    ("R3a, R3b bodies", ["rn3a", "rn3b"]),
    ("R4 body", ["rn4"]),
    ("resistor heads and tap", ["xdut.xcore.xres.", "xdut.xcore.xtap."]),
    ("start-up", ["xdut.xcore.xsu."]),
    ("fixture (source resistor, LDO input)", ["xfix."]),
]
SUB_SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
               "rd", "rg", "rs", "thermal", "flicker"}


def noise_sources(path):
    """Output noise at 1 kHz by group from ngspice's ascii raw file (noise1, one point)."""
    try:
        lines = path.read_text().splitlines()
        head = next(k for k, ln in enumerate(lines) if ln.startswith("Variables:"))
        body = next(k for k, ln in enumerate(lines) if ln.startswith("Values:"))
    except (OSError, StopIteration) as err:
        raise BenchError(f"noise sources: cannot read {path.name}") from err
    names = [ln.split()[1] for ln in lines[head + 1:body]]
    values = [float(tok) for ln in lines[body + 1:] for tok in ln.split()[-1:] if tok]
    if len(values) != len(names):
        raise BenchError("noise sources: values and names differ in number")
    table = dict(zip(names, values))
    total = table.get("onoise_spectrum")
    if not total:
        raise BenchError("noise sources: no total")
    power = {group: 0.0 for group, _ in NOISE_GROUPS}
    power["other"] = 0.0
    for name, value in table.items():
        # device totals only: onoise.m.PATH, onoise_r.PATH inside subcircuits, onoise_rNAME on top
        match = re.match(r"^onoise[._](?:[a-z]\.)?(.+)$", name)
        if not match or name in ("onoise_spectrum", "onoise_total"):
            continue
        path_name = match.group(1)
        if path_name.split(".")[-1] in SUB_SOURCES or path_name.split("_")[-1] in SUB_SOURCES:
            continue
        group = next((g for g, prefixes in NOISE_GROUPS
                      if any(path_name.startswith(p) for p in prefixes)), "other")
        power[group] += value ** 2
    return total, power


def card_resistor_tc(work, header):
    """The kit card's res_xhigh_po body coefficients, evaluated at the corner."""
    models = None
    for line in pathlib.Path(header).read_text().splitlines():
        if line.startswith(".include") and line.rstrip().endswith("continuous/models_resistors.spice"):
            models = line.split(None, 1)[1].strip()
    if not models:
        raise BenchError("header names no continuous/models_resistors.spice")
    text = pathlib.Path(models).read_text()
    found = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s(.*?)^\.ends", text, re.M | re.S)
    match = found and re.search(r"\.model resbody r tc1 = \{(.+?)\} tc2 = (\S+) tnom = (\S+)",
                                found.group(1))
    if not match:
        raise BenchError("no res_xhigh_po body card found")
    body = ("Drovane model: card coefficient of res_xhigh_po\n"
            f"Vtc t 0 {{{match.group(1)}}}\nRtc t 0 1k\n"
            ".control\nop\necho \"tc1 $&v(t)\"\n.endc\n.end\n")
    log = run_deck("card", work, header, os.devnull, body=body)
    rows = echoed(log, "tc1", 1)
    if len(rows) != 1:
        raise BenchError("card: no coefficient printed")
    return rows[0][0], float(match.group(2)), float(match.group(3))


# ---------------------------------------------------------------- the model at one corner

def build(work, header, netlist, vdd, corner):
    # resistors at first guesses of the node voltages, then the pair about I_P
    res = bench_res(work, header, netlist, 1.0, 0.89, 0.6)
    i0 = 0.111 / res["r1"].value(dm.T_REF)
    p1, p2, pair_err = bench_pair(work, header, netlist, i0)
    temps = list(range(0, 71, 10))
    ideal = dm.Mirror(temps, [1] * 8, [1] * 8, [0.4] * 8, [vdd - 1.25] * 8)
    guess = dm.Core(p1, p2, res["r1"], res["r3a"], res["r3b"], res["r4"], res["rt"], ideal, None)
    op = guess.solve(dm.T_REF, 0.0)

    # resistors again and the mirror at the solved node voltages; the mirror's ratios are read
    # along the operating point twice, first that of an ideal mirror, then that of its own
    res = bench_res(work, header, netlist, op["va"], op["vb"] - op["i2"] * res["r1"].value(27),
                    op["vref"])
    sweep = bench_mirror(work, header, netlist, op["va"], op["vref"])
    guess = dm.Core(p1, p2, res["r1"], res["r3a"], res["r3b"], res["r4"], res["rt"], ideal, None)
    core = dm.Core(p1, p2, res["r1"], res["r3a"], res["r3b"], res["r4"], res["rt"],
                   reduce_mirror(sweep, guess, temps), None, corner)
    core.mirror = reduce_mirror(sweep, core, temps)
    core.ota = bench_ota(work, header, netlist, core)
    return core, pair_err


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as err:
        print(f"model: run outside signoff, or its environment is incomplete: {err}",
              file=sys.stderr)
        return 2
    try:
        core, pair_err = build(work, header, netlist, vdd, corner)
        truth = bench_truth(work, header, netlist)
        freq, density, vn_1k, (vn_total, sources) = bench_noise(work, header, netlist)
        core.noise, noise_err = dm.Noise.fit(freq, density)
        tc1, tc2, tnom = card_resistor_tc(work, header)
    except (BenchError, dm.ModelError, subprocess.TimeoutExpired) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1

    temps = [row[0] for row in truth]
    vref_truth = [row[1] for row in truth]
    vref_model = [core.vref(t) for t in temps]
    errors = [abs(m - t) for m, t in zip(vref_model, vref_truth)]
    silicon = core.with_resistor_tc(tc1, tc2, tnom)
    vref_silicon = [silicon.vref(t) for t in temps]
    i27 = temps.index(27)
    code, residual = core.calibrate(temp)
    op = core.solve(temp, core.ota.offset(temp))

    with open(work / "model.txt", "w") as out:
        out.write("# temp_c vref_transistors_v vref_model_v vref_model_card_tc_v\n")
        for t, a, b, c in zip(temps, vref_truth, vref_model, vref_silicon):
            out.write(f"{t:g} {a:.6f} {b:.6f} {c:.6f}\n")
    with open(work / "noise_budget.txt", "w") as out:
        out.write(f"# output noise at 1 kHz by source, {corner}; total {vn_total * 1e6:.4f} uV/rtHz\n")
        out.write("# source uv_rthz share_pct\n")
        for group, value in sorted(sources.items(), key=lambda kv: -kv[1]):
            out.write(f"{group.replace(' ', '_')} {math.sqrt(value) * 1e6:.4f} "
                      f"{value / vn_total ** 2 * 100:.1f}\n")
    params = core.to_dict()
    params["card_tc"] = {"tc1": tc1, "tc2": tc2, "tnom": tnom}
    (work / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    figures = [
        ("err_max_mv", max(errors) * 1e3),
        ("vref27_v", vref_model[i27]),
        ("vref27_transistors_v", vref_truth[i27]),
        ("tc_model_ppm", dm.box_tc_ppm(temps, vref_model, vref_model[i27])),
        ("tc_transistors_ppm", dm.box_tc_ppm(temps, vref_truth, vref_truth[i27])),
        ("tc_silicon_ppm", dm.box_tc_ppm(temps, vref_silicon, vref_silicon[i27])),
        ("card_tc1_ppm", tc1 * 1e6),
        ("n_p1", float(core.p1.n(temp))),
        ("dvsg_mv", op["dvsg"] * 1e3),
        ("ip_ua", op["i2"] * 1e6),
        ("offset_mv", core.ota.offset(temp) * 1e3),
        ("step_mv", core.ota.step(temp) * 1e3),
        ("step_rise_pct", (core.ota.step(70) / core.ota.step(0) - 1) * 100),
        ("decision_mv", op["decision"] * 1e3),
        ("code", code),
        ("residual_mv", residual * 1e3),
        ("vn_1k_model_uv", float(core.noise.density(1e3)) * 1e6),
        ("vn_1k_bench_uv", vn_1k),
        ("noise_fit_err_pct", noise_err * 100),
        ("vn_white_uv", math.sqrt(core.noise.white) * 1e6),
        ("flicker_corner_hz", core.noise.corner()),
        ("pair_fit_err_mv", pair_err * 1e3),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
