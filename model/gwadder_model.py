"""Gwadder's model: the master current, the taps, the calibration ramp, the trim search and the tap
noise, as equations whose parameters come from block runs at one corner and temperature
(model/blocks.py runs them, model/fit.py extracts the parameters).

Master current (Delbrueck and van Schaik, "Bias Current Generators with Wide Dynamic Range", sec. 2.1,
eq. 1):

    I_m(code, T) = U_T ln(M_eff) / R(code, srch, T),       U_T = k T / q

In weak inversion M_eff is the pair ratio M (32). MN2 runs at gm/ID ~ 23 (cells/master.spice), on
the edge of moderate inversion, so M_eff falls with the current. The model takes the source-voltage
difference of two saturated devices at one gate voltage from the EKV interpolation of the channel
charge (Enz, Krummenacher, Vittoz, "An analytical MOS transistor model valid in all regions of
operation and dedicated to low-voltage and low-current applications", 1995, the forward current
i = ln^2(1 + exp(v/2))):

    ln(M_eff) = v(i) - v(i / M),   v(i) = 2 ln(exp(sqrt(i)) - 1),   i = I_m / I_S

with I_S the specific current of MN2 (W/L 200) at the corner. I_m is the root of
I_m R = U_T ln(M_eff(I_m)); for i -> 0, ln(M_eff) -> ln(M), eq. 1. M and I_S are fitted to the
block run's 64 points (I_m, V_R), V_R = I_m R. The fit puts M near 51 at tt, ss and ff (50.7-51.9
from 0 to 70 C) against the drawn ratio of 32, and I_S at 68-140 uA: the kit's pair does not follow
the ideal law, and the two fitted parameters carry the difference; the benches print the fit's worst
residual on V_R (below 0.09% in the runs of issue 7).

Trim resistor (cells/trim_res.spice): a base string, then segments of 16, 8, 4, 2 and 1 units, each
with an nfet switch across it (bit high = switch off = segment in), then a half-unit segment that
SRCH shorts. Every segment w adds its own step D_w when its bit is high; the half-unit segment adds
D_h while SRCH is low:

    R(code, srch) = R_0 + sum_w b_w(code) D_w + (1 - srch) D_h
    D_w = n_w u - w (u || r_s)  (n_w = w units of u; the switch of weight w is 16/w unit switches
                                 in parallel, w r_s)
    D_h = u/2 - (u || r_s)/2

R_0, D_16 .. D_1 and D_h are taken from the block run's R = V_R / I_m at all 32 codes, SRCH low and
high, by linear least squares; the fit's residual is printed by the benches. The fine segment
(issue 16) takes d_f off R for each fine bit f (F2, F1, F0) that is low; fine = 111 (every bit high)
is the 5-bit ladder, its value through the search:

    R(code, srch, fine) = R(code, srch) - sum_f (1 - b_f(fine)) d_f,   d_f ~ D_1 / 2, D_1 / 4, D_1 / 8

d_f come from a sweep of the fine code at code 16 (least squares). With the combined code
K = 8 code + fine, one step of K is one eighth of a code step. One D_w per segment
(not one u for all): a segment drawn a unit short shows as a short D_w, and so as a repeated code.
The nominal LSB is the mean code step (R(31) - R(0)) / 31, about one unit u.

Taps (architecture.md, Splitter; Delbrueck and van Schaik sec. 2.2, readouts and output cells):

    I_ro,3 = I_m r_ro,3(I_m),  r_ro,3 = a + b ln(I_m / 10 uA)     tap 3's readout
    I_k    = I_m r_k                                             tap k's output device

r_ro,3 carries MP3's copy of I_m into the splitter and the splitter's division. The splitter's
input sits a saturated unit's V_SG above VSS, which moves with ln I_m, so MP3's V_SD against MP1's
and with it the copy error (~0.4% over the code range at tt) follow ln I_m: a and b are fitted to
the readout run at codes 0, 8, 16, 24 and 31 (residual ~0.01% at tt). r_k, tap k's output device
current over I_m, is read from the noise run's operating point at the model's code. A tap's ratio
error is 2^k r_k - 1.

Calibration ramp (cells/ramp.spice): the ramp cell copies readout T3 into its own diode and then
into the MIM:

    slope(code, srch) = I_m(code, srch) r_ro,3(I_m) g_copy / C_eff
    V_ramp(t_strobe) = V_ped + slope * 8 us      (release to strobe: 8 clock cycles)

g_copy (the cell's copy current over its readout's) and C_eff (that current over the slope, the MIM
with the comparator's input and the junctions) come from the ramp-cell run. The search's delta,
(1 + delta srch) in architecture.md, is the ladder's own half unit: slope(code, 1) / slope(code, 0)
= R(code, 0) / R(code, 1) (with M_eff's small change), about 1 + 1/(2 (23.5 + code)).

Trim search: as rtl/trim_sar.sv. From 10000, MSB first, SRCH high during the five trials; CMP = 1
(V_ramp above VREF = 0.8 V at the strobe: too fast) keeps the bit; the final code is verified with
SRCH low. The model's trimmed error is slope(code, 0) / 0.1 V/us - 1. The comparator is ideal here
(no offset, no kickback): the transistor loop's decisions can differ near a step's edge, so the model
bench compares slopes at the loop's own code (design-review R1).

Tracking (architecture.md, Operation 6 and "At a sensor's scale"; design-review R27, R33;
rtl/trim_sar.sv, TRK): the search leaves K = 8 c + 7. At a fixed code the slope follows
I_m(c, T) = U_T ln(M_eff) / R(c, T), so it drifts with T (drift). A tracking event re-verifies one
fine step either side of K, SRCH low (fast_k: V_ramp above VREF at the strobe):

    fast_k(K + 1)        ->  K + 1      (slot A)
    else not fast_k(K - 1) -> K - 1     (slot B)
    else                 ->  K kept

one fine step per event, repeated until the code holds (tracked): the code moves up from K where
K + 1 is still fast and down from K + 1 only where K is slow, a hysteresis of one fine step. The
drift is the verify slope (SRCH low) at the held code; the tracked slope, the slope at the tracked K
(SRCH low).

Temperature: every parameter p is fitted at 0, 35 and 70 C and taken between them on the law of the
kit's resistors, p(T) = p(35) (1 + a1 (T - 35) + a2 (T - 35)^2), through the three fits (exact for
the resistors' tc1 and tc2, a second-order expansion for the others); U_T follows T itself.

Noise of tap k, per block b (master with trim_res, splitter, tap k's output cell, the rest), white
plus flicker, each fitted to that block's share of the .noise run's spectrum of the tap current
(gm of the output device times the noise of v(VBPk)):

    S_I,k(f) = sum_b (W_b + K_b / f)
    sigma_k^2 = sum_b [W_b (f2 - f1) + K_b ln(f2 / f1)],  f1 = 10 Hz, f2 = 100 kHz

At another code than the run's, each block's white share scales with the current (shot noise) and
its flicker share with the current squared (constant in relative terms), so the relative noise is
sqrt(sum_b [W_b (f2 - f1) a + K_b ln(f2/f1) a^2]) / (I_k a), a = I_m(code) / I_m(run).
"""
import math

