"""Parameter extraction of the Gwadder model (model/gwadder_model.py) from its block runs
(model/blocks.py), at one corner and temperature; and the block runs in the order the fit needs them.

  ladder  R = V_R / I_m at all 32 codes, SRCH low and high -> R_0, D_16 .. D_1, D_h (linear least
          squares); the fine code 0..7 at code 16 -> the fine drops d_F2, d_F1, d_F0 (least squares); the 64 points (I_m, V_R) -> M and I_S of ln(M_eff) = v(i) - v(i/M) (Gauss-Newton
          on ln M and ln I_S); I_ro,3 / I_m at five codes -> a, b of r_ro,3 = a + b ln(I_m/10 uA).
  ramp    the ramp-cell run at the readout current and VCP of the model's first code (found with
          g_copy = 1, C_eff = 12.5 pF) -> g_copy = I_copy / I_ro, C_eff = I_copy / slope, V_ped.
  noise   (optional) the top's operating point at the model's code -> r_k = I_k / I_m, and each
          tap's spectrum grouped by block -> W_b, K_b of S = W + K / f (least squares on the relative
          error over 10 Hz - 100 kHz).
The nominal M of the pair is 32 (cells/master.spice); the fitted M is the weak-inversion limit of
M_eff that the kit's devices give with MN1's source on V_R, and is printed by the benches.
"""
import math

import numpy as np

import blocks
import gwadder_model as gm

# Noise blocks of tap k: path prefixes under the top's instance xdut.
NOISE_BLOCKS = {"master": ("xmaster", "xtrim"), "splitter": ("xsplit",)}
DEVICE_SUBS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd",
               "rg", "rs"}


def fit_ladder(d):
    """R_0, D_w, D_h by least squares on R = V_R / I_m; returns (params, max residual in %)."""
    rows, rhs = [], []
    for srch in (0, 1):
        for code in range(32):
            rows.append([1.0] + [float(b) for b in gm.bits(code)] + [1.0 - srch])
            rhs.append(d["vr"][srch][code] / d["im"][srch][code])
    a, r = np.array(rows), np.array(rhs)
    x = np.linalg.lstsq(a, r, rcond=None)[0]
    resid = 100.0 * np.max(np.abs(a @ x - r) / r)
    # The fine segment (issue 16): R(16, fine) = R(16, 111) - sum over the fine bits that are low of
    # their drop d_f (F2, F1, F0), least squares over the 8 points of the fine sweep.
    rows_f = [[1.0] + [-(1.0 - ((f >> b) & 1)) for b in (2, 1, 0)] for f in range(8)]
    rhs_f = [v / i for v, i in zip(d["fine_vr"], d["fine_im"])]
    af, rf = np.array(rows_f), np.array(rhs_f)
    xf = np.linalg.lstsq(af, rf, rcond=None)[0]
    resid = max(resid, 100.0 * float(np.max(np.abs(af @ xf - rf) / rf)))
    return {"r0": float(x[0]), "d": [float(v) for v in x[1:6]], "d_half": float(x[6]),
            "d_fine": [float(v) for v in xf[1:4]]}, float(resid)


def fit_master(d, temp):
    """M and I_S of V_R = U_T (v(I/I_S) - v(I/(M I_S))); returns (params, max residual of V_R in %)."""
    i = np.array(d["im"][0] + d["im"][1])
    v = np.array(d["vr"][0] + d["vr"][1])
    ut = gm.u_t(temp)

    def resid(x):
        p = {"master": {"m": math.exp(x[0]), "i_s": math.exp(x[1])}}
        return ut * gm.ln_m_eff(p, i) - v

    x = np.array([math.log(32.0), math.log(50e-6)])
    for _ in range(100):
        r = resid(x)
        jac = np.zeros((len(i), 2))
        for j in range(2):
            dx = np.zeros(2)
            dx[j] = 1e-6
            jac[:, j] = (resid(x + dx) - r) / 1e-6
        step = np.linalg.lstsq(jac, -r, rcond=None)[0]
        x = x + step
        if np.max(np.abs(step)) < 1e-12:
            break
    r = resid(x)
    if not np.all(np.isfinite(r)):
        raise blocks.BlockError("the master fit did not converge")
    return ({"m": math.exp(x[0]), "i_s": math.exp(x[1])},
            float(100.0 * np.max(np.abs(r) / v)))


def fit_readout(d):
    """a, b of r_ro,3 = a + b ln(I_m / 10 uA) from the readout run; returns (params, max resid %)."""
    i = np.array(d["ro_im"])
    r = np.array([ro[2] for ro in d["iro"]]) / i
    a = np.vstack([np.ones_like(i), np.log(i / 1e-5)]).T
    x = np.linalg.lstsq(a, r, rcond=None)[0]
    return {"a": float(x[0]), "b": float(x[1])}, float(100.0 * np.max(np.abs(a @ x / r - 1.0)))


