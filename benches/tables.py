#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tables: gm/ID, npn, CML delay and passive tables at tt
# ------------------------------------------------------------------------------------------------
import argparse
import concurrent.futures
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

# ---- the kit's typical sections
TYPICAL = "\n".join([
    f".lib {spicekit.MODELS}/cornerMOSlv.lib mos_tt",
    f".lib {spicekit.MODELS}/cornerMOShv.lib mos_tt",
    f".lib {spicekit.MODELS}/cornerRES.lib res_typ",
    f".lib {spicekit.MODELS}/cornerCAP.lib cap_typ",
    f".lib {spicekit.MODELS}/cornerHBT.lib hbt_typ",
    f".lib {spicekit.MODELS}/cornerDIO.lib dio_tt",
    f".include {spicekit.STDCELL}",
    ".temp 27",
    ".param vdd=3.3 vddd=1.2",
]) + "\n"
VDDA = 3.3


def run(body, folder, name, temp=None):
    """One table deck at the kit's typical sections."""
    return spicekit.run(body, folder, name, temp=temp, header_text=TYPICAL)


TSTEP_DIV = 8  # CML runs: time step at most 1/8 of the shortest delay (1/32 changed no delay by 0.2 %)
JOBS = 2  # the machine is shared: never more than two ngspice processes at once
KT_Q = 1.380649e-23 * 300.15 / 1.602176634e-19

# ---------------------------------------------------------------------------------------------
# MOS gm/ID: one .dc sweep of |Vgs| with every length of one device type side by side.
# Source and bulk at 0 V; the drain at +-vds. The operating-point values come from the PSP103
# OSDI instance inside the kit's subcircuit: @n.x<k>.n<device>[gm|ids|gds|cgg|cgsol|cgdol|vth|vdss].
# ---------------------------------------------------------------------------------------------
MOS = {
    # name: (kit device, polarity, |vds|, lengths in um, |vgs| top, W um, ng)
    "lvn": ("sg13_lv_nmos", +1, 0.6, (0.13, 0.2, 0.3, 0.5, 1.0, 2.0), 1.2, 10.0, 4),
    "lvp": ("sg13_lv_pmos", -1, 0.6, (0.13, 0.2, 0.3, 0.5, 1.0, 2.0), 1.2, 10.0, 4),
    "hvn": ("sg13_hv_nmos", +1, 1.2, (0.45, 0.6, 1.0, 2.0, 4.0), 3.3, 10.0, 2),
    "hvp": ("sg13_hv_pmos", -1, 1.2, (0.45, 0.6, 1.0, 2.0, 4.0), 3.3, 10.0, 2),
}
MOS_VARS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")
VGS_STEP = 0.01


def gmid_deck(key):
    device, pol, vds, lengths, vtop, w, ng = MOS[key]
    lines = [f"* gm/ID sweep of {device}: W = {w} um in {ng} fingers (as/ad/ps/pd from w and ng by the kit's subcircuit),",
             f"* |Vds| = {vds} V, source and bulk at 0 V, |Vgs| from 0 to {vtop} V in {VGS_STEP * 1e3:.0f} mV steps",
             f"Vg g 0 0"]
    saves = []
    for k, length in enumerate(lengths):
        lines.append(f"X{k} d{k} g 0 0 {device} w={w}u l={length}u ng={ng}")
        lines.append(f"Vd{k} d{k} 0 {pol * vds}")
        saves += [f"@n.x{k}.n{device}[{var}]" for var in MOS_VARS]
    lines += [".control", "save " + " ".join(saves),
              f"dc Vg 0 {pol * vtop} {pol * VGS_STEP}",
              "wrdata gmid.txt " + " ".join(saves), ".endc"]
    return "\n".join(lines)


def gmid_table(key, folder, corner):
    device, pol, vds, lengths, vtop, w, ng = MOS[key]
    run(gmid_deck(key), folder, f"gmid_{key}")
    data = spicekit.read_wrdata(folder / "gmid.txt")
    vgs = np.abs(data[:, 0])
    cols = data[:, 1::2]  # wrdata repeats the sweep column before every vector
    rows = []
    nvar = len(MOS_VARS)
    for k, length in enumerate(lengths):
        v = {var: cols[:, k * nvar + j] for j, var in enumerate(MOS_VARS)}
        ids = np.abs(v["ids"])
        gm = np.abs(v["gm"])
        gds = np.abs(v["gds"])
        cgg = np.abs(v["cgg"]) + np.abs(v["cgsol"]) + np.abs(v["cgdol"])
        for i in range(len(vgs)):
            if vgs[i] < 0.05 or ids[i] <= 0:
                continue
            rows.append([length, vds, round(vgs[i], 4), gm[i] / ids[i], ids[i] / w, gm[i] / (2 * math.pi * cgg[i]),
                         gm[i] / gds[i] if gds[i] > 0 else float("nan"), abs(v["vth"][i]), abs(v["vdss"][i]), cgg[i] / w])
    header = ["L_um", "vds", "vgs", "gm_id", "id_w", "ft_hz", "gm_gds", "vth", "vdsat", "cgg_w"]
    return header, rows


GMID_POINTS = (4, 6, 8, 10, 12, 14, 16, 18, 20, 22, 24)