import numpy as np

K_OVER_Q = 1.380649e-23 / 1.602176634e-19
WEIGHTS = (16, 8, 4, 2, 1)
VREF = 0.8
T_RAMP = 8e-6
SLOPE_TARGET = 1e5        # 0.1 V/us
F1, F2 = 10.0, 100e3
FIT_TEMPS = (0.0, 35.0, 70.0)
T_MID = 35.0


def u_t(temp_c):
    """Thermal voltage kT/q at temp_c (C)."""
    return K_OVER_Q * (temp_c + 273.15)


def bits(code):
    """b_w(code) for w = 16, 8, 4, 2, 1."""
    return [(code >> (4 - i)) & 1 for i in range(5)]


def ladder_r(p, code, srch, fine=7):
    """R(code, srch, fine) = R_0 + sum_w b_w D_w + (1 - srch) D_h - sum_f (1 - b_f) d_f."""
    lad = p["ladder"]
    r = lad["r0"] + (1 - srch) * lad["d_half"]
    for b, d in zip(bits(code), lad["d"]):
        r += b * d
    if fine != 7:
        if "d_fine" not in lad:
            raise ValueError("the parameters have no fine segment: fitted before issue 16 (make model)")
        for k, d in zip((2, 1, 0), lad["d_fine"]):
            r -= (1 - ((fine >> k) & 1)) * d
    return r


def _v(i):
    """EKV: source potential (in U_T, from pinch-off) of a saturated device at forward current i."""
    return 2.0 * np.log(np.expm1(np.sqrt(i)))


def ln_m_eff(p, i_m):
    """ln(M_eff) = v(i) - v(i/M), i = I_m / I_S."""
    i = np.asarray(i_m) / p["master"]["i_s"]
    return _v(i) - _v(i / p["master"]["m"])


def master_current(p, r, temp_c):
    """The root of I R = U_T ln(M_eff(I)) (bisection on ln I; I R rises, U_T ln M_eff falls)."""
    ut = u_t(temp_c)
    r = np.asarray(r, dtype=float)
    lo = np.full(r.shape, math.log(1e-8))
    hi = np.full(r.shape, math.log(1e-3))
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        i = np.exp(mid)
        up = i * r < ut * ln_m_eff(p, i)
        lo = np.where(up, mid, lo)
        hi = np.where(up, hi, mid)
    return np.exp(0.5 * (lo + hi))


def im(p, code, srch, fine=7):
    """I_m(code, srch, fine) at the parameters' temperature."""
    return float(master_current(p, ladder_r(p, code, srch, fine), p["temp"]))


def r_ro3(p, i_m):
    """Tap 3's readout over I_m: a + b ln(I_m / 10 uA)."""
    return p["readout"]["a"] + p["readout"]["b"] * math.log(i_m / 1e-5)


def i_ro3(p, code, srch, fine=7):
    """Tap 3's readout current I_m r_ro,3(I_m)."""
    i_m = im(p, code, srch, fine)
    return i_m * r_ro3(p, i_m)


