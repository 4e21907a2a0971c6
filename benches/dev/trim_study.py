#!/usr/bin/env python3
# trim_study: a design study of the gain trim on the model (docs/notes/logic-trim-honest.md,
# attempts 2 to 4). Not a bench: nothing here is run by CI or judged. Standard library only.
#
#   python3 benches/dev/trim_study.py SETS [MODEL]
#
# SETS: a text file of lines "LABEL PATH", PATH a params.txt of block runs (benches/blockruns.sh)
# or of a mismatch draw (benches/sweeps.sh draws). The LABEL's first word before '_' is its group:
#   ci_*      the specification's corners (CI's runs)
#   pvt_*     the process corners' temperature sweeps (docs/sweeps/temperature.md); the name must
#             end in _temp_T (T in C), as the sweep's run folders do
#   draw_*    mismatch draws (docs/sweeps/draws.md), LABEL draw_CORNER_K
# MODEL: the model binary (default build/model/nossclk_model). For each set it runs `nossclk_model
# trim` (the search at hold_v, the final band, and the sampled loop at every ptrim code) and, for
# the ci and pvt groups, `trim-table` (the same over the reference range, with the codes that
# hold the rows). Every figure printed is a model figure (sampled linear loop).
#
# It prints:
#  1. the present rule (rtl/nossclk_trim.sv: code 6 at bands 0..2, else 7): sets inside the rows
#     (bandwidth 2 to 5 MHz, phase margin at least 55 deg) by group;
#  2. for each band over the reference range, the codes that hold the rows at every set landing on
#     it (an empty range: no rule on the band alone holds them);
#  3. the open-loop quantities the logic can read (final band, band step, the final band's count at
#     hold_v against 4W, the lock window's width) against the bandwidth at code 7: correlation and
#     leave-one-out error of a log-linear estimate on the ci and pvt sets;
#  4. the window study: the lock window's width read by an open-loop beat (ss_en low, the bank one
#     code off the locked band, N clk reads of ss_win, emulated read by read as the model's lock
#     comparator decides: Params::outside_lock_window, the held sine about lock_held_zero_s against
#     the thresholds of lock_window_lo_s and lock_window_hi_s; the width is their half-distance,
#     which the files gave as lock_window_s when docs/notes/logic-trim-honest.md was written); a log-linear estimate of the
#     bandwidth at code 7 from (final band, log window) fitted on the pvt sets at -40, 26 and 92 C
#     only; the code whose pulse width (typ's tau table, the pulser's design ratio) brings the
#     estimate to a target; scores on the sets not fitted on, and over the reference range;
#  5. the size of each stimulus the present blocks give the logic in lock, for a closed-loop reading.
import math
import os
import re
import subprocess
import sys


def die(msg):
    sys.stderr.write("trim_study: %s\n" % msg)
    sys.exit(2)


def parse(path):
    d = {"tune": {}, "kss": [], "tau": {}}
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        die("cannot read %s: %s" % (path, e))
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("#"):
            continue
        k = t[0]
        try:
            if k == "tune":
                d["tune"].setdefault(int(t[1]), []).append((float(t[2]), float(t[3])))
            elif k == "kss":
                d["kss"].append((float(t[1]), float(t[2]), float(t[3])))
            elif k == "tau":
                d["tau"][int(t[1])] = float(t[2])
            elif k == "corner":
                d[k] = t[1]
            elif len(t) == 2:
                d[k] = float(t[1])
        except ValueError:
            die("%s: garbled line '%s'" % (path, ln))
    for k in ("fref_hz", "hold_v", "lock_window_lo_s", "lock_window_hi_s", "lock_held_zero_s", "lpf_r_ohm", "lpf_c1_f", "lpf_c2_f",
              "div_start_s", "fll_i_up_a"):
        if k not in d:
            die("%s: no %s" % (path, k))
    # the window's half-width (the width feature below)
    d["lock_window_s"] = (d["lock_window_hi_s"] - d["lock_window_lo_s"]) / 2
    if len(d["tau"]) != 16 or len(d["tune"]) != 16:
        die("%s: not every band and code" % path)
    for b in d["tune"]:
        d["tune"][b].sort()
    d["kss"].sort()
    return d


