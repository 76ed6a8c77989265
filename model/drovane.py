#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# drovane.py  Behavioural model of the Drovane reference
# ------------------------------------------------------------------------------------------------
"""Behavioural model of the Drovane reference.

    VSG(I, T)  = V0(T) + n(T) UT ln(I / Iref) + c(T) ln^2(I / Iref)     each side of the pair
    V(A)       = VSG1(I1) + I1 Rt                                       P1 below the half-step tap
    V(tp)      = V(A) + delta                                           delta: the OTA's offset
    I2 Rlo     = V(tp) - VSG2(I2)                                       I_P, the PTAT term
    V(B)       = V(tp) + I2 Rhi                                         B above the trim's tap
    Rlo, Rhi   = R1 - Rs (1 - F(p)), Rs (1 - F(p))                      R1 = R(B to C), Rs its
                                                                        tapped section, F(p) the
                                                                        section's share below
                                                                        the tap of code p
    I(MP2)     = k2 I(MP1),  I(MP1) = I1 + V(A) / R3a,  I(MP2) = I2 + V(B) / R3b
    VREF       = k3 R4 I(MP1)                  = R4 (dVSG / Rlo + VSG / R3) with ideal parts
    s          = (VREF(63) / VREF(0)) ** (1 / 63) - 1                   the trim's mean step
    code       = 32 + round(ln(0.600 V / VREF(32)) / ln(1 + s))         the production procedure
    r(code)    = x + trim(code)                                         residual at a code
    cmp        = r(code) < D,  D = I1 Rt                                the half-step tap

The parameters come from block benches (model/benches/) that model/blocks.py runs at one corner;
the trim's section (Rs / R1 and F) from model/ptrim.json, which scripts/ptrim_gen.py writes with
the section's cells.
"""
import argparse
import json
import math
import pathlib
import sys

import numpy as np

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T_REF = 27.0
I_REF = 0.12e-6
CODES = 64
MID = 32
PTRIM_CODES = 64
PTRIM_NOMINAL = 32


def load_ptrim(path=None):
    """The production trim's section: (Rs / R1, F(code) for codes 0 to 63)."""
    path = path or pathlib.Path(__file__).resolve().parent / "ptrim.json"
    try:
        with open(path) as f:
            data = json.load(f)
        share = [float(x) for x in data["share"]]
        sec = float(data["sec_share"])
    except (OSError, KeyError, TypeError, ValueError, json.JSONDecodeError) as err:
        raise ModelError(f"cannot read the trim's table {path}: {err}") from err
    if len(share) != PTRIM_CODES or not 0 < sec < 1:
        raise ModelError(f"the trim's table {path} is incomplete")
    return sec, share


def thermal_voltage(temp_c):
    return K_B * (np.asarray(temp_c, dtype=float) + 273.15) / Q_E


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- weak-inversion pfet

class Pfet:
    """VSG of one side of the pair: weak-inversion law with a moderate-inversion curvature.

    V0, n and c are cubic in (T - 27 C) / 50 K.
    """

    DEGREE = 3

    def __init__(self, v0, n, c):
        self.v0 = list(v0)
        self.n_coef = list(n)
        self.c = list(c)

    @staticmethod
    def _powers(temp_c):
        s = (np.asarray(temp_c, dtype=float) - T_REF) / 50.0
        return [s ** p for p in range(Pfet.DEGREE + 1)]

    def n(self, temp_c):
        return sum(k * p for k, p in zip(self.n_coef, self._powers(temp_c)))

    def vsg(self, current, temp_c):
        x = np.log(np.asarray(current, dtype=float) / I_REF)
        powers = self._powers(temp_c)
        v0 = sum(k * p for k, p in zip(self.v0, powers))
        n = sum(k * p for k, p in zip(self.n_coef, powers))
        c = sum(k * p for k, p in zip(self.c, powers))
        return v0 + n * thermal_voltage(temp_c) * x + c * x * x

    @classmethod
    def fit(cls, temps, currents, vsg):
        """Least squares over a grid: vsg[t][i] at temps[t], currents[i]."""
        rows, values = [], []
        for t, temp in enumerate(temps):
            ut = float(thermal_voltage(temp))
            s = (temp - T_REF) / 50.0
            for i, current in enumerate(currents):
                x = math.log(current / I_REF)
                row = []
                for p in range(cls.DEGREE + 1):
                    row += [s ** p, ut * x * s ** p, x * x * s ** p]
                rows.append(row)
                values.append(vsg[t][i])
        a = np.array(rows)
        y = np.array(values)
        coef, *_ = np.linalg.lstsq(a, y, rcond=None)
        model = cls(coef[0::3], coef[1::3], coef[2::3])
        worst = float(np.max(np.abs(a @ coef - y)))
        return model, worst

    def to_dict(self):
        return {"v0": self.v0, "n": self.n_coef, "c": self.c}

    @classmethod
    def from_dict(cls, d):
        return cls(d["v0"], d["n"], d["c"])