def slope(p, code, srch, fine=7):
    """Ramp slope (V/s) = I_m r_ro,3(I_m) g_copy / C_eff."""
    ramp = p["ramp"]
    return i_ro3(p, code, srch, fine) * ramp["g_copy"] / ramp["c_eff"]


K_MAX = 255


def slope_k(p, k):
    """The slope at the combined code K = 8 code + fine, SRCH low."""
    return slope(p, k >> 3, 0, k & 7)


def search(p):
    """rtl/trim_sar.sv's search: returns the final code."""
    code = 0
    for w in WEIGHTS:
        trial = code | w
        if p["ramp"]["v_ped"] + slope(p, trial, 1) * T_RAMP > VREF:
            code = trial
    return code


def fast(p, code):
    """The search's decision at CODE, SRCH high: V_ramp above VREF at the strobe."""
    return p["ramp"]["v_ped"] + slope(p, code, 1) * T_RAMP > VREF


def fast_k(p, k):
    """A tracking slot's decision at K, SRCH low: V_ramp above VREF at the strobe."""
    return p["ramp"]["v_ped"] + slope_k(p, k) * T_RAMP > VREF


def track_event(p, k):
    """One tracking event of rtl/trim_sar.sv at K: slot A at K + 1, then slot B at K - 1."""
    if fast_k(p, min(k + 1, K_MAX)):
        return min(k + 1, K_MAX)
    if not fast_k(p, max(k - 1, 0)):
        return max(k - 1, 0)
    return k


def track(p, k, max_events=400):
    """Tracking events from K until the code holds: (final K, events that moved it)."""
    for events in range(max_events):
        nxt = track_event(p, k)
        if nxt == k:
            return k, events
        k = nxt
    raise ValueError(f"tracking does not settle from K = {k} at {p['temp']} C")


def k_of(code):
    """K as the search leaves it at CODE: 8 code + 7 (fine 111)."""
    return 8 * code + 7


def err_pct_k(p, k):
    """The slope error at K (SRCH low), in %."""
    return 100.0 * (slope_k(p, k) / SLOPE_TARGET - 1.0)


def fine_steps_pct(p):
    """Each step of K (0..255) as a change of I_m, in % (every tap copies I_m)."""
    i = [im(p, k >> 3, 0, k & 7) for k in range(K_MAX + 1)]
    return [100.0 * (i[k] / i[k + 1] - 1.0) for k in range(K_MAX)]


def trimmed_err_pct(p, code):
    """The verify ramp's slope error (SRCH low) at CODE, in %."""
    return 100.0 * (slope(p, code, 0) / SLOPE_TARGET - 1.0)


def steps_lsb(p):
    """Each code step of R (SRCH low) in nominal LSB, the mean step (R(31) - R(0)) / 31."""
    r = [ladder_r(p, c, 0) for c in range(32)]
    lsb = (r[31] - r[0]) / 31.0
    return [(r[c + 1] - r[c]) / lsb for c in range(31)]


def tap_err_pct(p, k):
    """Tap k's ratio error 2^k r_k - 1, in %."""
    return 100.0 * (2 ** k * p["taps"]["r"][k - 1] - 1.0)


def tap_noise_pct(p, k, code, srch=0):
    """Tap k's current noise, 10 Hz - 100 kHz, over its current, in %, at CODE."""
    nz = p["noise"]["taps"][str(k)]
    a = im(p, code, srch) / p["noise"]["im"]
    var = 0.0
    for white, flicker in nz["blocks"].values():
        var += white * (F2 - F1) * a + flicker * math.log(F2 / F1) * a * a
    return 100.0 * math.sqrt(var) / (nz["i_tap"] * a)


def tap_noise_spectrum(p, k, freqs):
    """Per block and total S_I,k(f) (A^2/Hz) at the run's code."""
    nz = p["noise"]["taps"][str(k)]
    out = {b: [w + kf / f for f in freqs] for b, (w, kf) in nz["blocks"].items()}
    out["total"] = [sum(v[i] for v in out.values()) for i in range(len(freqs))]
    return out


# --- Temperature: p(T) = p(35) (1 + a1 dT + a2 dT^2) through the fits at 0, 35 and 70 C ---

def _quad(values, temps, temp):
    """The quadratic in T through (temps, values), at temp (Lagrange form)."""
    out = 0.0
    for i, (ti, vi) in enumerate(zip(temps, values)):
        term = vi
        for j, tj in enumerate(temps):
            if j != i:
                term *= (temp - tj) / (ti - tj)
        out += term
    return out


def params_at(fits, temp):
    """Parameters at temp from fits (a list of parameter sets at three temperatures)."""
    temps = [f["temp"] for f in fits]

    def walk(items):
        first = items[0]
        if isinstance(first, dict):
            return {key: walk([it[key] for it in items]) for key in first}
        if isinstance(first, list):
            return [walk([it[i] for it in items]) for i in range(len(first))]
        if isinstance(first, (int, float)) and not isinstance(first, bool):
            return _quad(items, temps, temp)
        return first

    p = walk(fits)
    p["temp"] = float(temp)
    return p