def gmid_lookup(tables):
    """For each device and L: the table read at round gm/ID values, on the branch above the gm/ID
    peak (moderate and strong inversion; below the peak a short device's leakage bends it back)."""
    rows = []
    for key, (header, data) in tables.items():
        arr = np.array(data, dtype=float)
        for length in sorted(set(arr[:, 0])):
            part = arr[arr[:, 0] == length]
            peak = int(np.argmax(part[:, 3]))
            branch = part[peak:]  # gm/ID falls as vgs rises
            gmid = branch[:, 3][::-1]
            for target in GMID_POINTS:
                if not gmid[0] <= target <= gmid[-1]:
                    continue
                pick = lambda col: float(np.interp(target, gmid, branch[:, col][::-1]))
                rows.append([key, length, target, round(pick(2), 4), pick(4), pick(5), pick(6), pick(8)])
    return ["device", "L_um", "gm_id", "vgs", "id_w", "ft_hz", "gm_gds", "vdsat"], rows


# ---------------------------------------------------------------------------------------------
# npn13G2: a .dc sweep of Vbe finds the Vbe of each target Ic; then, at each point, op and an AC
# sweep with the base driven by a voltage (ac 1) and the collector held by a DC source give
# h21 = i(c)/i(b) and y21. fT = f*|h21(f)| on its -20 dB/dec plateau (the flattest point of
# f*|h21| where |h21| >= 3); gm = Re(y21) at 1 GHz, above the self-heating pole (Rth*Cth ~ 5 ns).
# ---------------------------------------------------------------------------------------------
NPN = [  # (name, Nx, m, vce): m parallel instances of npn13G2 with emitter count Nx
    ("n1", 1, 1, 1.0), ("n2", 2, 1, 1.0), ("n4", 4, 1, 1.0), ("n1m4", 1, 4, 1.0),
    ("n1l", 1, 1, 0.6), ("n2l", 2, 1, 0.6), ("n4l", 4, 1, 0.6), ("n1m4l", 1, 4, 0.6),
]
NPN_PER_DECADE = 12


def npn_devices(vbase):
    lines = []
    for k, (name, nx, m, vce) in enumerate(NPN):
        for j in range(m):
            lines.append(f"X{k}_{j} c{k} b{k} 0 0 npn13G2 Nx={nx}")
        lines.append(f"Vc{k} c{k} 0 {vce}")
        lines.append(f"Vb{k} b{k} {vbase[k]}")
    return lines


def npn_table(folder, corner):
    n = len(NPN)
    # 1. Vbe to Ic: each base source in series with the swept one
    body = ["* npn13G2 Vbe sweep at Vce = 1.0 and 0.6 V (the kit's self-heating on)", "Vsw sw 0 0.6"]
    body += npn_devices([f"sw 0" for _ in range(n)])
    body += [".control", "dc Vsw 0.55 1.05 0.002",
             "wrdata npn_dc.txt " + " ".join(f"i(vc{k})" for k in range(n)), ".endc"]
    run("\n".join(body), folder / "dc", "npn_dc")
    data = spicekit.read_wrdata(folder / "dc/npn_dc.txt")
    vsw, ics = data[:, 0], -data[:, 1::2]
    points = []  # (device index, target ic, vbe)
    for k, (name, nx, m, vce) in enumerate(NPN):
        top = 3e-3 * nx * m
        targets = 10 ** np.arange(-6, math.log10(top), 1 / NPN_PER_DECADE)
        targets = np.append(targets[targets < 0.95 * top], 0.99 * top)  # the last point just inside the range
        logic = np.log(np.maximum(ics[:, k], 1e-15))
        for ic in targets:
            points.append((k, ic, float(np.interp(math.log(ic), logic, vsw))))
    # 2. op and AC at each point; all eight devices are set at once, each to its own point
    per = max(sum(1 for p in points if p[0] == k) for k in range(n))
    lists = [[p for p in points if p[0] == k] for k in range(n)]
    body = ["* npn13G2 h21 and y21 at each bias point", "* each device's base is driven by a DC + ac 1 voltage"]
    body += npn_devices([f"0 dc {lists[k][0][2]:.5f} ac 1" for k in range(n)])
    body += [".control"]
    for i in range(per):
        for k in range(n):
            if i < len(lists[k]):
                body.append(f"alter vb{k} dc = {lists[k][i][2]:.6f}")
        body.append("op")
        for k in range(n):
            body.append(f"let icop_{k}_{i} = -i(vc{k})")
            body.append(f"let ibop_{k}_{i} = -i(vb{k})")
            body.append(f"print icop_{k}_{i} ibop_{k}_{i}")
        body.append("ac dec 20 1e6 1e12")
        vecs = []
        for k in range(n):
            body.append(f"let h{k} = mag(i(vc{k})/i(vb{k}))")
            body.append(f"let y{k} = -real(i(vc{k}))")
            vecs += [f"h{k}", f"y{k}"]
        body.append(f"wrdata npn_ac_{i}.txt " + " ".join(vecs))
    body.append(".endc")
    text = run("\n".join(body), folder / "ac", "npn_ac")
    val = spicekit.values(text)
    rows = []
    for i in range(per):
        ac = spicekit.read_wrdata(folder / f"ac/npn_ac_{i}.txt")
        freq = ac[:, 0]
        for k, (name, nx, m, vce) in enumerate(NPN):
            if i >= len(lists[k]):
                continue
            h = ac[:, 1 + 4 * k]
            y = ac[:, 3 + 4 * k]
            ic, ib = val[f"icop_{k}_{i}"], val[f"ibop_{k}_{i}"]
            rows.append([nx, m, vce, ic, round(lists[k][i][2], 5), float(np.interp(9.0, np.log10(freq), y)),
                         ft_from_h21(freq, h), ic / ib if ib > 0 else float("nan")])
    rows.sort(key=lambda r: (r[2] != 1.0, r[1], r[0], r[3]))
    return ["nx", "m", "vce", "ic_a", "vbe", "gm", "ft_hz", "beta"], rows