# ---------------------------------------------------------------- resistors

class Resistor:
    """R(T) = R27 (1 + tc1 (T - 27) + tc2 (T - 27)^2), as simulated.

    With a card, the kit card's body coefficients about its tnom multiply that (the silicon
    estimate: ngspice drops them).
    """

    def __init__(self, r27, tc1=0.0, tc2=0.0, card=None):
        self.r27 = float(r27)
        self.tc1 = float(tc1)
        self.tc2 = float(tc2)
        self.card = card

    def value(self, temp_c):
        dt = np.asarray(temp_c, dtype=float) - T_REF
        r = self.r27 * (1.0 + self.tc1 * dt + self.tc2 * dt * dt)
        if self.card:
            tc1, tc2, tnom = self.card
            dn = np.asarray(temp_c, dtype=float) - tnom
            r = r * (1.0 + tc1 * dn + tc2 * dn * dn)
        return r

    def with_card(self, tc1, tc2, tnom):
        return Resistor(self.r27, self.tc1, self.tc2, (tc1, tc2, tnom))

    @classmethod
    def fit(cls, temps, values):
        dt = np.asarray(temps, dtype=float) - T_REF
        c2, c1, c0 = np.polyfit(dt, np.asarray(values, dtype=float), 2)
        return cls(c0, c1 / c0, c2 / c0)

    def to_dict(self):
        return {"r27": self.r27, "tc1": self.tc1, "tc2": self.tc2}

    @classmethod
    def from_dict(cls, d):
        return cls(d["r27"], d["tc1"], d["tc2"])


# ---------------------------------------------------------------- mirror

class Mirror:
    """Ratios of the core mirror at its operating point, against temperature.

    k2 = I(MP2) / I(MP1), k3 = I(MP3) / I(MP1) at the drain voltages of the operating point,
    kb = I(MPb) / I(MP1); vg is the gate voltage for I(MP1) there.
    """

    def __init__(self, temps, k2, k3, kb, vg):
        self.temps = np.asarray(temps, dtype=float)
        self.k2_t = np.asarray(k2, dtype=float)
        self.k3_t = np.asarray(k3, dtype=float)
        self.kb_t = np.asarray(kb, dtype=float)
        self.vg_t = np.asarray(vg, dtype=float)

    def _at(self, table, temp_c):
        return np.interp(temp_c, self.temps, table)

    def k2(self, temp_c):
        return self._at(self.k2_t, temp_c)

    def k3(self, temp_c):
        return self._at(self.k3_t, temp_c)

    def kb(self, temp_c):
        return self._at(self.kb_t, temp_c)

    def vg(self, temp_c):
        return self._at(self.vg_t, temp_c)

    def to_dict(self):
        return {"temps": self.temps.tolist(), "k2": self.k2_t.tolist(), "k3": self.k3_t.tolist(),
                "kb": self.kb_t.tolist(), "vg": self.vg_t.tolist()}

    @classmethod
    def from_dict(cls, d):
        return cls(d["temps"], d["k2"], d["k3"], d["kb"], d["vg"])