def seg(pts, x):
    for i in range(1, len(pts)):
        if x <= pts[i][0] or i == len(pts) - 1:
            return pts[i - 1], pts[i]


def interp(pts, x):
    a, b = seg(pts, x)
    return a[1] + (b[1] - a[1]) * (x - a[0]) / (b[0] - a[0])


def slope(pts, x):
    a, b = seg(pts, x)
    return (b[1] - a[1]) / (b[0] - a[0])


def ctl_for(pts, f):
    for i in range(1, len(pts)):
        a, b = pts[i - 1], pts[i]
        if f <= b[1] or i == len(pts) - 1:
            return a[0] + (f - a[1]) * (b[0] - a[0]) / (b[1] - a[1])


def kss_at(d, x):
    k = d["kss"]
    if x <= k[0][0]:
        return k[0][1]
    if x >= k[-1][0]:
        return k[-1][1]
    return interp([(a, b) for a, b, _ in k], x)


def run(model, cmd, path):
    r = subprocess.run([model, cmd, "--params", path], capture_output=True, text=True)
    if r.returncode != 0:
        die("%s %s --params %s failed: %s" % (model, cmd, path, r.stderr.strip()))
    return r.stdout.splitlines()


def lstsq(X, y):
    # least squares by the normal equations (a few columns, well scaled)
    n = len(X[0])
    A = [[sum(r[i] * r[j] for r in X) for j in range(n)] for i in range(n)]
    b = [sum(r[i] * v for r, v in zip(X, y)) for i in range(n)]
    for i in range(n):
        p = max(range(i, n), key=lambda k: abs(A[k][i]))
        A[i], A[p], b[i], b[p] = A[p], A[i], b[p], b[i]
        for k in range(i + 1, n):
            f = A[k][i] / A[i][i]
            A[k] = [x - f * z for x, z in zip(A[k], A[i])]
            b[k] -= f * b[i]
    c = [0.0] * n
    for i in reversed(range(n)):
        c[i] = (b[i] - sum(A[i][j] * c[j] for j in range(i + 1, n))) / A[i][i]
    return c


def dot(c, x):
    return sum(a * b for a, b in zip(c, x))


def corr(a, b):
    ma, mb = sum(a) / len(a), sum(b) / len(b)
    sa = math.sqrt(sum((x - ma) ** 2 for x in a))
    sb = math.sqrt(sum((x - mb) ** 2 for x in b))
    return sum((x - ma) * (y - mb) for x, y in zip(a, b)) / (sa * sb)


def inrows(bw, pm):
    return 2.0 <= bw <= 5.0 and pm >= 55.0


N_READS, SETTLE = 1024, 16


def inside_window(d, theta):
    """the model's lock comparator (model/params.cpp, Params::outside_lock_window), negated"""
    w = 2 * math.pi * 32 * d["fref_hz"]
    z = d["lock_held_zero_s"]
    th0 = math.atan(w * z)
    c = math.cos(th0)
    x = math.sin(theta - th0)
    return w * (d["lock_window_lo_s"] - z) * c <= x <= w * (d["lock_window_hi_s"] - z) * c


def beat(d, band, fref):
    """the open-loop beat read: the window's width (rad) from the share of N_READS clk reads of
    ss_win inside the window, and the phase the oscillator gains a read (cycles)"""
    ft = 32 * fref
    ctl = ctl_for(d["tune"][band], ft)
    nb = band + 1 if band < 15 else band - 1
    fp = interp(d["tune"][nb], ctl)
    r = 4 * (fp - ft) / fref
    n = sum(inside_window(d, -2 * math.pi * (SETTLE + k) * r) for k in range(N_READS))
    return math.pi / 2 * n / N_READS, r