def fit_block_spectrum(freq, s):
    """W, K of S = W + K / f, least squares on the relative error."""
    f = np.asarray(freq)
    s = np.asarray(s)
    a = np.vstack([1.0 / s, 1.0 / (f * s)]).T
    x = np.linalg.lstsq(a, np.ones_like(s), rcond=None)[0]
    return [float(x[0]), float(x[1])]


def group_noise(vectors, gm_out, k):
    """Each block's S_I(f) = gm^2 sum of its devices' v(VBPk) noise^2; returns freq, {block: S}."""
    freq = vectors["frequency"]
    groups = {"master": np.zeros(len(freq)), "splitter": np.zeros(len(freq)),
              "outcell": np.zeros(len(freq)), "rest": np.zeros(len(freq))}
    for name, values in vectors.items():
        if name.startswith("onoise.m."):
            path = name[len("onoise.m."):].split(".")
            if path[-1] in DEVICE_SUBS or not path[-1].startswith("msky130"):
                continue
        elif name.startswith("onoise_r."):
            path = name[len("onoise_r."):].split(".")
            if path[-1] not in ("rbody", "rhead"):
                continue
        else:
            continue
        block = "rest"
        if path[0] == "xdut" and len(path) > 1:
            if path[1] == f"xout{k}":
                block = "outcell"
            else:
                for b, prefixes in NOISE_BLOCKS.items():
                    if path[1] in prefixes:
                        block = b
        groups[block] += gm_out ** 2 * np.asarray(values) ** 2
    total = gm_out ** 2 * np.asarray(vectors["onoise_spectrum"]) ** 2
    summed = sum(groups.values())
    if np.max(np.abs(summed / total - 1.0)) > 0.02:
        raise blocks.BlockError(f"tap {k}: the blocks' noise does not add up to the total")
    return freq, groups


def fit_temperature(env, temp, noise_taps=(), ladder=None, log=print):
    """All block runs at one temperature; returns the parameter set and the ladder run's time."""
    if ladder is None:
        data, seconds = blocks.run_ladder(env, [temp], name=f"ladder_{temp:g}")
        d = data[float(temp)]
    else:
        d, seconds = ladder
    lad, lad_res = fit_ladder(d)
    mas, mas_res = fit_master(d, temp)
    ro, ro_res = fit_readout(d)
    p = {"corner": env.corner, "vdd": env.vdd, "temp": float(temp), "ladder": lad, "master": mas,
         "readout": ro, "fit": {"ladder_resid_pct": lad_res, "master_resid_pct": mas_res,
                                "readout_resid_pct": ro_res}}
    # First code with a nominal ramp cell, then the ramp-cell run at its readout current and VCP.
    p["ramp"] = {"g_copy": 1.0, "c_eff": 12.5e-12, "v_ped": 0.0}
    code0 = gm.search(p)
    i_ro = gm.i_ro3(p, code0, 0)
    vcp_drop = env.vdd - d["vcp"][0][code0]
    slope_tr, v_ped, i_copy, i_ro_run = blocks.run_ramp(env, temp, i_ro, vcp_drop)
    p["ramp"] = {"g_copy": i_copy / i_ro_run, "c_eff": i_copy / slope_tr, "v_ped": v_ped,
                 "i_ro": i_ro_run, "vcp_drop": vcp_drop}
    p["code"] = gm.search(p)
    log(f"fit at {temp:g} C: M {mas['m']:.2f}, I_S {mas['i_s']*1e6:.2f} uA, u ~ "
        f"{lad['d'][4]:.1f} ohm, D_h {lad['d_half']:.1f} ohm, g_copy {p['ramp']['g_copy']:.5f}, "
        f"C_eff {p['ramp']['c_eff']*1e12:.4f} pF, code {p['code']}")
    if noise_taps:
        nz = blocks.run_noise(env, temp, p["code"], noise_taps, name=f"noise_{temp:g}")
        p["taps"] = {"code": p["code"],
                     "r": [nz["taps"][k]["id"] / nz["im"] for k in blocks.TAPS]}
        p["noise"] = {"code": p["code"], "im": nz["im"], "taps": {}}
        for k in noise_taps:
            t = nz["taps"][k]
            freq, groups = group_noise(t["vectors"], t["gm"], k)
            p["noise"]["taps"][str(k)] = {
                "i_tap": t["id"],
                "blocks": {b: fit_block_spectrum(freq, s) for b, s in groups.items()},
                # the run's own spectrum integrated (trapezoids on its 10 points a decade)
                "sim_pct": 100.0 * t["gm"] * math.sqrt(float(np.trapezoid(
                    np.asarray(t["vectors"]["onoise_spectrum"]) ** 2, freq))) / t["id"]}
    return p, seconds