class MirrorSweep:
    """The mirror bench's sweep: four copies at drain voltages va +- 0.15 V, vr +- 0.05 V."""

    def __init__(self, temps, vg, i_a, i_b, i_r, i_bias, va, vr):
        self.temps = np.asarray(temps, dtype=float)
        self.vg = np.asarray(vg, dtype=float)
        self.i_a = np.asarray(i_a, dtype=float)      # [temp][copy][vg]
        self.i_b = np.asarray(i_b, dtype=float)
        self.i_r = np.asarray(i_r, dtype=float)
        self.i_bias = np.asarray(i_bias, dtype=float)  # [temp][vg], the four MPb together
        self.va = float(va)
        self.vr = float(vr)

    def _copy(self, t, copy, i_mp1):
        """(k2, k3, kb, vg) of one copy at the sweep's temperature t, for I(MP1) = i_mp1."""
        ia = self.i_a[t][copy]
        if not ia.min() <= i_mp1 <= ia.max():
            raise ModelError(f"mirror sweep does not reach {i_mp1:.3g} A")
        order = np.argsort(ia)
        vg = float(np.interp(i_mp1, ia[order], self.vg[order]))
        return (float(np.interp(vg, self.vg, self.i_b[t][copy])) / i_mp1,
                float(np.interp(vg, self.vg, self.i_r[t][copy])) / i_mp1,
                float(np.interp(vg, self.vg, self.i_bias[t])) / 4.0 / i_mp1,
                vg)

    def copy_ratios(self, copy, i_mp1, temp_c):
        """(k2, k3) of one copy for I(MP1) = i_mp1, at its own drain voltages."""
        ratios = np.array([self._copy(t, copy, i_mp1)[:2] for t in range(len(self.temps))])
        return tuple(float(np.interp(temp_c, self.temps, ratios[:, k])) for k in range(2))

    def at(self, i_mp1, temp_c, va, vr):
        """(k2, k3, kb, vg) for I(MP1) = i_mp1 with A at va and VREF at vr."""
        # bilinear in the drain voltages: copies (-,-), (+,-), (-,+), (+,+)
        u = (va - (self.va - 0.15)) / 0.30
        w = (vr - (self.vr - 0.05)) / 0.10
        weights = [(1 - u) * (1 - w), u * (1 - w), (1 - u) * w, u * w]
        per_temp = np.array([sum(wt * np.array(self._copy(t, copy, i_mp1))
                                 for copy, wt in enumerate(weights))
                             for t in range(len(self.temps))])
        return tuple(float(np.interp(temp_c, self.temps, per_temp[:, k])) for k in range(4))


# ---------------------------------------------------------------- OTA and trim

class Ota:
    """Input offset at mid-scale against temperature, and the trim against code.

    trim(code, T) is 0 at code 32 and rises with the code; tables at 0, 27 and 70 C are joined
    by a quadratic in T for each code.
    """

    def __init__(self, temps, offset, trim_temps, trim):
        self.temps = np.asarray(temps, dtype=float)
        self.offset_t = np.asarray(offset, dtype=float)
        self.trim_temps = np.asarray(trim_temps, dtype=float)
        self.trim_t = np.asarray(trim, dtype=float)          # [temp][code], volts
        if self.trim_t.shape != (len(self.trim_temps), CODES):
            raise ModelError("trim table must hold 64 codes at each of its temperatures")

    def offset(self, temp_c):
        return float(np.interp(temp_c, self.temps, self.offset_t))

    def trim(self, temp_c):
        """The 64 trim values (volts) at temp_c."""
        tt = self.trim_temps
        basis = []
        for j in range(len(tt)):
            others = [tt[k] for k in range(len(tt)) if k != j]
            basis.append(np.prod([(temp_c - o) / (tt[j] - o) for o in others]))
        return sum(b * self.trim_t[j] for j, b in enumerate(basis))

    def step(self, temp_c):
        table = self.trim(temp_c)
        return float((table[-1] - table[0]) / (CODES - 1))

    def to_dict(self):
        return {"temps": self.temps.tolist(), "offset": self.offset_t.tolist(),
                "trim_temps": self.trim_temps.tolist(), "trim": self.trim_t.tolist()}

    @classmethod
    def from_dict(cls, d):
        return cls(d["temps"], d["offset"], d["trim_temps"], d["trim"])


