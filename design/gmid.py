#!/usr/bin/env python3
"""gm/ID sizing tables of the SG13G2 MOS devices at tt, 27 C, from ngspice."""
import csv
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
KIT = os.environ.get("SG13G2_ROOT") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
NGSPICE = os.environ.get("NGSPICE", "ngspice")

W_UM = 10.0
VDS = 0.6
VTOP = 1.8
VSTEP = 0.01
NPTS = int(round(VTOP / VSTEP)) + 1
# device -> (model library, polarity, lengths in um). The models accept any L; the hv minima are
# the layout rules Gat.a3 (3.3 V NFET, 0.45 um) and Gat.a4 (3.3 V PFET, 0.40 um); lv is 0.13 um.
DEVICES = {
    "sg13_hv_nmos": ("cornerMOShv.lib", +1, [0.45, 0.5, 1.0, 2.0, 4.0]),
    "sg13_hv_pmos": ("cornerMOShv.lib", -1, [0.4, 0.5, 1.0, 2.0, 4.0]),
    "sg13_lv_nmos": ("cornerMOSlv.lib", +1, [0.13, 0.5, 1.0]),
    "sg13_lv_pmos": ("cornerMOSlv.lib", -1, [0.13, 0.5, 1.0]),
}
OPVARS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]
COLUMNS = ["L_um", "VGS_V", "ID_W_A_per_um", "gm_ID_per_V", "gm_gds", "fT_Hz", "vth_V",
           "ID_A", "gm_S", "gds_S", "Cgg_F"]


class GmidError(RuntimeError):
    """A failed ngspice run, or a missing, garbled or empty result or table."""


def csv_path(device):
    return os.path.join(HERE, "gmid_%s.csv" % device)


def instances(devices):
    """[(instance number, device, L um)] for the deck, in a fixed order."""
    return [(k, d, l) for k, (d, l) in enumerate(((d, l) for d in devices for l in DEVICES[d][2]), 1)]


def opvec(k, device, var):
    return "@n.x%d.n%s[%s]" % (k, device, var)


def spiceinit():
    osdi = os.path.join(KIT, "libs.tech", "ngspice", "osdi")
    return "".join("osdi '%s'\n" % os.path.join(osdi, f) for f in ("psp103.osdi", "psp103_nqs.osdi"))


