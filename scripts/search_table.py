#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# search_table.py
# Search against the best code, sample by sample
# ------------------------------------------------------------------------------------------------
"""Usage: search_table.py CAL_RUNS SWEEP_RUNS

CAL_RUNS and SWEEP_RUNS are the per-run folders that `signoff sim` leaves for the `cal` bench
and for the code-sweep block bench (`sweep`) at one corner and one draw of samples: one folder a
run, named alike in both, each with its run.log. For every run it prints the code that the search
reached, the code with the smallest closed-loop offset in the sweep and both offsets, then each
bit's decision against the offset at its trial code, for trials within 2 mV of zero (the rest
are not close calls), a count by bit of the decisions that disagree with the half step (a bit
should be kept when the offset at its trial is under half the sample's mean step), and the
decision point that splits those decisions best. It exits non-zero on a missing folder, a run
missing from either side, a log without its figures, or no close decision of either kind.
"""
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)
NEAR_MV = 2.0
SWEEP = re.compile(r"^sweep code (\d+) offset_mv ([-+0-9.eE]+)$", re.M)


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def sweep(log):
    return {int(code): float(offset) for code, offset in SWEEP.findall(log)}


def trials(code):
    """(bit, trial code, kept) for the six bits of a search that ended on code."""
    found, prefix = [], 0
    for bit in range(5, -1, -1):
        trial = prefix | (1 << bit)
        kept = (code >> bit) & 1
        found.append((bit, trial, kept))
        if kept:
            prefix |= 1 << bit
    return found


def table(cal_dir, sweep_dir):
    cal_dir, sweep_dir = pathlib.Path(cal_dir), pathlib.Path(sweep_dir)
    runs = sorted(p.name for p in cal_dir.iterdir() if p.is_dir()) if cal_dir.is_dir() else []
    if not runs:
        raise ValueError(f"no runs in {cal_dir}")
    rows, decisions = [], []
    for run in runs:
        cal_log = cal_dir / run / "run.log"
        sweep_log = sweep_dir / run / "run.log"
        if not cal_log.is_file() or not sweep_log.is_file():
            raise ValueError(f"run {run} is missing a log")
        cal = figures(cal_log.read_text())
        offsets = sweep(sweep_log.read_text())
        if "code" not in cal or "residual_abs_mv" not in cal or len(offsets) < 2:
            raise ValueError(f"run {run} has no code, residual or sweep")
        code = int(round(cal["code"]))
        best = min(offsets, key=lambda c: (abs(offsets[c]), c))
        codes = sorted(offsets)
        step = (offsets[codes[-1]] - offsets[codes[0]]) / (codes[-1] - codes[0])
        rows.append((run, code, cal["residual_abs_mv"], best, abs(offsets[best])))
        for bit, trial, kept in trials(code):
            if trial in offsets:
                decisions.append((run, bit, trial, offsets[trial], kept, step))
    return rows, decisions


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        rows, decisions = table(argv[1], argv[2])
    except (ValueError, OSError) as err:
        sys.exit(f"search_table: {err}")
    print("| run | code | residual (mV) | best code | its offset (mV) | search |")
    print("|---|---|---|---|---|---|")
    for run, code, residual, best, best_offset in rows:
        verdict = "best" if code == best else ("neighbour" if abs(code - best) == 1 else "off")
        print(f"| {run} | {code} | {residual:.3f} | {best} | {best_offset:.3f} | {verdict} |")
    print()
    print("| offset at trial (mV) | kept | bit | run |")
    print("|---|---|---|---|")
    for run, bit, trial, offset, kept, _ in sorted(decisions, key=lambda d: d[3]):
        if abs(offset) >= NEAR_MV:
            continue
        print(f"| {offset:+.3f} | {'yes' if kept else 'no'} | {bit} | {run} |")
    print()
    print("| bit | decisions within 2 mV | against the half step |")
    print("|---|---|---|")
    for bit, near, wrong in by_bit(decisions):
        print(f"| {bit} | {near} | {wrong} |")
    try:
        point, wrong, kept, cleared = decision_point(decisions)
    except ValueError as err:
        sys.exit(f"search_table: {err}")
    print()
    print(f"decision point {point:.2f} step ({wrong} decisions on the wrong side of it); "
          f"highest kept {kept:.2f}, lowest cleared {cleared:.2f} step")


def decision_point(decisions):
    """(point, disagreements, highest kept, lowest cleared), in steps, of the decisions within
    NEAR_MV: the point lies midway between the lowest and the highest threshold (a bit kept below
    it) that leave the fewest decisions on the wrong side."""
    near = sorted((d[3] / d[5], bool(d[4])) for d in decisions if abs(d[3]) < NEAR_MV)
    kept = [x for x, k in near if k]
    cleared = [x for x, k in near if not k]
    if not kept or not cleared:
        raise ValueError("no kept and cleared decisions near zero")
    edges = sorted({x for x, _ in near})
    cuts = [edges[0] - 1.0] + [(a + b) / 2 for a, b in zip(edges, edges[1:])] + [edges[-1] + 1.0]
    def wrong(t):
        return sum(1 for x in kept if x >= t) + sum(1 for x in cleared if x < t)
    least = min(wrong(t) for t in cuts)
    best = [t for t in cuts if wrong(t) == least]
    return (best[0] + best[-1]) / 2, least, max(kept), min(cleared)


def by_bit(decisions):
    """(bit, decisions within NEAR_MV, of them against the half step) for bits 5 to 0."""
    out = []
    for bit in range(5, -1, -1):
        mine = [d for d in decisions if d[1] == bit and abs(d[3]) < NEAR_MV]
        wrong = sum(1 for d in mine if (d[3] < d[5] / 2) != bool(d[4]))
        out.append((bit, len(mine), wrong))
    return out


if __name__ == "__main__":
    main(sys.argv)