def binary_weights(trim_table):
    """Least-squares bit weights w5..w0 of an offset-binary DAC: trim = sum(b_k - 1/2) w_k."""
    rows = [[((code >> k) & 1) - 0.5 for k in range(6)] for code in range(CODES)]
    a = np.array(rows)
    w, *_ = np.linalg.lstsq(a, np.asarray(trim_table, dtype=float), rcond=None)
    return w


def trim_from_weights(weights):
    table = np.array([sum((((code >> k) & 1) - 0.5) * weights[k] for k in range(6))
                      for code in range(CODES)])
    return table - table[MID]


# ---------------------------------------------------------------- search

def sar_search(residual_at, decision):
    """The calibration's search: trial bit set, kept while the residual lies below D."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if residual_at(trial) < decision:
            code = trial
    return code


# ---------------------------------------------------------------- noise

class Noise:
    """VREF noise density up to 10 kHz: S(f) = Sw + Kf / f^a, flicker plus white.

    Above some 10 kHz the output pole and the loop shape the spectrum; the fit stops there.
    """

    def __init__(self, white, flicker, exponent):
        self.white = float(white)
        self.flicker = float(flicker)
        self.exponent = float(exponent)

    def density(self, freq):
        f = np.asarray(freq, dtype=float)
        return np.sqrt(self.white + self.flicker / f ** self.exponent)

    def corner(self):
        return (self.flicker / self.white) ** (1.0 / self.exponent)

    @classmethod
    def fit(cls, freq, density):
        f = np.asarray(freq, dtype=float)
        s = np.asarray(density, dtype=float) ** 2
        if len(f) < 6 or np.any(s <= 0) or not np.all(np.isfinite(s)):
            raise ModelError("noise spectrum too short or not positive")
        best = None
        for exponent in np.linspace(0.6, 1.4, 161):
            # relative least squares: each point's error over its own density
            a = np.vstack([1.0 / s, 1.0 / (f ** exponent * s)]).T
            coef, *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
            if np.any(coef <= 0):
                continue
            err = float(np.max(np.abs(a @ coef - 1.0)))
            if best is None or err < best[0]:
                best = (err, coef, exponent)
        if best is None:
            raise ModelError("no flicker-plus-white fit with positive terms")
        _, coef, exponent = best
        model = cls(coef[0], coef[1], exponent)
        worst = float(np.max(np.abs(model.density(f) / np.sqrt(s) - 1.0)))
        return model, worst

    def to_dict(self):
        return {"white": self.white, "flicker": self.flicker, "exponent": self.exponent}

    @classmethod
    def from_dict(cls, d):
        return cls(d["white"], d["flicker"], d["exponent"])


# ---------------------------------------------------------------- core

class Core:
    def __init__(self, p1, p2, r1, r3a, r3b, r4, rt, mirror, ota, noise=None, corner=""):
        self.p1, self.p2 = p1, p2
        self.r1, self.r3a, self.r3b, self.r4, self.rt = r1, r3a, r3b, r4, rt
        self.mirror = mirror
        self.ota = ota
        self.noise = noise
        self.corner = corner
        self.ptrim = load_ptrim()

    def solve(self, temp_c, delta, parts=None, ptrim=PTRIM_NOMINAL):
        """Operating point for an OTA offset delta = V(tp) - V(A) in volts, production code ptrim.

        delta and the entries of parts may be arrays (one part each): parts holds shifts of the
        pair's VSG (dv1, dv2, volts) and relative errors of the resistors and mirror ratios
        (r1, r3a, r3b, r4, rt, k2, k3), for the mismatch draws.
        """
        parts = parts or {}
        delta = np.asarray(delta, dtype=float)

        def rel(name):
            return 1.0 + np.asarray(parts.get(name, 0.0), dtype=float)

        r1 = float(self.r1.value(temp_c)) * rel("r1")
        r3a = float(self.r3a.value(temp_c)) * rel("r3a")
        r3b = float(self.r3b.value(temp_c)) * rel("r3b")
        r4 = float(self.r4.value(temp_c)) * rel("r4")
        rt = float(self.rt.value(temp_c)) * rel("rt")
        k2 = float(self.mirror.k2(temp_c)) * rel("k2")
        k3 = float(self.mirror.k3(temp_c)) * rel("k3")
        dv1 = np.asarray(parts.get("dv1", 0.0), dtype=float)
        dv2 = np.asarray(parts.get("dv2", 0.0), dtype=float)
        shape = np.broadcast(delta, r1, r3a, r3b, r4, rt, k2, k3, dv1, dv2,
                             np.asarray(ptrim)).shape

        def vsg1(i):
            return self.p1.vsg(i, temp_c) + dv1

        def vsg2(i):
            return self.p2.vsg(i, temp_c) + dv2

        def bisect(f, lo, hi, steps=60):
            """Root of an increasing f between lo and hi, elementwise (geometric halving)."""
            lo = np.full(shape, lo)
            hi = np.full(shape, hi)
            for _ in range(steps):
                mid = np.sqrt(lo * hi)
                above = f(mid) > 0
                hi = np.where(above, mid, hi)
                lo = np.where(above, lo, mid)
            return np.sqrt(lo * hi)

        sec, share = self.ptrim
        r_hi = r1 * sec * (1.0 - np.asarray(share)[np.asarray(ptrim, dtype=int)])
        r_lo = r1 - r_hi

        def branch(i1):
            va = vsg1(i1) + i1 * rt
            vt = va + delta
            i2 = bisect(lambda i: i * r_lo + vsg2(i) - vt, 1e-10, 1e-5)
            return va, vt + i2 * r_hi, i2

        def excess(i1):
            # I(MP1) k2 against I(MP2): rises with i1 through the P1 side
            va, vb, i2 = branch(i1)
            return k2 * (i1 + va / r3a) - (i2 + vb / r3b)

        if np.any(excess(np.full(shape, 0.02e-6)) > 0) or np.any(excess(np.full(shape, 2e-6)) < 0):
            raise ModelError(f"no operating point at {temp_c} C")
        i1 = bisect(excess, 0.02e-6, 2e-6)
        va, vb, i2 = branch(i1)
        i_mp1 = i1 + va / r3a
        op = {"temp": temp_c, "i1": i1, "i2": i2, "va": va, "vb": vb, "i_mp1": i_mp1,
              "vref": k3 * r4 * i_mp1, "decision": i1 * rt, "dvsg": vsg1(i1) - vsg2(i2),
              "ib": self.mirror.kb(temp_c) * i_mp1, "vg": self.mirror.vg(temp_c)}
        return {k: (float(v) if np.ndim(v) == 0 else v) for k, v in op.items()}

    def vref(self, temp_c, delta=None, ptrim=PTRIM_NOMINAL):
        delta = self.ota.offset(temp_c) if delta is None else delta
        return self.solve(temp_c, delta, ptrim=ptrim)["vref"]

    def ptrim_step(self, temp_c):
        """The trim's mean step at temp_c, as a ratio a code, at the OTA's offset there."""
        lo = self.vref(temp_c, ptrim=0)
        hi = self.vref(temp_c, ptrim=PTRIM_CODES - 1)
        return (hi / lo) ** (1.0 / (PTRIM_CODES - 1)) - 1.0

    def trim_code(self, vref_32, temp_c, target=0.600):
        """The production procedure, as cal's tester runs it: from the part's VREF at code 32 and
        the mean step, one reading, no iteration. vref_32 may be an array (one part each)."""
        step = self.ptrim_step(temp_c)
        code = np.floor(np.log(target / np.asarray(vref_32)) / np.log(1 + step) + 0.5)
        return np.clip(code.astype(int) + PTRIM_NOMINAL, 0, PTRIM_CODES - 1)

    def calibrate(self, temp_c, raw_offset=None, table=None):
        """The search at temp_c: (code, residual in volts)."""
        raw = self.ota.offset(temp_c) if raw_offset is None else raw_offset
        table = self.ota.trim(temp_c) if table is None else table
        decision = self.solve(temp_c, raw)["decision"]
        code = sar_search(lambda c: raw + table[c], decision)
        return code, raw + table[code]

    def comparator_table(self, temp_c):
        """Decision point and trim against code (mV), the logic bench's comparator."""
        decision = self.solve(temp_c, self.ota.offset(temp_c))["decision"]
        return decision * 1e3, self.ota.trim(temp_c) * 1e3

    def to_dict(self):
        return {"corner": self.corner, "p1": self.p1.to_dict(), "p2": self.p2.to_dict(),
                "r1": self.r1.to_dict(), "r3a": self.r3a.to_dict(), "r3b": self.r3b.to_dict(),
                "r4": self.r4.to_dict(), "rt": self.rt.to_dict(),
                "mirror": self.mirror.to_dict(), "ota": self.ota.to_dict(),
                "noise": self.noise.to_dict() if self.noise else None}

    @classmethod
    def from_dict(cls, d):
        try:
            return cls(Pfet.from_dict(d["p1"]), Pfet.from_dict(d["p2"]),
                       Resistor.from_dict(d["r1"]), Resistor.from_dict(d["r3a"]),
                       Resistor.from_dict(d["r3b"]), Resistor.from_dict(d["r4"]),
                       Resistor.from_dict(d["rt"]), Mirror.from_dict(d["mirror"]),
                       Ota.from_dict(d["ota"]),
                       Noise.from_dict(d["noise"]) if d.get("noise") else None,
                       d.get("corner", ""))
        except (KeyError, TypeError, ValueError) as err:
            raise ModelError(f"parameters incomplete or garbled: {err}") from err

    @classmethod
    def load(cls, path):
        try:
            with open(path) as f:
                data = json.load(f)
        except (OSError, json.JSONDecodeError) as err:
            raise ModelError(f"cannot read parameters {path}: {err}") from err
        return cls.from_dict(data)

    def with_resistor_tc(self, tc1, tc2, tnom):
        """The same core with the kit card's resistor coefficients (silicon estimate)."""
        return Core(self.p1, self.p2, *(r.with_card(tc1, tc2, tnom) for r in
                                        (self.r1, self.r3a, self.r3b, self.r4, self.rt)),
                    self.mirror, self.ota, self.noise, self.corner)