def deck(devices, corner="tt", temp=27.0, out="gmid.dat"):
    models = os.path.join(KIT, "libs.tech", "ngspice", "models")
    libs = sorted({DEVICES[d][0] for d in devices})
    lines = ["* gm/ID sweep written by design/gmid.py"]
    lines += [".lib '%s' mos_%s" % (os.path.join(models, lib), corner) for lib in libs]
    lines += [".temp %g" % temp,
              "vg g 0 0", "vtop top 0 %g" % VTOP, "vdn dn 0 %g" % VDS, "vdp dp 0 %g" % (VTOP - VDS),
              "egp gp 0 top g 1"]  # PMOS gate = top - vg, so its |VGS| follows vg
    vecs = []
    for k, d, l in instances(devices):
        pins = "dn g 0 0" if DEVICES[d][1] > 0 else "dp gp top top"
        lines.append("x%d %s %s w=%gu l=%gu" % (k, pins, d, W_UM, l))
        vecs += [opvec(k, d, v) for v in OPVARS]
    lines += [".control", "save " + " ".join(vecs), "dc vg 0 %g %g" % (VTOP, VSTEP),
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata %s %s" % (out, " ".join(vecs)), ".endc", ".end"]
    return "\n".join(lines) + "\n", vecs


def parse_wrdata(path, names, npts=NPTS):
    """Read a `wrdata` file (single scale, vector names on top); {name: array} plus 'sweep'."""
    if not os.path.isfile(path):
        raise GmidError("no ngspice result file %s" % path)
    with open(path) as f:
        rows = [ln.split() for ln in f if ln.strip()]
    if not rows:
        raise GmidError("empty ngspice result %s" % path)
    if rows[0][1:] != list(names):
        raise GmidError("unexpected columns in %s: %s" % (path, " ".join(rows[0])[:200]))
    if len(rows) - 1 != npts:
        raise GmidError("%s has %d rows, expected %d" % (path, len(rows) - 1, npts))
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError as e:
        raise GmidError("garbled number in %s: %s" % (path, e))
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise GmidError("garbled rows in %s" % path)
    out = {"sweep": data[:, 0]}
    out.update((n, data[:, i + 1]) for i, n in enumerate(names))
    return out


def simulate(devices, corner="tt", temp=27.0):
    """Run ngspice on the sweep deck in a temporary folder; the parsed vectors."""
    text, vecs = deck(devices, corner, temp)
    with tempfile.TemporaryDirectory(prefix="gmid_") as run:
        with open(os.path.join(run, ".spiceinit"), "w") as f:
            f.write(spiceinit())
        with open(os.path.join(run, "gmid.sp"), "w") as f:
            f.write(text)
        try:
            p = subprocess.run([NGSPICE, "-b", "gmid.sp"], cwd=run, capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise GmidError("ngspice did not run: %s" % e)
        if p.returncode != 0:
            raise GmidError("ngspice exited %d:\n%s" % (p.returncode, (p.stdout + p.stderr)[-2000:]))
        data = parse_wrdata(os.path.join(run, "gmid.dat"), vecs)
    if np.max(np.abs(data["sweep"] - np.arange(NPTS) * VSTEP)) > 1e-6:
        raise GmidError("sweep points are not 0..%g V in %g V steps" % (VTOP, VSTEP))
    return data


def table(l_um, vgs, ids, gm, gds, cgg):
    """Rows (dicts keyed by COLUMNS but vth) for one length from OP magnitudes at each VGS."""
    ids, gm, gds, cgg = (np.abs(np.asarray(a, float)) for a in (ids, gm, gds, cgg))
    if np.any(ids <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise GmidError("non-positive ID, gds or Cgg at L=%g um" % l_um)
    return {"L_um": np.full(len(vgs), l_um), "VGS_V": np.asarray(vgs, float), "ID_W_A_per_um": ids / W_UM,
            "gm_ID_per_V": gm / ids, "gm_gds": gm / gds, "fT_Hz": gm / (2 * math.pi * cgg),
            "ID_A": ids, "gm_S": gm, "gds_S": gds, "Cgg_F": cgg}


def tables(data, devices):
    """{device: {L: table}} from parsed ngspice vectors."""
    out = {d: {} for d in devices}
    for k, d, l in instances(devices):
        v = {var: data[opvec(k, d, var)] for var in OPVARS}
        t = table(l, data["sweep"], v["ids"], v["gm"], v["gds"], v["cgg"] + v["cgsol"] + v["cgdol"])
        t["vth_V"] = np.abs(v["vth"])
        out[d][l] = t
    return out


def vth_at(t):
    """Threshold: the model's vth where |VGS| = vth."""
    over = t["VGS_V"] - t["vth_V"]
    i = int(np.argmax(over > 0))
    if i == 0:
        raise GmidError("no VGS = vth crossing in the sweep")
    f = -over[i - 1] / (over[i] - over[i - 1])
    return float(t["vth_V"][i - 1] + f * (t["vth_V"][i] - t["vth_V"][i - 1]))


def write_csv(path, device, by_l, note="tt, 27 C"):
    with open(path, "w", newline="") as f:
        f.write("# generated by design/gmid.py from ngspice (%s, %s, W=%g um, |VDS|=%g V); "
                "do not edit by hand, rerun the script\n" % (device, note, W_UM, VDS))
        f.write("# PMOS VGS, ID and vth are magnitudes; Cgg includes overlap; fT = gm/(2 pi Cgg)\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(COLUMNS)
        for l in sorted(by_l):
            t = by_l[l]
            for i in range(len(t["VGS_V"])):
                w.writerow(["%.6g" % t[c][i] for c in COLUMNS])


def read_csv(path):
    """{L: {column: array}} from a table written by write_csv."""
    if not os.path.isfile(path):
        raise GmidError("no table %s (run design/gmid.py)" % path)
    with open(path) as f:
        lines = [ln for ln in f if ln.strip() and not ln.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS or len(rows) < 3:
        raise GmidError("empty or garbled table %s" % path)
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError as e:
        raise GmidError("garbled table %s: %s" % (path, e))
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise GmidError("garbled table %s" % path)
    out = {}
    for l in np.unique(data[:, 0]):
        sel = data[data[:, 0] == l]
        out[float(l)] = {c: sel[:, i] for i, c in enumerate(COLUMNS)}
    return out


def at_gm_id(t, gm_id):
    """Interpolate one length's table at gm/ID, on the strong-going branch (above peak gm/ID)."""
    g = t["gm_ID_per_V"]
    i0 = int(np.argmax(g))
    g, sl = g[i0:], slice(i0, None)
    if not (g[-1] <= gm_id <= g[0]):
        raise ValueError("gm/ID = %g outside the table's %.3g..%.3g" % (gm_id, g[-1], g[0]))
    if np.any(np.diff(g) >= 0):
        raise GmidError("gm/ID does not fall monotonically above its peak")
    x = g[::-1]
    lin = lambda c: float(np.interp(gm_id, x, t[c][sl][::-1]))
    log = lambda c: float(np.exp(np.interp(gm_id, x, np.log(t[c][sl][::-1]))))
    return {"id_w": log("ID_W_A_per_um"), "gain": log("gm_gds"), "ft": log("fT_Hz"),
            "vgs": lin("VGS_V"), "vth": lin("vth_V")}


_cache = {}


def lookup(device, l, gm_id, path=None):
    """ID/W (A/um), gain gm/gds, fT (Hz), |VGS| and vth (V) for device at length l (um) and gm/ID (1/V).
    l must be one of the tabulated lengths."""
    path = path or csv_path(device)
    if path not in _cache:
        _cache[path] = read_csv(path)
    by_l = _cache[path]
    match = [k for k in by_l if abs(k - l) < 1e-9]
    if not match:
        raise ValueError("L=%g um not tabulated for %s; have %s" % (l, device, sorted(by_l)))
    return at_gm_id(by_l[match[0]], gm_id)


def plot(tabs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(1, 2, figsize=(9, 3.8), dpi=80)
    for d, style in (("sg13_hv_nmos", "-"), ("sg13_hv_pmos", "--")):
        for j, (l, t) in enumerate(sorted(tabs[d].items())):
            lab = "%s L=%g" % (d[5:], l)
            a.semilogx(t["ID_W_A_per_um"], t["gm_ID_per_V"], style, color="C%d" % j, lw=1, label=lab)
            i0 = int(np.argmax(t["gm_ID_per_V"]))  # strong-going branch only, as lookup() uses
            b.semilogy(t["gm_ID_per_V"][i0:], t["gm_gds"][i0:], style, color="C%d" % j, lw=1, label=lab)
    a.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)", xlim=(1e-10, 1e-3))
    b.set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    for ax in (a, b):
        ax.grid(True, which="both", alpha=0.3)
    b.legend(fontsize=6, ncol=2)
    fig.suptitle("SG13G2 hv MOS, tt 27 C, |VDS|=%g V (design/gmid.py)" % VDS, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    out = HERE
    if "--out" in argv:
        out = argv[argv.index("--out") + 1]
        os.makedirs(out, exist_ok=True)
    tabs = tables(simulate(list(DEVICES)), list(DEVICES))
    for d, by_l in tabs.items():
        if not by_l:
            raise GmidError("empty table for %s" % d)
        write_csv(os.path.join(out, os.path.basename(csv_path(d))), d, by_l)
        print("%s: vth at tt 27 C: %s" % (d, ", ".join("L=%g %.3f V" % (l, vth_at(t)) for l, t in sorted(by_l.items()))))
    plot(tabs, os.path.join(out, "gmid.png"))
    _cache.clear()
    if "--corners" in argv:
        hv = ["sg13_hv_nmos", "sg13_hv_pmos"]
        for corner, temp in (("ss", -40.0), ("ff", 125.0)):
            for d, by_l in tables(simulate(hv, corner, temp), hv).items():
                print("%s: vth at %s %g C: %s" % (d, corner, temp, ", ".join(
                    "L=%g %.3f V" % (l, vth_at(t)) for l, t in sorted(by_l.items()))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except GmidError as e:
        sys.exit("gmid.py: %s" % e)
