#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# records.py  Records too long for CI, from the model
# ------------------------------------------------------------------------------------------------
"""Records of the Drovane model: make model-params and make records.

    records.py params RUN_DIR CORNER OUT            the fitted model of one nominal model run
    records.py report RECORDS_DIR [--draws N]       mismatch, yield, TC, silicon TC, noise budget

RUN_DIR is a model bench's run folder (params.json and the block benches' outputs). The report
reads RECORDS_DIR/model-CORNER (nominal) and RECORDS_DIR/model-samples-CORNER (30 samples).
"""
import argparse
import json
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import drovane as dm  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_TEMP = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}
SEED = 1
RESIDUAL_LIMIT = 1e-3
TEMPS = list(range(0, 71, 10))


class RecordError(Exception):
    pass


def run_dir(base, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    return base / "spec" / "model" / name


# ---------------------------------------------------------------- mismatch from the blocks

def deck_param(deck, name):
    match = re.search(rf"^\.param .*\b{name}=([-+0-9.eE]+)", deck.read_text(), re.M)
    if not match:
        raise RecordError(f"{deck}: no parameter {name}")
    return float(match.group(1))


def at_27(temps, values):
    return float(np.interp(27.0, temps, values))


def sample_draws(folder, nominal, nominal_sweep):
    """Mismatch of one sample, as deviations from the nominal model, block by block."""
    temps, cols = blocks.load_columns(folder / "pair.txt", 14)
    i0 = deck_param(folder / "pair_run.sp", "i0")
    pair = []
    for k, scale in enumerate(blocks.PAIR_SCALE):
        current = scale * i0
        pair.append((at_27(temps, cols[:, 2 * k]) - float(nominal.p1.vsg(current, 27.0)),
                     at_27(temps, cols[:, 2 * k + 1]) - float(nominal.p2.vsg(current, 27.0))))

    rtemps, values = blocks.res_values(folder)
    res = [at_27(rtemps, values[n]) / getattr(nominal, n).r27 - 1.0
           for n in ("r1", "r3a", "r3b", "r4", "rt")]

    # each mirror copy against the same copy of the nominal run (its own drain voltages)
    sweep = blocks.bench_mirror_read(folder)
    op = nominal.solve(27.0, 0.0)
    mirror = []
    for copy in range(4):
        k2, k3 = sweep.copy_ratios(copy, op["i_mp1"], 27.0)
        k2n, k3n = nominal_sweep.copy_ratios(copy, op["i_mp1"], 27.0)
        mirror.append((k2 / k2n - 1.0, k3 / k3n - 1.0))

    otemps, ocols = blocks.load_columns(folder / "ota_temp.txt", 1)
    offset = at_27(otemps, ocols[:, 0]) - nominal.ota.offset(27.0)
    text = (folder / "ota.log").read_text()
    trim27 = {int(c): v for t, c, v in blocks.echoed(text, "trim", 3) if t == 27.0}
    if len(trim27) != dm.CODES:
        raise RecordError(f"{folder}: trim table incomplete")
    table = np.array([trim27[c] - trim27[dm.MID] for c in range(dm.CODES)])
    weights = dm.binary_weights(table) / dm.binary_weights(nominal.ota.trim(27.0)) - 1.0
    return pair, res, mirror, [offset], list(weights)


def failed_stage(folder):
    """The stage at which a sample's model bench stopped, or None if it finished."""
    log = (folder / "command.log").read_text() if (folder / "command.log").exists() else ""
    if re.search(r"^err_max_mv = ", log, re.M):
        return None
    match = re.search(r"^model: (?:cannot read |)(\w+)", log, re.M)
    return match.group(1) if match else "unknown"


def sample_folders(samples_base, corner):
    folders = sorted(samples_base.glob(f"spec/model/{corner}_sample_*"),
                     key=lambda f: int(f.name.rsplit("_", 1)[1]))
    if len(folders) < 30:
        raise RecordError(f"{samples_base}: {len(folders)} samples, want at least 30")
    return folders


def fit_mismatch(samples_base, corner, nominal, nominal_dir):
    """Mismatch from every sample whose block benches all ran (the transistor run comes after)."""
    nominal_sweep = blocks.bench_mirror_read(nominal_dir)
    groups = {"pair": [], "res": [], "mirror": [], "offset": [], "weights": []}
    folders = [f for f in sample_folders(samples_base, corner) if (f / "truth_run.sp").exists()]
    for folder in folders:
        pair, res, mirror, offset, weights = sample_draws(folder, nominal, nominal_sweep)
        groups["pair"] += pair
        groups["res"].append(res)
        groups["mirror"] += mirror
        groups["offset"].append(offset)
        groups["weights"].append(weights)
    fitted = {}
    for name, rows in groups.items():
        rows = np.array(rows, dtype=float)
        fitted[name] = {"mean": rows.mean(axis=0), "cov": np.atleast_2d(np.cov(rows.T)),
                        "count": len(rows)}
    return fitted, len(folders)


def draw(fitted, count, rng):
    out = {}
    for name, fit in fitted.items():
        # deviations about zero: the nominal model is the mean part
        out[name] = rng.multivariate_normal(np.zeros(len(fit["mean"])), fit["cov"], count)
    return out


# ---------------------------------------------------------------- Monte Carlo on the model

def parts_of(draws):
    pair, res, mirror = draws["pair"], draws["res"], draws["mirror"]
    return {"dv1": pair[:, 0], "dv2": pair[:, 1], "r1": res[:, 0], "r3a": res[:, 1],
            "r3b": res[:, 2], "r4": res[:, 3], "rt": res[:, 4], "k2": mirror[:, 0],
            "k3": mirror[:, 1]}


def trim_tables(core, draws, temp_c):
    """Trim against code for each draw at temp_c: the nominal table plus the drawn bit errors."""
    nominal = core.ota.trim(temp_c)
    weights = dm.binary_weights(core.ota.trim(27.0))
    codes = np.arange(dm.CODES)
    bits = np.array([((codes >> k) & 1) - 0.5 for k in range(6)])          # [bit][code]
    errors = (draws["weights"] * weights) @ bits                          # [draw][code]
    errors -= errors[:, [dm.MID]]
    return nominal + errors * core.ota.step(temp_c) / core.ota.step(27.0)


def search(raw, tables, decision):
    code = np.zeros(len(raw), dtype=int)
    rows = np.arange(len(raw))
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        keep = raw + tables[rows, trial] < decision
        code = np.where(keep, trial, code)
    return code, raw + tables[rows, code]


def calibrate(core, draws, parts, temp_c):
    raw = core.ota.offset(temp_c) + draws["offset"][:, 0]
    tables = trim_tables(core, draws, temp_c)
    decision = core.solve(temp_c, raw, parts)["decision"]
    return search(raw, tables, decision)


def yield_record(core, draws, temp_c):
    parts = parts_of(draws)
    code, residual = calibrate(core, draws, parts, temp_c)
    vref = core.solve(temp_c, residual, parts)["vref"]
    return {"residual_worst_mv": float(np.max(np.abs(residual))) * 1e3,
            "residual_sigma_mv": float(np.std(residual)) * 1e3,
            "within_limit_pct": float(np.mean(np.abs(residual) <= RESIDUAL_LIMIT)) * 100,
            "code_low": int(code.min()), "code_high": int(code.max()),
            "at_code_end": int(np.sum((code == 0) | (code == 63))),
            "vref_mean_v": float(np.mean(vref)),
            "vref_sigma_pct": float(np.std(vref) / np.mean(vref)) * 100}


def tc_record(core, draws):
    """Box TC over 0 to 70 C with the code found at 27 C held, each draw."""
    parts = parts_of(draws)
    code, _ = calibrate(core, draws, parts, 27.0)
    rows = np.arange(len(code))
    curves = []
    for temp in TEMPS + [27]:
        tables = trim_tables(core, draws, temp)
        delta = core.ota.offset(temp) + draws["offset"][:, 0] + tables[rows, code]
        curves.append(core.solve(temp, delta, parts)["vref"])
    curves = np.array(curves)
    tc = (curves[:-1].max(axis=0) - curves[:-1].min(axis=0)) / (curves[-1] * 70.0) * 1e6
    return {"tc_mean_ppm": float(np.mean(tc)), "tc_sigma_ppm": float(np.std(tc)),
            "tc_worst_ppm": float(np.max(tc)),
            "over_200_pct": float(np.mean(tc > 200)) * 100,
            "over_100_pct": float(np.mean(tc > 100)) * 100}


def trim_record(core, draws, temp_c):
    """The production procedure on each draw at temp_c: calibrate, read VREF at code 32, program
    the code nearest 0.600 V by the model's step, read VREF again; then TC over 0 to 70 C and
    VREF's largest error from 0.600 V over 0 to 70 C with both codes held."""
    parts = parts_of(draws)
    code, residual = calibrate(core, draws, parts, temp_c)
    v32 = core.solve(temp_c, residual, parts)["vref"]
    step = core.ptrim_step(temp_c)
    pcode = core.trim_code(v32, temp_c)
    vtrim = core.solve(temp_c, residual, parts, ptrim=pcode)["vref"]
    err = (vtrim / 0.600 - 1) * 100
    rows = np.arange(len(code))
    curves = []
    for temp in TEMPS + [27]:
        tables = trim_tables(core, draws, temp)
        delta = core.ota.offset(temp) + draws["offset"][:, 0] + tables[rows, code]
        curves.append(core.solve(temp, delta, parts, ptrim=pcode)["vref"])
    curves = np.array(curves)
    tc = (curves[:-1].max(axis=0) - curves[:-1].min(axis=0)) / (curves[-1] * 70.0) * 1e6
    box = np.max(np.abs(curves[:-1] / 0.600 - 1), axis=0) * 100
    return {"step_pct": step * 100, "code_low": int(pcode.min()), "code_high": int(pcode.max()),
            "at_code_end": int(np.sum((pcode == 0) | (pcode == dm.PTRIM_CODES - 1))),
            "untrimmed_sigma_pct": float(np.std(v32) / np.mean(v32)) * 100,
            "trimmed_mean_v": float(np.mean(vtrim)),
            "trimmed_sigma_pct": float(np.std(vtrim) / np.mean(vtrim)) * 100,
            "trimmed_worst_pct": float(np.max(np.abs(err))),
            "within_01_pct": float(np.mean(np.abs(err) <= 0.1)) * 100,
            "tc_worst_ppm": float(np.max(tc)), "tc_mean_ppm": float(np.mean(tc)),
            "tc_over_200_pct": float(np.mean(tc > 200)) * 100,
            "box_worst_pct": float(np.max(box)), "box_p9973_pct": float(np.percentile(box, 99.73))}


def nominal_tc(core):
    code, _ = core.calibrate(27.0)
    curve = [core.solve(t, core.ota.offset(t) + core.ota.trim(t)[code])["vref"] for t in TEMPS]
    v27 = core.solve(27.0, core.ota.offset(27.0) + core.ota.trim(27.0)[code])["vref"]
    return dm.box_tc_ppm(TEMPS, curve, v27), code


def transistor_spread(samples_base, corner, core):
    """The model bench's own transistor runs at 27 C (truth.log), offset removed."""
    gain = (core.solve(27.0, 1e-4)["vref"] - core.solve(27.0, 0.0)["vref"]) / 1e-4
    values = []
    for folder in sample_folders(samples_base, corner):
        if not (folder / "truth.log").exists() or failed_stage(folder) == "truth":
            continue
        rows = [r for r in blocks.echoed((folder / "truth.log").read_text(), "truth", 7)
                if r[0] == 27.0]
        if len(rows) != 1:
            raise RecordError(f"{folder}: no transistor point at 27 C")
        values.append(rows[0][1] - gain * rows[0][3])
    values = np.array(values)
    return {"count": len(values), "gain": gain,
            "sigma_pct": float(np.std(values) / np.mean(values)) * 100}


# ---------------------------------------------------------------- commands

def command_params(args):
    source = pathlib.Path(args.run) / "params.json"
    try:
        data = json.loads(source.read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise RecordError(f"cannot read {source}: {err}") from err
    dm.Core.from_dict(data)
    data = {"generated": f"by make model-params: the model bench (model/blocks.py) at "
                         f"{args.corner} through signoff sim, copied by model/records.py", **data}
    pathlib.Path(args.out).write_text(json.dumps(data, indent=1) + "\n")


def command_report(args):
    base = pathlib.Path(args.records)
    rng = np.random.default_rng(SEED)
    lines = [f"# Drovane model records ({args.draws} draws a corner, seed {SEED})", ""]
    for corner in args.corners:
        nominal_dir = run_dir(base / f"model-{corner}", corner)
        core = dm.Core.load(nominal_dir / "params.json")
        card = json.loads((nominal_dir / "params.json").read_text())["card_tc"]
        fitted, samples = fit_mismatch(base / f"model-samples-{corner}", corner, core, nominal_dir)
        draws = draw(fitted, args.draws, rng)
        temp = CORNER_TEMP[corner]
        lines.append(f"## {corner}")
        lines.append("")
        stages = [failed_stage(f) for f in sample_folders(base / f"model-samples-{corner}", corner)]
        failed = {st: stages.count(st) for st in sorted(set(stages) - {None})}
        lines.append(f"model bench over {len(stages)} samples: {stages.count(None)} ran whole; "
                     "stopped at " + (", ".join(f"{st} {n}" for st, n in failed.items()) or "none"))
        lines.append(f"mismatch fitted from the {samples} samples whose block benches all ran:")
        sig = {k: np.sqrt(np.diag(v["cov"])) for k, v in fitted.items()}
        lines.append(f"  sigma VSG1 {sig['pair'][0] * 1e3:.3f} mV, VSG2 {sig['pair'][1] * 1e3:.3f} mV"
                     f" ({fitted['pair']['count']} pair copies)")
        lines.append("  sigma R1, R3a, R3b, R4, tap " +
                     ", ".join(f"{s * 100:.3f}" for s in sig["res"]) + " %")
        lines.append(f"  sigma k2 {sig['mirror'][0] * 100:.3f} %, k3 {sig['mirror'][1] * 100:.3f} %"
                     f" ({fitted['mirror']['count']} mirror copies)")
        lines.append(f"  sigma OTA offset at mid-scale {sig['offset'][0] * 1e3:.3f} mV")
        lines.append("  sigma of the bit weights w0..w5 " +
                     ", ".join(f"{s * 100:.2f}" for s in sig["weights"]) + " %")
        y = yield_record(core, draws, temp)
        lines.append(f"calibration yield at {temp:g} C:")
        lines.append(f"  residual worst {y['residual_worst_mv']:.3f} mV, sigma "
                     f"{y['residual_sigma_mv']:.3f} mV, within 1 mV {y['within_limit_pct']:.2f} %,"
                     f" codes {y['code_low']} to {y['code_high']} ({y['at_code_end']} at an end)")
        lines.append(f"  VREF mean {y['vref_mean_v']:.4f} V, sigma/mean {y['vref_sigma_pct']:.3f} %"
                     f", 3 sigma {3 * y['vref_sigma_pct']:.2f} %")
        cross = transistor_spread(base / f"model-samples-{corner}", corner, core)
        lines.append(f"  the transistors over the same {cross['count']} samples, mid-scale code with "
                     f"the OTA's offset taken out by the model's gain "
                     f"({cross['gain']:.2f} V/V): VREF sigma/mean {cross['sigma_pct']:.3f} %")
        t = tc_record(core, draws)
        lines.append("TC with the code from 27 C held:")
        lines.append(f"  mean {t['tc_mean_ppm']:.1f}, sigma {t['tc_sigma_ppm']:.1f}, worst "
                     f"{t['tc_worst_ppm']:.1f} ppm/C; over 200: {t['over_200_pct']:.2f} %, over 100:"
                     f" {t['over_100_pct']:.1f} %")
        r = trim_record(core, draws, temp)
        lines.append(f"production trim at {temp:g} C (the code from VREF at code 32 and the model's "
                     f"step, {r['step_pct']:.4f} % a code):")
        lines.append(f"  untrimmed VREF sigma/mean {r['untrimmed_sigma_pct']:.3f} %; codes "
                     f"{r['code_low']} to {r['code_high']} ({r['at_code_end']} at an end)")
        lines.append(f"  trimmed VREF mean {r['trimmed_mean_v']:.5f} V, sigma/mean "
                     f"{r['trimmed_sigma_pct']:.4f} %, worst {r['trimmed_worst_pct']:.4f} % from "
                     f"0.600 V, within 0.1 %: {r['within_01_pct']:.2f} %")
        lines.append(f"  TC with the trimmed code held: mean {r['tc_mean_ppm']:.1f}, worst "
                     f"{r['tc_worst_ppm']:.1f} ppm/C, over 200: {r['tc_over_200_pct']:.2f} %")
        lines.append(f"  VREF from 0.600 V over 0 to 70 C, trimmed: worst {r['box_worst_pct']:.3f} %,"
                     f" 99.73 % of draws within {r['box_p9973_pct']:.3f} %")
        tc_sim, code = nominal_tc(core)
        tc_card, _ = nominal_tc(core.with_resistor_tc(card["tc1"], card["tc2"], card["tnom"]))
        lines.append(f"silicon TC estimate (nominal, code {code} from 27 C): as simulated "
                     f"{tc_sim:.1f} ppm/C, with the card's res_xhigh_po tc1 {card['tc1'] * 1e6:.0f} "
                     f"ppm/C and tc2 {card['tc2']:.2g} {tc_card:.1f} ppm/C")
        lines.append("noise at 1 kHz by source (nominal, .noise):")
        for line in (nominal_dir / "noise_budget.txt").read_text().splitlines():
            lines.append("  " + line.lstrip("# "))
        lines.append("")
    text = "\n".join(lines)
    print(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drovane model records")
    sub = parser.add_subparsers(dest="command", required=True)
    params = sub.add_parser("params")
    params.add_argument("run")
    params.add_argument("corner")
    params.add_argument("out")
    report = sub.add_parser("report")
    report.add_argument("records")
    report.add_argument("--draws", type=int, default=10000)
    report.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    args = parser.parse_args(argv)
    try:
        if args.command == "params":
            command_params(args)
        else:
            command_report(args)
    except (RecordError, blocks.BenchError, dm.ModelError, OSError, KeyError) as err:
        print(f"records: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