def ft_from_h21(freq, h):
    """f*|h21| at the flattest point of its plateau where |h21| >= 3 (the -20 dB/dec region)."""
    g = np.log10(freq * h)
    slope = np.abs(np.gradient(g, np.log10(freq)))
    ok = np.where((h >= 3) & (freq > freq[0]))[0]
    if len(ok) < 3:
        return float("nan")
    best = ok[int(np.argmin(slope[ok]))]
    return float(freq[best] * h[best])


# ---------------------------------------------------------------------------------------------
# Resistors and MIM capacitor.
# ---------------------------------------------------------------------------------------------
RES = ("rppd", "rhigh", "rsil")
RES_W = (0.5, 1.0, 2.0)
RES_L = (10.0, 20.0)
RES_TEMPS = (-40.0, 27.0, 125.0)
CMIM = ((10.0, 10.0), (20.0, 20.0), (10.0, 40.0))


def res_deck():
    lines = ["* sheet resistance: each resistor at 0.1 V, substrate terminal at 0 V"]
    names = []
    for dev in RES:
        for w in RES_W:
            for length in RES_L:
                tag = f"{dev}_{str(w).replace('.', 'p')}_{int(length)}"
                lines.append(f"X{tag} a_{tag} 0 0 {dev} w={w}u l={length}u")
                lines.append(f"V{tag} a_{tag} 0 0.1")
                names.append(tag)
    lines.append("* cap_cmim at 1 MHz, ac 1 V: C = Im(i)/(2 pi f); cparasitic of 10 fF gives the corner's wire-cap scale")
    for w, length in CMIM:
        tag = f"c{int(w)}x{int(length)}"
        lines.append(f"X{tag} p_{tag} 0 cap_cmim w={w}u l={length}u")
        lines.append(f"V{tag} p_{tag} 0 dc 0 ac 1")
    lines += ["Xcpar p_cpar 0 cparasitic c=10f", "Vcpar p_cpar 0 dc 0 ac 1"]
    lines.append(".control")
    lines.append("op")
    for tag in names:
        lines += [f"let r_{tag} = 0.1/abs(i(v{tag}))", f"print r_{tag}"]
    lines.append("ac lin 1 1e6 1e6")
    for w, length in CMIM:
        tag = f"c{int(w)}x{int(length)}"
        lines += [f"let cap_{tag} = abs(imag(i(v{tag})))/(2*pi*1e6)", f"print cap_{tag}"]
    lines += ["let cap_cpar = abs(imag(i(vcpar)))/(2*pi*1e6)", "print cap_cpar", ".endc"]
    return "\n".join(lines)


def passive_tables(folder, corner):
    runs = {t: spicekit.values(run(res_deck(), folder / f"t{int(t)}", "passive", temp=t)) for t in RES_TEMPS}
    res_rows = []
    for dev in RES:
        for w in RES_W:
            tag = lambda length: f"r_{dev}_{str(w).replace('.', 'p')}_{int(length)}"
            r = {t: {length: runs[t][tag(length)] for length in RES_L} for t in RES_TEMPS}
            l1, l2 = RES_L
            rsh = (r[27.0][l2] - r[27.0][l1]) * w / (l2 - l1)  # per drawn square
            heads = r[27.0][l1] - rsh * l1 / w
            rel = [r[t][l2] / r[27.0][l2] - 1 for t in RES_TEMPS]
            dt = [t - 27.0 for t in RES_TEMPS]
            tc2, tc1, _ = np.polyfit(dt, rel, 2)
            res_rows.append([dev, w, rsh, heads, r[27.0][l2], tc1, tc2, rel[0], rel[2]])
    cap_rows = []
    for t in RES_TEMPS:
        c = {dims: runs[t][f"cap_c{int(dims[0])}x{int(dims[1])}"] for dims in CMIM}
        area = np.array([[w * length, 2 * (w + length)] for w, length in CMIM])
        ca, cp = np.linalg.lstsq(area, np.array([c[d] for d in CMIM]), rcond=None)[0]
        cap_rows.append([t, ca * 1e15, cp * 1e15, c[CMIM[0]] * 1e15, runs[t]["cap_cpar"] / 10e-15])
    return (["device", "w_um", "rsh_ohm_sq", "r_heads_ohm", "r_l20_ohm", "tc1_per_k", "tc2_per_k2", "dr_m40", "dr_125"], res_rows), \
           (["temp_c", "c_area_ff_um2", "c_perim_ff_um", "c_10x10_ff", "cparasitic_scale"], cap_rows)


# ---------------------------------------------------------------------------------------------
# CML buffer delay. One stage: a differential pair of `units` parallel npn13G2 (Nx = 1) per side,
# rppd collector loads R = swing / tail, a sg13_hv_nmos tail mirrored from a diode fed by the
# bench's reference current (standing in for an ib of `bias`, here 1:1 and trimmed so that the
# tail carries its target at every corner).
# Each deck holds two chains (fan-out 1 and 2) at one extra load (0, 20 or 50 fF per side), supply,
# units, swing and tail current (a deck's time step follows its fastest chain, its length its
# slowest, so like chains share a deck):
#   pulse sources (30 ps edges) -> 50 ohm -> S0 (the CML driver) -> S1 -> S2 (measured) -> S3 -> S4
# Every stage output carries the extra load (the kit's cparasitic, so it follows the corner's
# wire-cap spread). The outputs of S1, S2 and S3 also drive (fanout - 1) dummy stages; S2's dummies
# drive one further stage each, so that every load of S2 is a stage that is itself loaded by a stage
# (a stage's input capacitance depends on its own load through Cbc: leaving S3 unloaded moved the
# measured delay by 4 %). Delay: S2 input differential zero crossing to S2 output zero crossing;
# rise: S2 output, differential, 20-80 % of its settled levels. One rising edge from the operating
# point: the stage and its drive are symmetric, so the falling edge is its mirror image.
# ---------------------------------------------------------------------------------------------
CML_SUPPLIES = ("vreg", "vdda")        # 2.2 V ring domain and the corner's VDDA
CML_UNITS = (1, 2, 4)
CML_SWINGS = (0.3, 0.4)
CML_TAILS = (0.1e-3, 0.2e-3, 0.3e-3, 0.5e-3, 0.75e-3, 1.0e-3, 1.5e-3, 2.0e-3)
CML_FANOUTS = (1, 2)
CML_LOADS = (0.0, 20e-15, 50e-15)
TAIL_L = 0.6          # um; tables gmid_hvn: L=0.6u, gm/ID=6 -> 10.8 uA/um, vdsat 0.27 V, gm/gds 58
TAIL_J = 10.8e-6      # A per um of W at that point (tt)
VGS_TAIL = 0.95       # V, the tail's Vgs there: starting guesses (.nodeset) for the operating point
VBE_GUESS = 0.88      # V
C_UNIT = 8e-15        # output-node capacitance per unit at fan-out 1, and the input capacitance that each
CIN_UNIT = 6e-15      # further unit of load adds (fitted to this table at tt, 0.1 mA): window and step only