def box_tc_ppm(temps, vref, vref_27):
    return (max(vref) - min(vref)) / (vref_27 * (max(temps) - min(temps))) * 1e6


# ---------------------------------------------------------------- command line

CORNER_TEMPS = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}


def ptrim_steps(paths):
    """The mean step of the production trim at each corner's temperature (Core.ptrim_step)."""
    print("* ptrim_steps.spice  The production trim's step at each corner, from the model")
    print("* Generated by model/drovane.py ptrim-steps from " +
          " ".join(pathlib.Path(p).name for p in paths) + "; cal's tester reads it.")
    try:
        for path in paths:
            core = Core.load(path)
            corner = core.corner or pathlib.Path(path).stem
            temp = CORNER_TEMPS[corner]
            print(f".param pstep_{corner} = {core.ptrim_step(temp):.6e}")
    except (ModelError, KeyError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drovane model")
    sub = parser.add_subparsers(dest="command", required=True)
    table = sub.add_parser("comparator-table", help="decision point and trim against code")
    table.add_argument("params")
    table.add_argument("--temp", type=float, default=T_REF)
    vref = sub.add_parser("vref", help="VREF against temperature at mid-scale code")
    vref.add_argument("params")
    steps = sub.add_parser("ptrim-steps", help="the production trim's step at each corner, "
                           "as the deck parameters that cal's tester reads")
    steps.add_argument("params", nargs="+", help="CORNER.json of each corner")
    args = parser.parse_args(argv)
    if args.command == "ptrim-steps":
        return ptrim_steps(args.params)
    try:
        core = Core.load(args.params)
        if args.command == "comparator-table":
            decision, trim = core.comparator_table(args.temp)
            print(f"# generated by model/drovane.py comparator-table from {args.params}")
            print(f"decision_mv {decision:.5f}")
            for code, value in enumerate(trim):
                print(f"{code} {value:.5f}")
        else:
            for temp in range(0, 71, 10):
                print(f"{temp} {core.vref(temp):.6f}")
    except ModelError as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