def main():
    if len(sys.argv) < 2:
        die("usage: trim_study.py SETS [MODEL]")
    model = sys.argv[2] if len(sys.argv) > 2 else "build/model/nossclk_model"
    if not os.access(model, os.X_OK):
        die("no model binary %s (make)" % model)
    sets = []
    try:
        lines = open(sys.argv[1]).read().splitlines()
    except OSError as e:
        die("cannot read %s: %s" % (sys.argv[1], e))
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if len(t) != 2:
            die("garbled line in %s: '%s'" % (sys.argv[1], ln.strip()))
        g = t[0].split("_")[0]
        if g not in ("ci", "pvt", "draw"):
            die("label %s: group must be ci, pvt or draw" % t[0])
        sets.append((t[0], g, t[1]))
    if not sets:
        die("no sets")
    rows = []
    for lab, g, path in sets:
        d = parse(path)
        out = run(model, "trim", path)
        m = re.search(r"search band (\d+), locked ctl ([\d.]+) V, step of the final pair ([\d.]+) counts", out[0])
        if not m:
            die("unexpected trim output for %s" % path)
        r = dict(lab=lab, g=g, d=d, band=int(m.group(1)), ctl=float(m.group(2)), step=float(m.group(3)), bw={}, pm={})
        for ln in out[1:]:
            if ln.startswith("#"):
                continue
            t = ln.split()
            r["bw"][int(t[1])] = float(t[4])
            r["pm"][int(t[1])] = float(t[5])
        if len(r["bw"]) != 16:
            die("trim output of %s lacks codes" % path)
        r["fref"] = d["fref_hz"]
        tm = re.search(r"_temp_(-?[\d.]+)$", lab)
        r["temp"] = float(tm.group(1)) if tm else d.get("temp_c", 0)
        W = 128
        r["resid"] = 4 * W * interp(d["tune"][r["band"]], d["hold_v"]) / (32 * d["fref_hz"]) - 4 * W
        r["table"] = []
        if g in ("ci", "pvt"):
            for ln in run(model, "trim-table", path):
                if ln.startswith("#"):
                    continue
                t = ln.split()
                mm = re.match(r"\[(-?\d+),(-?\d+)\]", t[7])
                r["table"].append((float(t[1]) * 1e6, int(t[2]), float(t[3]), int(t[4]), int(mm.group(1)), int(mm.group(2))))
        rows.append(r)
    present = lambda r: 6 if r["band"] <= 2 else 7
    groups = [(g, [r for r in rows if r["g"] == g]) for g in ("ci", "pvt", "draw")]

    print("1. the present rule (code 6 at bands 0..2, else 7), sets inside the rows:")
    for g, sel in groups:
        if sel:
            bw = [r["bw"][present(r)] for r in sel]
            n = sum(inrows(r["bw"][present(r)], r["pm"][present(r)]) for r in sel)
            print("   %-5s %3d of %3d, bandwidth %.2f to %.2f MHz" % (g, n, len(sel), min(bw), max(bw)))
    tab = [(r, t) for r in rows for t in r["table"]]
    if tab:
        n = sum(t[4] <= t[3] <= t[5] for r, t in tab)
        print("   over the reference range (%d sets x 26 references): %d of %d inside the rows" % (len({r['lab'] for r, _ in tab}), n, len(tab)))

        print("2. by band over the reference range: the codes that hold the rows at every set landing on it")
        for b in range(16):
            ts = [(r, t) for r, t in tab if t[1] == b]
            if not ts:
                continue
            lo, hi = max(t[4] for _, t in ts), min(t[5] for _, t in ts)
            lo_at = max(ts, key=lambda x: x[1][4])
            hi_at = min(ts, key=lambda x: x[1][5])
            print("   band %2d: %3d points, codes %s (lowest top %d at %s %.2f MHz, highest bottom %d at %s %.2f MHz)" % (
                b, len(ts), "[%d,%d]" % (lo, hi) if lo <= hi else "none", hi_at[1][5], hi_at[0]["lab"], hi_at[1][0] / 1e6,
                lo_at[1][4], lo_at[0]["lab"], lo_at[1][0] / 1e6))

    base = [r for r in rows if r["g"] in ("ci", "pvt")]
    if len(base) >= 6:
        y = [math.log(r["bw"][7]) for r in base]
        q = {
            "band": [r["band"] for r in base],
            "log step": [math.log(r["step"]) for r in base],
            "count at hold_v - 4W": [r["resid"] for r in base],
            "log window": [math.log(r["d"]["lock_window_s"] * 2 * math.pi * 32 * r["fref"]) for r in base],
        }
        print("3. open-loop quantities against log(bandwidth at code 7), %d ci and pvt sets (bandwidth %.2f to %.2f MHz):" % (
            len(base), math.exp(min(y)), math.exp(max(y))))
        for k, v in q.items():
            print("   %-22s correlation %+.2f" % (k, corr(v, y)))

        def loo(cols):
            X = [[1.0] + [q[k][i] for k in cols] for i in range(len(base))]
            e = []
            for i in range(len(base)):
                c = lstsq([x for j, x in enumerate(X) if j != i], [v for j, v in enumerate(y) if j != i])
                e.append(y[i] - dot(c, X[i]))
            return math.exp(math.sqrt(sum(v * v for v in e) / len(e))), math.exp(max(abs(v) for v in e))
        for cols in ([], ["band"], ["log step"], ["count at hold_v - 4W"], ["band", "log step", "count at hold_v - 4W"],
                     ["log window"], ["band", "log window"]):
            a, b = loo(cols)
            print("   leave-one-out, %-48s rms x%.3f, worst x%.3f" % ("+".join(cols) or "a constant", a, b))

    train = [r for r in rows if r["g"] == "pvt" and r["temp"] in (-40.0, 26.0, 92.0)]
    if len(train) >= 3:
        typ = next((r for r in rows if r["lab"] == "ci_typ"), None) or train[0]
        taut = typ["d"]["tau"]
        fx = lambda r, band, fref: [1.0, band, math.log(max(beat(r["d"], band, fref)[0], 1e-3))]
        c = lstsq([fx(r, r["band"], r["fref"]) for r in train], [math.log(r["bw"][7]) for r in train])
        print("4. window study: log(bw7 / MHz) = %.3f %+.4f band %+.3f log(window / rad), fitted on %d pvt sets (-40, 26, 92 C) of %d ci and pvt sets" % (
            c[0], c[1], c[2], len(train), len(base)))
        code_for = lambda x, tgt: min(range(16), key=lambda k: abs(math.log(math.exp(dot(c, x)) * taut[k] / taut[7] / tgt)))
        rmin = min(abs(rr - round(rr)) for r in base for rr in [beat(r["d"], r["band"], r["fref"])[1]])
        for tgt in (3.5, 3.9):
            print("   target %.1f MHz:" % tgt)
            cache = {}
            for name, sel in (("fitted on", train), ("ci", [r for r in rows if r["g"] == "ci"]),
                              ("pvt not fitted", [r for r in rows if r["g"] == "pvt" and r not in train]),
                              ("draws", [r for r in rows if r["g"] == "draw"])):
                if not sel:
                    continue
                ks = []
                for r in sel:
                    key = (r["band"], round(r["fref"]), r["d"]["lock_window_s"], r["d"]["tune"][r["band"]][0][1])
                    if key not in cache:
                        cache[key] = code_for(fx(r, r["band"], r["fref"]), tgt)
                    ks.append(cache[key])
                n = sum(inrows(r["bw"][k], r["pm"][k]) for r, k in zip(sel, ks))
                bw = [r["bw"][k] for r, k in zip(sel, ks)]
                pm = [r["pm"][k] for r, k in zip(sel, ks)]
                extra = ""
                if name == "ci":
                    extra = ", codes " + " / ".join("%s %d" % (r["lab"][3:], k) for r, k in zip(sel, ks))
                if name == "draws":
                    bad = {}
                    for r, k in zip(sel, ks):
                        if not inrows(r["bw"][k], r["pm"][k]):
                            cn = r["lab"].split("_")[1]
                            bad[cn] = bad.get(cn, 0) + 1
                    extra = ", outside: " + (", ".join("%s %d" % kv for kv in sorted(bad.items())) or "none")
                print("     %-15s %3d of %3d inside the rows, bandwidth %.2f to %.2f MHz, phase margin at least %.1f deg%s" % (
                    name, n, len(sel), min(bw), max(bw), min(pm), extra))
            if tab:
                for name, part in (("fitted on", [(r, t) for r, t in tab if r in train]), ("not fitted", [(r, t) for r, t in tab if r not in train])):
                    n = sum(t[4] <= code_for([1.0, t[1], math.log(max(beat(r["d"], t[1], t[0])[0], 1e-3))], tgt) <= t[5] for r, t in part)
                    m = sum(t[4] <= t[3] <= t[5] for r, t in part)
                    print("     over the reference range, sets %s: %d of %d inside the rows (the present rule %d)" % (name, n, len(part), m))
        print("   the beat's phase a read comes within %.3f cycle of a whole cycle at one of the sets' own references (its reads then visit few phases)" % rmin)
        if tab:
            near = [abs(rr - round(rr)) for r, t in tab for rr in [beat(r["d"], t[1], t[0])[1]]]
            print("   over the reference range: within %.3f cycle at worst, within 0.05 cycle at %d of %d" % (min(near), sum(v < 0.05 for v in near), len(near)))

    print("5. stimuli in lock (code 7): hold's leak, the one-clk hold kick, a bank code for one clk, a divider restart under the helper, the pull-in of a band step")
    for r in [r for r in rows if r["g"] == "ci"]:
        d = r["d"]
        tref = 1 / d["fref_hz"]
        kv = slope(d["tune"][r["band"]], r["ctl"])
        kd7 = kss_at(d, r["ctl"]) * d["tau"][7] / tref
        kd15 = kss_at(d, r["ctl"]) * d["tau"][15] / tref
        rh, R, C1, C2 = d.get("hold_r_ohm", 20.5e3), d["lpf_r_ohm"], d["lpf_c1_f"], d["lpf_c2_f"] + d.get("ctl_extra_f", 0)
        thw = d["lock_window_s"] * 2 * math.pi * 32 * d["fref_hz"]
        leak = (r["ctl"] - d["hold_v"]) / rh
        T = 4 * tref
        kick = 2 * math.pi * kv * R * abs(leak) * T * C1 / (C1 + C2)
        nb = r["band"] + 1 if r["band"] < 15 else r["band"] - 1
        dfb = interp(d["tune"][r["band"]], r["ctl"]) - interp(d["tune"][nb], r["ctl"])
        fll = 2 * math.pi * kv * R * d["fll_i_up_a"] * (T + d["div_start_s"]) * C1 / (C1 + C2)
        # pull-in of a band step by the sub-sampling loop alone: the beat's mean detector current
        # Kd fc / (2 df) (Adler), through the filter's real impedance at the beat, R / (1 + (w t2)^2)
        fc = kd7 * R * kv
        t2 = R * C1 * C2 / (C1 + C2)
        tpull = dfb ** 2 * R * C1 / fc ** 2 * (1 + (2 * math.pi * dfb * t2) ** 2)
        print("   %-5s hold's leak %+.2f uA: sin of the held error %.2f at code 7, %.2f at 15; hold kick %.2f rad (window %.2f rad);"
              " bank code %.3f cycle a clk; divider restart %.0f rad; pull-in of a band step %.0f ms (fc %.2f MHz)" % (
                  r["lab"][3:], leak * 1e6, abs(leak) / kd7, abs(leak) / kd15, kick, thw, 4 * abs(dfb) / d["fref_hz"], fll,
                  tpull * 1e3, fc / 1e6))


main()