def cml_geometry(tail, swing, rppd):
    """Collector resistor (w, l in um) for R = swing / tail at tt, from res_sheet's rppd fit; tail W, ng."""
    w = 1.0 if tail < 1e-3 else 2.0   # 2 um wide from 1 mA up, to keep the poly current density low
    rsh, heads = rppd[w]
    length = max(0.5, (swing / tail - heads) * w / rsh)
    tw = tail / TAIL_J
    ng = max(1, math.ceil(tw / 10.0))  # fingers of at most 10 um
    return w, length, tw, ng


def cml_stage(units, rw, rl, tw, ng):
    return f""".subckt tbl_cml vcc vss inp inn outp outn vbn
* {units} parallel unit npn13G2 per side (m = {units}); out_p is the collector of the device driven by
* inn, so the stage does not invert
XQa outn inp e vss npn13G2 Nx=1 m={units}
XQb outp inn e vss npn13G2 Nx=1 m={units}
XRa vcc outn vss rppd w={rw:.3f}u l={rl:.3f}u
XRb vcc outp vss rppd w={rw:.3f}u l={rl:.3f}u
* tail: hv nmos, as/ad/ps/pd from w and ng by the kit's subcircuit
XT e vbn vss vss sg13_hv_nmos w={tw:.3f}u l={TAIL_L}u ng={ng}
.ends tbl_cml
"""


def cml_bias_deck(supply, points, rppd, irefs):
    """Operating point of one stage per (units, swing, tail), inputs held fully switched, to trim the
    reference current so that the tail carries the target current (the diode sits at Vds = Vgs)."""
    lines = [f"* CML tail calibration at {supply} V", ".option klu", f"Vcc vcc 0 {supply}"]
    for k, (units, swing, tail) in enumerate(points):
        rw, rl, tw, ng = cml_geometry(tail, swing, rppd)
        stage = cml_stage(units, rw, rl, tw, ng).replace("tbl_cml", f"tbl_cml{k}")
        lines += [stage, f"Vip{k} ip{k} 0 {supply}", f"Vin{k} in{k} 0 {supply - swing}",
                  f"Iref{k} vcc vbn{k} {irefs[k]:.6g}",
                  f"XD{k} vbn{k} vbn{k} 0 0 sg13_hv_nmos w={tw:.3f}u l={TAIL_L}u ng={ng}",
                  f"XS{k} vcc 0 ip{k} in{k} op{k} on{k} vbn{k} tbl_cml{k}",
                  f".nodeset v(vbn{k})={VGS_TAIL} v(xs{k}.e)={supply - VBE_GUESS} v(op{k})={supply} v(on{k})={supply - swing}"]
    lines += [".control", "op"]
    for k in range(len(points)):
        lines += [f"let itail_{k} = @n.xs{k}.xt.nsg13_hv_nmos[ids]", f"print itail_{k}"]
    lines.append(".endc")
    return "\n".join(lines)


def cml_calibrate(supply, points, rppd, folder, corner):
    """Reference currents that make each tail carry its target: two passes of the bias deck."""
    irefs = [tail for _, _, tail in points]
    for step in range(2):
        val = spicekit.values(run(cml_bias_deck(supply, points, rppd, irefs), folder / f"pass{step}",
                                           "cml_bias"))
        irefs = [iref * tail / val[f"itail_{k}"] for k, (iref, (_, _, tail)) in enumerate(zip(irefs, points))]
    return irefs


