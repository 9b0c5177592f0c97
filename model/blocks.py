"""The model's block benches at one corner: measure(env) -> Params (the architecture, The model).

Each parameter comes from a short deck of benches/ that includes the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, run by ngspice in batch mode in $SIGNOFF_DIR/model/<deck>, one run at a time:

    model_cmim   one cap_cmim of each size the core and apus_hist use, .ac at 1 MHz: its value at
                 the corner (the cap corner scales the area term); written here from the sizes
    model_rfa    .ac and .noise of the RF amplifier loaded by the core (L0 on): h_emf_s,
                 noise_s_v2hz, the tracking plates' one pole tau_track_s
    model_pgen   transient of apus_pgen and apus_ctl with both core sides: edge_s, t_track_s,
                 t_share_s, the fall slew (for skew_sigma_s)
    model_core   one core side with pulse phases: tau_share_s (C_B, C_S and C_D), tau_reset_s,
                 inj_offset_v, inj_gain
    model_obuf   one output's two apus_obuf and apus_bias: buf_gain, buf_noise_v2hz (the pair's
                 differential noise) and buf_noise_pin_v2hz at the test offset; the buffers'
                 current and headroom for the record
    core_ratio   one core side, history nodes held, two S levels and two DR levels: each plate's
                 effective capacitance (the charge it delivers per volt), C_D's included, c_plate

c_hist and c_plate_netlist are the netlist's capacitors (model.netlist) at the corner's cmim
values; c_plate is the effective one, which also holds the switches' junction and overlap charge.
C_D's net is found by its connections (model.netlist), so model_core probes it by that name.
A simulation that fails, or a figure that is missing or not a finite number, raises: no default.

Fits (numbers from the decks' outputs):
  tau_track_s: the plate voltage over v(SP) - v(SN) is r(f) = 1/(1 + j 2 pi f tau) for one pole,
    so Im(1/r) = 2 pi f tau: tau is the least-squares slope of Im(1/r) against 2 pi f over
    100 MHz .. 3.2 GHz (the band and its folding harmonics up to 8 fc), through the origin.
  skew_sigma_s: Pelgrom with the kit's figures (its ngspice MOS mismatch parameters,
    sg13g2_lv_nmos_delvto_mm = 3.9 mV um and sg13g2_lv_pmos_delvto_mm = 2.2 mV um: the kit draws
    delvto with sigma A / sqrt(W L), W and L in um, for each instance) for the sampling
    switch of C_B (18 um x 0.13 um) and the last driver's output NMOS (40 um x 0.13 um) and its
    pre-driver PMOS (24 um x 0.13 um, the device that turns the output NMOS on), added in power
    and divided by the mean 10-90 % fall slew of L0..L7 (0.8 vdd over the fall time): a threshold
    shift dVt moves the instant the falling gate crosses it by dVt over the slew. With C_S's switch
    (7.5 um) in place of C_B's it is skew_sigma_by_cap_s["S"].

Run `python3 -m model.blocks` as a command bench to print every scalar parameter as name = value.
"""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from model import netlist as nl
from model import spice
from model.params import Params

FC_EDGE_HZ = 400e6
NW, KW = 64, 4                        # the mixer's window and wanted bin: offset kw fc / nw
F_OFFSET_HZ = KW * FC_EDGE_HZ / NW    # 25 MHz at 400 MHz
TAU_FIT_HZ = (100e6, 3.2e9)
K_BOLTZMANN = 1.380649e-23

# Pelgrom figures of the kit (sg13g2_lv_nmos_delvto_mm, sg13g2_lv_pmos_delvto_mm), V um
AVT_LV_NMOS = 3.9e-3
AVT_LV_PMOS = 2.2e-3
# devices whose threshold sets a phase's turn-off instant, (W um, L um)
SW_B = (18.0, 0.13)       # sampling switch of C_B (apus_core_side)
SW_S = (7.5, 0.13)        # sampling switch of C_S
DRV_N = (40.0, 0.13)      # apus_pgen_drv output NMOS (pulls the phase line down)
DRV_P = (24.0, 0.13)      # apus_pgen_drv inv2n PMOS (turns the output NMOS on)


class BlockError(RuntimeError):
    """A block bench failed or left a result that cannot be read."""


# ------------------------------------------------------------------------------ readers