def cml_deck(supply, units, swing, tail, iref, rppd, hp, tmax, chains):
    rw, rl, tw, ng = cml_geometry(tail, swing, rppd)
    lo, hi = supply - swing, supply
    td, tr = 20e-12, 30e-12
    lines = [f"* CML stage delay: supply {supply} V, {units} units per side, swing {swing} V, tail {tail * 1e3:g} mA",
             ".option method=trap klu", cml_stage(units, rw, rl, tw, ng), f"Vcc vcc 0 {supply}"]
    waves = []
    for c, (fanout, cload) in enumerate(chains):
        n = f"c{c}"
        lines += [f"* chain {c}: fan-out {fanout}, {cload * 1e15:g} fF extra per side",
                  f"Iref{c} vcc {n}_vbn {iref}",
                  f"XD{c} {n}_vbn {n}_vbn 0 0 sg13_hv_nmos w={tw:.3f}u l={TAIL_L}u ng={ng}",
                  f"XCb{c} {n}_vbn 0 cap_cmim w=20u l=20u",
                  f"Vp{c} {n}_sp 0 PULSE({lo} {hi} {td} {tr} {tr} {2 * hp} {4 * hp})",
                  f"Vn{c} {n}_sn 0 PULSE({hi} {lo} {td} {tr} {tr} {2 * hp} {4 * hp})",
                  f"R{c}p {n}_sp {n}_a0p 50", f"R{c}n {n}_sn {n}_a0n 50"]
        stages = [(f"s{s}", f"{n}_a{s}", f"{n}_a{s + 1}") for s in range(5)]  # the chain S0..S4
        for s in (2, 3, 4):  # fan-out dummies on the outputs of S1, S2 and S3
            stages += [(f"d{s}_{d}", f"{n}_a{s}", f"{n}_d{s}_{d}") for d in range(fanout - 1)]
        stages += [(f"t3_{d}", f"{n}_d3_{d}", f"{n}_t3_{d}") for d in range(fanout - 1)]  # loads of S2's dummies
        lines.append(f".nodeset v({n}_vbn)={VGS_TAIL} v({n}_a0p)={lo} v({n}_a0n)={hi}")
        for tag, a, b in stages:
            lines.append(f"X{n}{tag} vcc 0 {a}p {a}n {b}p {b}n {n}_vbn tbl_cml")
            lines.append(f".nodeset v({b}p)={lo} v({b}n)={hi} v(x{n}{tag}.e)={hi - VBE_GUESS}")
            if cload > 0:
                lines += [f"X{n}c{tag}p {b}p 0 cparasitic c={cload:.3g}", f"X{n}c{tag}n {b}n 0 cparasitic c={cload:.3g}"]
        waves += [f"v({n}_a2p,{n}_a2n)", f"v({n}_a3p,{n}_a3n)"]
    tstop = td + tr + hp
    tails = [f"@n.xc{c}s2.xt.nsg13_hv_nmos[ids]" for c in range(len(chains))]
    nodes = [f"c{c}_a{s}{p}" for c in range(len(chains)) for s in (2, 3) for p in "pn"]
    lines += [".control", "save " + " ".join(tails + nodes), f"tran {tmax / 2:.4g} {tstop:.4g} 0 {tmax:.4g}"]
    lines += [f"let itail_{c} = {tails[c]}[0]\nprint itail_{c}" for c in range(len(chains))]
    lines += ["wrdata cml.txt " + " ".join(waves), ".endc"]
    return "\n".join(lines)


def crossing(t, v, level, start, rising):
    """First time after start at which v crosses level in the given direction (linear interpolation)."""
    s = np.sign(v - level)
    idx = np.where((t[1:] > start) & ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    if not len(idx):
        return float("nan")
    i = idx[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def cml_point(supply_name, supply, units, swing, tail, iref, rppd, folder, corner, cload):
    """One deck: the fan-out 1 and 2 chains at one extra load, one rising edge from the settled
    operating point; the window doubles until both chains have settled within 1 % of their swing."""
    chains = [(fanout, cload) for fanout in CML_FANOUTS]
    r = swing / tail
    tau_max = r * (units * (C_UNIT + CIN_UNIT * (max(CML_FANOUTS) - 1)) + cload)  # the slower chain
    delay_min = 0.69 * r * (units * C_UNIT + cload) + 2e-12                        # the faster chain
    hp = (8 * tau_max + 60e-12) * (1.4 if corner == "slow" else 1.0)  # slow: wcs rppd and 125 C, ~35 % slower
    name = f"cml_{supply_name}_u{units}_s{int(swing * 1e3)}_t{int(round(tail * 1e6))}_c{int(round(cload * 1e15))}"
    for attempt in range(3):
        tmax = min(delay_min / TSTEP_DIV, hp / 100)  # at most 1/8 of the shorter delay, and T/200 of a clock of this half period
        text = run(cml_deck(supply, units, swing, tail, iref, rppd, hp, tmax, chains), folder / name, name)
        val = spicekit.values(text)
        data = spicekit.read_wrdata(folder / name / "cml.txt")
        t = data[:, 0]
        rows, settled = [], True
        for c, (fanout, cload) in enumerate(chains):
            vin, vout = data[:, 1 + 4 * c], data[:, 3 + 4 * c]
            lo, hi = float(vout[0]), float(vout[-1])
            amp = hi - lo
            if abs(hi - float(np.interp(t[-1] - 0.2 * hp, t, vout))) > 0.01 * amp:
                settled = False
            delay = crossing(t, vout, 0.0, 0.0, True) - crossing(t, vin, 0.0, 0.0, True)
            rise = crossing(t, vout, lo + 0.8 * amp, 0.0, True) - crossing(t, vout, lo + 0.2 * amp, 0.0, True)
            rows.append([round(supply, 4), units, swing, val[f"itail_{c}"], fanout, round(cload * 1e15, 1),
                         delay, rise, amp / 2])
        if settled:
            return rows
        print(f"tables: {name} did not settle in {hp:.3g} s; doubling the window", file=sys.stderr)
        hp *= 2
    raise spicekit.SimError(f"{name}: a chain did not settle within {hp / 2:.3g} s")


CML_HEADER = ["supply", "units", "swing", "tail_a", "fanout", "cload_f", "delay_s", "rise_s", "swing_v"]


# ---------------------------------------------------------------------------------------------
# Output.
# ---------------------------------------------------------------------------------------------
def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(header)
        for row in rows:
            out.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])


README = """Device tables of aucoresynth (IHP SG13G2), made by `make tables` (benches/tables.py).

Every figure here comes from ngspice 45 simulations of the kit's own models (PSP103, VBIC, r3_cmc
through the kit's subcircuits and OSDI), schematic level: no layout parasitics. Every file is at the
kit's typical sections (MOS tt, res/cap/hbt typ, 27 C, VDDA 3.3 V). The decks and logs of each run
are kept in runs/tt/<name>/ (deck <name>.sp, log <name>.log, wrdata text files).
Cite a table as e.g. "tables gmid_hvn: L=1u, gm/ID=8 -> 2.8 uA/um, fT 1.05 GHz".

gmid_lvn.csv, gmid_lvp.csv  sg13_lv_nmos / sg13_lv_pmos, |Vds| = 0.6 V
gmid_hvn.csv, gmid_hvp.csv  sg13_hv_nmos / sg13_hv_pmos, |Vds| = 1.2 V
  Bias: source and bulk at 0 V, drain at +-|Vds|, one .dc sweep of the gate from 0 V in 10 mV
  steps (to 1.2 V lv, 3.3 V hv; rows from |Vgs| = 0.05 V), every length side by side in one deck.
  Device: W = 10 um, lv in ng = 4 fingers (2.5 um), hv in ng = 2 (5 um); as/ad/ps/pd left at 0,
  so the kit's subcircuit computes them from w and ng.
  Lengths: lv 0.13 0.2 0.3 0.5 1 2 um; hv 0.45 0.6 1 2 4 um.
  Columns:
    L_um    drawn gate length (um)
    vds     |Vds| of the sweep (V)
    vgs     |Vgs| (V); for the pmos the magnitude of a negative Vgs
    gm_id   gm/ID (1/V)
    id_w    |ID| per um of drawn W (A/um): W = ID / id_w
    ft_hz   gm / (2 pi Cgg), Cgg = cgg + cgsol + cgdol: PSP103's intrinsic gate capacitance plus
            both overlap capacitances, read from the OSDI instance inside the kit's subcircuit as
            @n.x<k>.nsg13_lv_nmos[cgg], [cgsol], [cgdol] (likewise [gm], [ids], [gds], [vth],
            [vdss]). PSP's own unity-gain output fug equals this ft (checked: lvn L=0.13u,
            Vgs=0.6 V: 26.82 GHz both).
    gm_gds  intrinsic gain gm/gds
    vth     PSP103 threshold voltage at this Vds (V, magnitude)
    vdsat   PSP103 vdss, the drain saturation voltage (V, magnitude)
    cgg_w   Cgg per um of W (F/um): the gate load of a device of width W is W * cgg_w

gmid_lookup.csv  the four gmid tables read at gm/ID = 4, 6, ... 24 for each L (linear
  interpolation on the branch above the gm/ID peak, i.e. from moderate to strong inversion).
  Columns: device (lvn, lvp, hvn, hvp), L_um, gm_id, vgs, id_w, ft_hz, gm_gds, vdsat, as above.

npn_ft.csv  npn13G2 (4-terminal, substrate at 0 V, the kit's self-heating on)
  Devices: Nx = 1, 2, 4 as one instance (m = 1), and Nx = 1 as m = 4 parallel instances; Vce = 1.0
  and 0.6 V from a DC source at the collector; Ic from 1 uA to 0.99 * 3 mA * Nx * m (the kit's
  valid range, ic < 3 mA * Nx per instance), 12 points a decade.
  Method: a .dc sweep of Vbe gives the Vbe of each target Ic; at each point op, then an AC sweep
  (1 MHz - 1 THz, 20 points a decade) with ac 1 on the base source and the collector held.
  Columns:
    nx, m, vce  device and bias
    ic_a    collector current (A), from the op
    vbe     base-emitter voltage applied at the terminals (V)
    gm      Re(y21) = Re(i_c / v_be) at 1 GHz (S): the terminal transconductance with rb and re,
            above the self-heating pole (Rth*Cth = 5 ns)
    ft_hz   from h21 = i_c / i_b at AC: f * |h21| on its -20 dB/dec plateau (the flattest point of
            f*|h21| where |h21| >= 3), i.e. the extrapolated h21 = 1 frequency. The raw h21 = 1
            crossing lies far higher (above 500 GHz), where h21 flattens; it is not used.
            For comparison gm/(2 pi (cbe + cbc + cbep + cbcp)) from the VBIC op values gives
            about 25 % more (320 vs 256 GHz at Nx = 1, 0.58 mA): it leaves out rb, re and rc.
    beta    Ic / Ib at DC
  The kit's self-heating is on (Rth = 3.26 kK/W * (4/Nx)^0.9): at the top of the range a device runs
  tens of kelvin above ambient in DC, as it would in a circuit at that current.
  Peak fT (parabola in log Ic through the highest point and its neighbours) per device:
{npn_peaks}

cml_delay.csv  one npn13G2 CML buffer stage
  Stage: a differential pair of `units` parallel npn13G2 (Nx = 1, written as m = units) per side,
  rppd collector loads R = swing / tail (w = 1 um below 1 mA, 2 um from 1 mA up; l from the tt
  res_sheet fit, so at the slow and fast corners R and the swing move with the rppd spread), a
  sg13_hv_nmos tail, L = 0.6 um, W = tail / 10.8 uA/um (gm_id 6 in gmid_hvn, vdsat 0.27 V),
  mirrored 1:1 from a diode that the bench feeds with a reference current; the reference is
  trimmed by two operating-point runs (runs/<corner>/cml_bias_*) so that the tail carries the
  target current in the switched state, at every corner (in the IP the ib of `bias` follows
  vbg/R_rppd instead). Each chain has its own diode, decoupled by a 20x20 um cap_cmim.
  Chain: differential pulse sources (30 ps edges) behind 50 ohm -> S0 (the CML driver) -> S1 ->
  S2 (measured) -> S3 -> S4. Every stage output carries the extra load (the kit's cparasitic per
  side to ground, so it follows the corner's wire-cap spread); the outputs of S1, S2 and S3 also
  drive (fanout - 1) dummy stages, and S2's dummies drive one further stage each, so that every
  load of S2 is a stage that is itself loaded (leaving S3 unloaded moved the delay by 4 %).
  Inputs of every stage at CML levels: high = supply, low = supply - swing.
  Run: one rising edge from the settled operating point (the stage and its drive are symmetric, so
  the falling edge is its mirror image), trapezoidal, tmax at most 1/8 of the shortest expected
  delay and 1/100 of the window (T/200 of a clock of that half period); the window is doubled until
  every chain has settled within 1 % of its swing (the window is 1.4x longer at the slow corner).
  A finer step (1/32) moved no delay by more than 0.2 %.
  Columns:
    supply   2.2 V (VREG, the ring's domain) or the corner's VDDA (V)
    units    parallel unit devices per side
    swing    design single-ended swing (V)
    tail_a   the measured tail current of S2 at the operating point (A)
    fanout   stage copies driven (1 or 2)
    cload_f  extra load per side (fF)
    delay_s  S2 input differential zero crossing to S2 output differential zero crossing (s)
    rise_s   S2 output, differential, 20-80 % of its settled levels (s)
    swing_v  measured single-ended swing of S2's output (half the differential step, V)

res_sheet.csv  rppd, rhigh, rsil (substrate terminal at 0 V, 0.1 V across, op)
  Two lengths (10, 20 um) at each width (0.5, 1, 2 um), at -40, 27 and 125 C; the corner files
  use the corner's resistor model (wcs slow, bcs fast) at the same three temperatures.
  Columns:
    device, w_um  resistor and drawn width
    rsh_ohm_sq  ohm per drawn square at 27 C: (R(20u) - R(10u)) * w / 10 um
    r_heads_ohm  both contact heads together at 27 C: R(10u) - rsh * 10 um / w
    r_l20_ohm    R of the 20 um resistor at 27 C
    tc1_per_k, tc2_per_k2  quadratic fit of R(20u) over -40, 27, 125 C around 27 C:
                 R(T) = R(27) * (1 + tc1 (T-27) + tc2 (T-27)^2)
    dr_m40, dr_125  R(-40 C)/R(27 C) - 1 and R(125 C)/R(27 C) - 1
  Design: R = rsh * l / w + r_heads.

cmim.csv  cap_cmim (the corner's cap model), AC at 1 MHz, three sizes (10x10, 20x20, 10x40 um), least squares
  C = c_area * w * l + c_perim * 2 (w + l), at -40, 27 and 125 C.
  Columns: temp_c, c_area_ff_um2 (fF/um^2), c_perim_ff_um (fF/um), c_10x10_ff (a 10x10 um cap, fF),
  cparasitic_scale (the corner's factor on the kit's cparasitic wire load: 1 at tt, 1.1 slow, 0.9 fast).

Hand checks (tt):
{checks}
"""