_FIG = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """{name: float} for each of `names` from 'name = value' lines of a log. Each must appear
    exactly once with a finite number; anything else raises BlockError."""
    found = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if not m or m.group(1) not in names:
            continue
        name = m.group(1)
        if name in found:
            raise BlockError(f"{name} printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise BlockError(f"{name}: not a number: {m.group(2)!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite: {value}")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BlockError(f"missing figures: {', '.join(missing)}")
    return found


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header line of names, then
    rows of numbers. Returns {name: array}; the names must be exactly `columns` (the scale first),
    every row whole and every number finite, or BlockError."""
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise BlockError(f"cannot read {path}: {exc}") from None
    if len(lines) < 2:
        raise BlockError(f"{path}: no data")
    head = lines[0].split()
    if head != list(columns):
        raise BlockError(f"{path}: columns {head}, want {list(columns)}")
    rows = []
    for i, ln in enumerate(lines[1:], 2):
        f = ln.split()
        if len(f) != len(columns):
            raise BlockError(f"{path}:{i}: {len(f)} numbers, want {len(columns)}")
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            raise BlockError(f"{path}:{i}: not a number in {ln!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a number that is not finite")
    return {name: data[:, j] for j, name in enumerate(columns)}


# ------------------------------------------------------------------------------ running decks

class Runner:
    """Runs the decks of one corner in $SIGNOFF_DIR/model/<deck>, one ngspice at a time."""

    def __init__(self, env):
        self.header, self.netlist, sdir = spice.env_paths(env)
        self.dir = os.path.join(sdir, "model")
        self.cpu_s = 0.0

    def folder(self, name):
        return os.path.join(self.dir, name)

    def run(self, name, text, outputs=(), sets=None):
        """Run deck text in its folder; `sets`: ngspice variables for the start-up file."""
        folder = self.folder(name)
        os.makedirs(folder, exist_ok=True)
        init = spice.spiceinit() + "".join(f"set {k} = {v}\n" for k, v in (sets or {}).items())
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as fh:
            fh.write(text)
        for out in outputs:
            path = os.path.join(folder, out)
            if os.path.exists(path):
                os.remove(path)
        with open(os.path.join(folder, ".spiceinit"), "w") as fh:
            fh.write(init)
        log = os.path.join(folder, f"{name}.log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as fh:
            proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, ROOT=spice.ROOT, OMP_NUM_THREADS="1"))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        with open(log) as fh:
            out = fh.read()
        bad = [ln for ln in out.splitlines()
               if re.search(r"\berror\b|aborted|timestep too small", ln, re.I)]
        if proc.returncode != 0 or bad:
            raise BlockError(f"ngspice failed on {deck} (exit {proc.returncode}): "
                             f"{bad[0] if bad else 'see ' + log}")
        missing = [o for o in outputs if not os.path.isfile(os.path.join(folder, o))]
        if missing:
            raise BlockError(f"{deck} left no {', '.join(missing)}")
        return out

    def bench(self, name, outputs=(), sets=None, params=None):
        text = spice.deck_text(f"{name}.sp", self.header, self.netlist, params)
        return self.run(name, text, outputs, sets)

    def source(self, name):
        return f"benches/{name}.sp, {self.folder(name)}"


# ------------------------------------------------------------------------------ the benches

def cmim_values(runner, sizes):
    """{(w_um, l_um): F} of one cap_cmim of each size at the corner, from one .ac at 1 MHz."""
    lines = ["* model_cmim: one cap_cmim of each size, its capacitance at the corner (.ac, 1 MHz)",
             f".include {runner.header}"]
    names = []
    for i, (w, l) in enumerate(sizes):
        lines += [f"V{i} a{i} 0 dc 0 ac 1", f"X{i} a{i} 0 cap_cmim w={w}u l={l}u"]
        names.append(f"cmim_{i}")
    lines += [".control", "ac lin 1 1e6 1e6"]
    for i in range(len(sizes)):
        lines += [f"let c{i} = -imag(i(V{i}))/(2*pi*1e6)", f"echo \"cmim_{i} = $&c{i}\""]
    lines += [".endc", ".end", ""]
    out = runner.run("model_cmim", "\n".join(lines))
    fig = read_figures(out, names)
    return {s: fig[f"cmim_{i}"] for i, s in enumerate(sizes)}


def plate_nodes(nets):
    """Cell 0's plate nets in the model_rfa deck (sides XCP, XCN); nets: model.netlist's names."""
    return {"plate_pb": f"xcp.{nets[(0, 'B')]}", "plate_pc": f"xcp.{nets[(0, 'S')]}",
            "plate_nb": f"xcn.{nets[(0, 'B')]}", "plate_nc": f"xcn.{nets[(0, 'S')]}"}


def fit_tau(freq, ratio, band=TAU_FIT_HZ):
    """One pole r = 1/(1 + j w tau): least-squares tau from Im(1/r) = w tau over the band."""
    sel = (freq >= band[0]) & (freq <= band[1])
    if sel.sum() < 5:
        raise BlockError("too few points to fit the tracking pole")
    w = 2 * np.pi * freq[sel]
    y = np.imag(1.0 / ratio[sel])
    tau = float(np.sum(w * y) / np.sum(w * w))
    if not (0 < tau < 1e-9):
        raise BlockError(f"tracking pole out of range: tau = {tau}")
    return tau


def rfa(runner, nets):
    sets = plate_nodes(nets)
    runner.bench("model_rfa", outputs=("model_rfa_ac.dat", "model_rfa_noise.dat"), sets=sets)
    folder = runner.folder("model_rfa")
    ac = read_table(os.path.join(folder, "model_rfa_ac.dat"),
                    ("frequency", "h_re", "h_im", "rb_re", "rb_im", "rs_re", "rs_im"))
    nz = read_table(os.path.join(folder, "model_rfa_noise.dat"), ("frequency", "onoise"))
    freq = ac["frequency"]
    if len(nz["frequency"]) != len(freq) or not np.allclose(nz["frequency"], freq, rtol=1e-9):
        raise BlockError("model_rfa: .ac and .noise grids differ")
    if freq[0] > 1.01e6 or freq[-1] < 40e9 or len(freq) < 20 * math.log10(freq[-1] / freq[0]):
        raise BlockError("model_rfa: grid does not cover 1 MHz .. 40 GHz at 20 points a decade")
    h = ac["h_re"] + 1j * ac["h_im"]
    tau = {"B": fit_tau(freq, ac["rb_re"] + 1j * ac["rb_im"]),
           "S": fit_tau(freq, ac["rs_re"] + 1j * ac["rs_im"])}
    return freq, h, nz["onoise"] ** 2, tau


PGEN_NAMES = ([f"pg_{q}_{k}" for k in range(8) for q in ("tf", "high", "fall")]
              + ["pg_fc", "pg_vdd", "pg_vthr"])


def pgen(runner):
    out = runner.bench("model_pgen", params={"fc": FC_EDGE_HZ})
    fig = read_figures(out, PGEN_NAMES)
    fc = fig["pg_fc"]
    tf = np.array([fig[f"pg_tf_{k}"] for k in range(8)])
    edge = tf - np.arange(8) / (8 * fc)
    edge -= edge.mean()
    if np.max(np.abs(edge)) > 1 / (32 * fc):
        raise BlockError(f"phase edges out of order: {edge}")
    high = np.array([fig[f"pg_high_{k}"] for k in range(8)])
    fall = np.array([fig[f"pg_fall_{k}"] for k in range(8)])
    slew = 0.8 * fig["pg_vdd"] / float(np.mean(fall))
    if not 0 < fig["pg_vthr"] < fig["pg_vdd"]:
        raise BlockError(f"the sampling switch's turn-off level {fig['pg_vthr']} V is not inside "
                         "the supply")
    return {"fc": fc, "edge": edge, "high": float(np.mean(high)), "slew": slew,
            "vthr": fig["pg_vthr"]}


def pelgrom(avt, wl):
    return avt / math.sqrt(wl[0] * wl[1])


def skew_sigma(slew, switch):
    dv = math.sqrt(pelgrom(AVT_LV_NMOS, switch) ** 2 + pelgrom(AVT_LV_NMOS, DRV_N) ** 2
                   + pelgrom(AVT_LV_PMOS, DRV_P) ** 2)
    return dv / slew


CORE_NAMES = [f"co_{q}_{c}_{i}" for i in (0, 1) for c in ("b", "s") for q in ("held", "end", "tau")] + \
             ["co_vs_0", "co_vs_1", "co_vcm"] + \
             ["co_rst0_d", "co_rst1_d", "co_taur_d", "co_held_d", "co_end_d", "co_tau_d"]
MIN_SHARE_SWING_V = 0.02


def core(runner, nets):
    """Cell 0's share and injection figures; nets: model.netlist's plate names (C_D's found by its
    connections)."""
    out = runner.bench("model_core", sets={"plate_b": f"xdut.{nets[(0, 'B')]}",
                                           "plate_c": f"xdut.{nets[(0, 'S')]}",
                                           "plate_d": f"xdut.{nets[(0, 'D')]}"})
    fig = read_figures(out, CORE_NAMES)
    vs = np.array([fig["co_vs_0"], fig["co_vs_1"]])
    vcm = fig["co_vcm"]
    if abs(vs[1] - vs[0]) < 0.05:
        raise BlockError(f"model_core: sampled levels too close: {vs}")
    gain, offset, tau = {}, {}, {}
    for cap, c in (("B", "b"), ("S", "s")):
        held = np.array([fig[f"co_held_{c}_0"], fig[f"co_held_{c}_1"]])
        slope = (held[1] - held[0]) / (vs[1] - vs[0])
        gain[cap] = float(slope - 1.0)
        # held - sampled level at a sampled level of VCM, on the line through the two runs
        offset[cap] = float(held[0] + slope * (vcm - vs[0]) - vcm)
        swing = [abs(fig[f"co_end_{c}_{i}"] - fig[f"co_held_{c}_{i}"]) for i in (0, 1)]
        i = int(np.argmax(swing))
        if swing[i] < MIN_SHARE_SWING_V:
            raise BlockError(f"model_core: the share moves plate {cap} by {swing[i]} V only")
        tau[cap] = fig[f"co_tau_{c}_{i}"]
        if not 0 < tau[cap] < 1e-9:
            raise BlockError(f"share time constant out of range: {tau[cap]}")
    # C_D: its reset (toward DR, 100 mV away) and its share (toward the node)
    for name, a, b in (("reset", "co_rst0_d", "co_rst1_d"), ("share", "co_held_d", "co_end_d")):
        if abs(fig[b] - fig[a]) < MIN_SHARE_SWING_V:
            raise BlockError(f"model_core: C_D's {name} moves it by {abs(fig[b] - fig[a])} V only")
    tau["D"] = fig["co_tau_d"]
    tau_reset = fig["co_taur_d"]
    for name, t in (("C_D's share", tau["D"]), ("C_D's reset", tau_reset)):
        if not 0 < t < 1e-9:
            raise BlockError(f"{name} time constant out of range: {t}")
    return {"gain": gain, "offset": offset, "tau": tau, "tau_reset": tau_reset}


# effective plate capacitance against the netlist's sum: the switches' junctions and overlaps add
# a few percent; a factor outside this band is a wrong node or a garbled figure
PLATE_EFF_RANGE = (0.8, 1.5)


def plates_effective(runner, c_netlist):
    """{(side, k, cap): F}: each plate's effective capacitance from benches/core_ratio.sp (the charge
    it delivers to a held history node per volt of S, two S levels about VCM). The netlist's
    capacitors alone miss the sampling and transfer switches' junction and overlap charge, which
    the 12:5 fingers do not scale with the units exactly: the netlist's sum reads C_B/C_S 2.404 on
    the extracted core at typical against an effective 2.46 (0.4 dB of HR3 a 0.1 % of ratio near
    the trim), and the model's HR3 3 dB low against the transistors (docs/failures.md)."""
    out = runner.bench("core_ratio")
    names = [f"c{c}_{k}_ff" for k in range(8) for c in ("b", "s", "d")]
    fig = read_figures(out, names)
    eff = {}
    for side in ("P", "N"):
        for k in range(8):
            for cap, c in (("B", "b"), ("S", "s"), ("D", "d")):
                value = fig[f"c{c}_{k}_ff"] * 1e-15
                ratio = value / c_netlist[(side, k, cap)]
                if not PLATE_EFF_RANGE[0] < ratio < PLATE_EFF_RANGE[1]:
                    raise BlockError(f"core_ratio: plate {k}{cap} reads {value:.4g} F against "
                                     f"{c_netlist[(side, k, cap)]:.4g} F in the netlist")
                eff[(side, k, cap)] = value
    return eff


OBUF_NAMES = ["ob_gain", "ob_noise", "ob_noise_pin", "ob_current_ma", "ob_vgs_v", "ob_headroom_v"]


def obuf(runner, c_hist, r_hist):
    """The pair's figures: gain (V/V), differential and one pin's noise PSDs (V^2/Hz), one buffer's
    current (A), |Vgs| and the headroom budget's margin (V)."""
    out = runner.bench("model_obuf", params={"fo": F_OFFSET_HZ, "chist": c_hist, "rh": r_hist})
    fig = read_figures(out, OBUF_NAMES)
    if not 0 < fig["ob_gain"] < 1.5 or not fig["ob_noise"] > 0 or not fig["ob_noise_pin"] > 0:
        raise BlockError(f"model_obuf: gain or noise out of range: {fig}")
    return {"gain": fig["ob_gain"], "noise": fig["ob_noise"] ** 2,
            "noise_pin": fig["ob_noise_pin"] ** 2, "current": fig["ob_current_ma"] * 1e-3,
            "vgs": fig["ob_vgs_v"], "headroom": fig["ob_headroom_v"]}


def measure(env):
    """Run the block benches at the corner that `env` (a command bench's environment) names."""
    runner = Runner(env)
    with open(runner.netlist) as fh:
        caps = nl.core_caps(fh.read())
    cmim = cmim_values(runner, nl.cmim_sizes(caps))
    c_plate_netlist, c_hist = nl.capacitances(caps, cmim)
    c_plate = plates_effective(runner, c_plate_netlist)
    freq, h, noise, tau_track = rfa(runner, caps["nets"])
    pg = pgen(runner)
    co = core(runner, caps["nets"])
    c_node = float(np.mean(list(c_hist.values())))
    # the history node's switched-capacitor resistance in mode EQ high: 1/(sum C fc), sum C the
    # mean over the nodes of 4 (C_B + C_S + C_D)
    sum_c = 4 * sum(float(np.mean([c_plate[(s, k, c)] for s in "PN" for k in range(8)]))
                    for c in "BSD")
    ob = obuf(runner, c_node, 1.0 / (sum_c * FC_EDGE_HZ))
    sigma = {cap: skew_sigma(pg["slew"], sw) for cap, sw in (("B", SW_B), ("S", SW_S))}
    src = {name: runner.source(name)
           for name in ("model_rfa", "model_pgen", "model_core", "model_obuf", "core_ratio")}
    cap_src = f"{runner.netlist} (model.netlist), cmim values from {runner.folder('model_cmim')}"
    sources = {
        "c_plate": src["core_ratio"] + " (effective: charge per volt into a held node)",
        "c_plate_netlist": cap_src, "c_hist": cap_src,
        "freq_hz": src["model_rfa"], "h_emf_s": src["model_rfa"], "noise_s_v2hz": src["model_rfa"],
        "tau_track_s": src["model_rfa"] + " (one-pole fit, model.blocks)",
        "t_track_s": src["model_pgen"], "t_share_s": src["model_pgen"] + " (Lk high time)",
        "fc_edge_hz": src["model_pgen"],
        "edge_s": src["model_pgen"] + f" (falling edges at the switch's turn-off level, {pg['vthr']:.3f} V)",
        "skew_sigma_s": src["model_pgen"] + " (fall slew) and the kit's Pelgrom figures (model.blocks)",
        "tau_share_s": src["model_core"], "tau_reset_s": src["model_core"],
        "inj_gain": src["model_core"], "inj_offset_v": src["model_core"],
        "buf_gain": src["model_obuf"],
        "buf_noise_v2hz": src["model_obuf"] + " (the pair's differential noise)",
        "buf_noise_pin_v2hz": src["model_obuf"],
    }
    temp_c = float(env.get("SIGNOFF_TEMP", "nan"))
    vdd = float(env.get("SIGNOFF_VDD", "nan"))
    if not (math.isfinite(temp_c) and math.isfinite(vdd)):
        raise BlockError("SIGNOFF_TEMP and SIGNOFF_VDD must be set")
    p = Params(
        corner=env.get("SIGNOFF_CORNER", "?"), temp_k=temp_c + 273.15, vdd=vdd, netlist=caps["kind"],
        c_plate=c_plate, c_hist=c_hist, freq_hz=freq, h_emf_s=h, noise_s_v2hz=noise,
        tau_track_s=tau_track, t_track_s=pg["high"], tau_share_s=co["tau"],
        t_share_s=pg["high"],
        fc_edge_hz=pg["fc"], edge_s=pg["edge"], skew_sigma_s=sigma["B"], inj_gain=co["gain"],
        inj_offset_v=co["offset"], buf_gain=ob["gain"], buf_noise_v2hz=ob["noise"], sources=sources,
        tau_reset_s=co["tau_reset"], buf_noise_pin_v2hz=ob["noise_pin"], buf_figures=ob,
        fall_slew_v_per_s=pg["slew"], skew_sigma_by_cap_s=sigma, cmim_f=cmim, cpu_s=runner.cpu_s,
        c_plate_netlist=c_plate_netlist)
    return p


def summary(p):
    """name = value lines of every scalar figure (and a few points of the curves)."""
    out = [f"netlist_extracted = {1 if p.netlist == 'extracted' else 0}", f"temp_k = {p.temp_k:.6g}"]
    for cap in ("B", "S", "D"):
        cp = [p.c_plate[(s, k, cap)] for s in ("P", "N") for k in range(8)]
        out += [f"c_plate_{cap.lower()}_mean_ff = {np.mean(cp) * 1e15:.6g}",
                f"c_plate_{cap.lower()}_spread_ff = {(max(cp) - min(cp)) * 1e15:.6g}"]
    for node in ("IP", "IN", "QP", "QN"):
        out.append(f"c_hist_{node.lower()}_pf = {p.c_hist[node] * 1e12:.6g}")
    for f0 in (100e6, 400e6, 1.6e9, 3.2e9, 40e9):
        i = int(np.argmin(np.abs(p.freq_hz - f0)))
        tag = f"{p.freq_hz[i] / 1e6:.0f}mhz"
        out += [f"h_emf_db_{tag} = {20 * np.log10(abs(p.h_emf_s[i])):.6g}",
                f"noise_s_nv_{tag} = {math.sqrt(p.noise_s_v2hz[i]) * 1e9:.6g}"]
    for cap in ("B", "S"):
        c = cap.lower()
        out += [f"tau_track_{c}_ps = {p.tau_track_s[cap] * 1e12:.6g}",
                f"tau_share_{c}_ps = {p.tau_share_s[cap] * 1e12:.6g}",
                f"inj_gain_{c} = {p.inj_gain[cap]:.6g}",
                f"inj_offset_{c}_mv = {p.inj_offset_v[cap] * 1e3:.6g}",
                f"skew_sigma_{c}_ps = {p.skew_sigma_by_cap_s[cap] * 1e12:.6g}"]
    out += [f"tau_share_d_ps = {p.tau_share_s['D'] * 1e12:.6g}",
            f"tau_reset_d_ps = {p.tau_reset_s * 1e12:.6g}"]
    out += [f"t_track_ps = {p.t_track_s * 1e12:.6g}", f"t_share_ps = {p.t_share_s * 1e12:.6g}",
            f"fc_edge_mhz = {p.fc_edge_hz / 1e6:.6g}",
            f"fall_slew_v_per_ns = {p.fall_slew_v_per_s * 1e-9:.6g}",
            f"skew_sigma_ps = {p.skew_sigma_s * 1e12:.6g}"]
    out += [f"edge_l{k}_ps = {e * 1e12:.6g}" for k, e in enumerate(p.edge_s)]
    out += [f"buf_gain = {p.buf_gain:.6g}", f"buf_noise_nv = {math.sqrt(p.buf_noise_v2hz) * 1e9:.6g}",
            f"buf_noise_pin_nv = {math.sqrt(p.buf_noise_pin_v2hz) * 1e9:.6g}"]
    for key, scale, name in (("current", 1e3, "buf_current_ma"), ("vgs", 1.0, "buf_vgs_v"),
                             ("headroom", 1.0, "buf_headroom_v")):
        if key in p.buf_figures:
            out.append(f"{name} = {p.buf_figures[key] * scale:.6g}")
    return out


def main():
    p = measure(dict(os.environ))
    for line in summary(p):
        print(line)
    print(f"measure_cpu_s = {p.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