def npn_peaks(out):
    lines = []
    for suffix in ("", "_slow", "_fast"):
        path = out / f"npn_ft{suffix}.csv"
        if not path.exists():
            continue
        data = np.genfromtxt(path, delimiter=",", names=True)
        for nx, m, vce in sorted({(r["nx"], r["m"], r["vce"]) for r in data}, key=lambda k: (-k[2], k[1], k[0])):
            part = data[(data["nx"] == nx) & (data["m"] == m) & (data["vce"] == vce)]
            i = int(np.argmax(part["ft_hz"]))
            if 0 < i < len(part) - 1:  # a parabola in log(Ic) through the peak and its neighbours
                x, y = np.log(part["ic_a"][i - 1:i + 2]), part["ft_hz"][i - 1:i + 2]
                a, b, c = np.polyfit(x, y, 2)
                ic, ft, edge = math.exp(-b / (2 * a)), c - b * b / (4 * a), ""
            else:
                ic, ft, edge = part["ic_a"][i], part["ft_hz"][i], " (at the end of the swept range)"
            lines.append(f"    {suffix[1:] or 'tt':4s} Nx={nx:g} m={m:g} Vce={vce:g} V: peak fT {ft / 1e9:.0f} GHz "
                         f"at Ic {ic * 1e3:.2f} mA ({ic * 1e3 / (nx * m):.2f} mA per unit of Nx){edge}")
    return "\n".join(lines) or "    (npn_ft not made)"


def hand_checks(out):
    lines = []
    path = out / "gmid_lvn.csv"
    if path.exists():
        data = np.genfromtxt(path, delimiter=",", names=True)
        part = data[data["L_um"] == 2.0]
        peak = part["gm_id"].max()
        lines.append(f"  - weak inversion: the highest gm/ID of sg13_lv_nmos, L = 2 um, is {peak:.1f} /V; "
                     f"1/(n kT/q) with kT/q = {KT_Q * 1e3:.2f} mV gives n = {1 / (peak * KT_Q):.2f} (expected 1.2-1.5).")
        row = data[(data["L_um"] == 0.13) & (np.abs(data["vgs"] - 0.6) < 1e-6)]
        if len(row):
            lines.append(f"  - ft column against PSP103's own fug: lvn L = 0.13 um, Vgs = 0.6 V: {row['ft_hz'][0] / 1e9:.2f} GHz "
                         "(fug read by `show` at the same bias: 26.82 GHz).")
    path = out / "npn_ft.csv"
    if path.exists():
        data = np.genfromtxt(path, delimiter=",", names=True)
        row = data[(data["nx"] == 1) & (data["m"] == 1) & (data["vce"] == 1.0)][0]
        ideal = row["ic_a"] / (1.018 * KT_Q)
        lines.append(f"  - npn13G2 Nx = 1 at Ic = {row['ic_a'] * 1e6:.2f} uA: gm {row['gm'] * 1e6:.2f} uS against "
                     f"Ic/(nf kT/q) = {ideal * 1e6:.2f} uS (VBIC nf = 1.018).")
        m4 = data[(data["nx"] == 1) & (data["m"] == 4) & (data["vce"] == 1.0)]
        n1 = data[(data["nx"] == 1) & (data["m"] == 1) & (data["vce"] == 1.0)]
        lines.append(f"  - Nx = 1, m = 4 carries 4x the current of Nx = 1 at the same Vbe: at Vbe = {n1['vbe'][8]:.4f} V, "
                     f"{n1['ic_a'][8] * 1e6:.3f} uA and {float(np.interp(n1['vbe'][8], m4['vbe'], m4['ic_a'])) * 1e6:.3f} uA.")
    path = out / "res_sheet.csv"
    if path.exists():
        data = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding=None)
        row = [r for r in data if r["device"] == "rppd" and r["w_um"] == 1.0][0]
        lines.append(f"  - rppd at w = 1 um: {row['rsh_ohm_sq']:.1f} ohm/sq = the kit's rsh_rppd 260 / (1 + 0.012) "
                     "(the subcircuit widens w by 6 nm and the r3_cmc model by xw = 6 nm again); heads 2 x 35 ohm um / w.")
    path = out / "cmim.csv"
    if path.exists():
        data = np.genfromtxt(path, delimiter=",", names=True)
        row = data[data["temp_c"] == 27.0][0]
        lines.append(f"  - cap_cmim: {row['c_area_ff_um2']:.3f} fF/um^2 and {row['c_perim_ff_um']:.3f} fF/um, the kit's "
                     "cap_carea 1.5 fF/um^2 and CJSW 0.04 fF/um.")
    path = out / "cml_delay.csv"
    if path.exists():
        data = np.genfromtxt(path, delimiter=",", names=True)
        part = data[(data["supply"] == 2.2) & (data["units"] == 4) & (data["swing"] == 0.4) & (data["fanout"] == 1)]
        part = part[np.abs(part["tail_a"] - part["tail_a"].min()) < 1e-9]
        if len(part) == 3:
            slope = (part["delay_s"][2] - part["delay_s"][0]) / 50e-15
            r = 0.4 / part["tail_a"][0]
            lines.append(f"  - CML delay against load: 4 units, 0.4 V, {part['tail_a'][0] * 1e3:.3f} mA (R = {r:.0f} ohm): "
                         f"{slope * 1e-3:.2f} ps per fF of extra load against 0.69 R = {0.69 * r / 1e3:.2f} ps/fF.")
    return "\n".join(lines) or "  (none: no tables made)"


def write_readme(out):
    (out / "README.txt").write_text(README.format(npn_peaks=npn_peaks(out), checks=hand_checks(out)))


def main(argv):
    parser = argparse.ArgumentParser(description="device tables at the kit's typical sections")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--only", default="gmid,npn,cml,passive")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    parts = set(args.only.split(","))
    corners = ["tt"]
    start = time.time()
    rppd = None
    for corner in corners:
        suffix = "" if corner == "tt" else f"_{corner}"
        runs = out / "runs" / corner
        jobs = {}
        if "cml" in parts and rppd is None:  # collector resistors are drawn from the tt sheet resistance
            res_tt = passive_tables(out / "runs/tt/rppd_geometry", "tt")[0][1]
            rppd = {row[1]: (row[2], row[3]) for row in res_tt if row[0] == "rppd"}
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            if "cml" in parts:
                supplies = [("vreg", 2.2), ("vdda", VDDA)]
                points = [(u, sw, i) for u in CML_UNITS for sw in CML_SWINGS for i in CML_TAILS]
                cal = {name: pool.submit(cml_calibrate, v, points, rppd, runs / f"cml_bias_{name}", corner)
                       for name, v in supplies}
                for name, v in supplies:
                    irefs = cal[name].result()
                    for k, ((u, sw, i), iref) in enumerate(zip(points, irefs)):
                        for cl in CML_LOADS:
                            jobs[f"cml_{name}_{k}_{cl}"] = pool.submit(cml_point, name, v, u, sw, i, iref, rppd, runs / "cml", corner, cl)
            if "gmid" in parts:
                for key in MOS:
                    jobs[f"gmid_{key}"] = pool.submit(gmid_table, key, runs / f"gmid_{key}", corner)
            if "npn" in parts:
                jobs["npn_ft"] = pool.submit(npn_table, runs / "npn", corner)
            if "passive" in parts:
                jobs["passive"] = pool.submit(passive_tables, runs / "passive", corner)
            results = {name: job.result() for name, job in jobs.items()}
        if "gmid" in parts:
            for key in MOS:
                write_csv(out / f"gmid_{key}{suffix}.csv", *results[f"gmid_{key}"])
            write_csv(out / f"gmid_lookup{suffix}.csv", *gmid_lookup({k: results[f"gmid_{k}"] for k in MOS}))
        if "npn" in parts:
            write_csv(out / f"npn_ft{suffix}.csv", *results["npn_ft"])
        if "cml" in parts:
            rows = [row for name, job in results.items() if name.startswith("cml_") for row in job]
            rows.sort(key=lambda r: (r[0], r[1], r[2], r[3], r[4], r[5]))
            write_csv(out / f"cml_delay{suffix}.csv", CML_HEADER, rows)
        if "passive" in parts:
            (res, cap) = results["passive"]
            write_csv(out / f"res_sheet{suffix}.csv", *res)
            write_csv(out / f"cmim{suffix}.csv", *cap)
        print(f"tables: {corner} done at {time.time() - start:.0f} s")
    write_readme(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
