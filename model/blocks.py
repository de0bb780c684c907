"""Block runs of the Gwadder model: plain ngspice decks that this module writes and runs.

Every deck includes the kit header and the cell netlist that signoff hands a command bench
($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the corner's models, the splitter as drawn and extracted, the
other cells as schematics), is written to the run folder ($SIGNOFF_DIR) and runs in one ngspice
thread (the run's .spiceinit, found through SPICE_USERINIT_DIR, sets num_threads=1). A deck that
fails, or a figure that is missing, raises BlockError: the bench then exits non-zero.

The decks (their parameters feed model/gwadder_model.py, fitted by model/fit.py):

  ladder   master and trim_res at DC: all 32 codes with SRCH low and high (the fine code at 111, its
           value through the search), then the fine code 0..7 at code 16, SRCH low, at each
           temperature asked (`option temp`: one deck repeats the block runs at 0, 35 and 70 C).
           Per point: I_m (the trim resistor's current, XR0), V(VR), V(VCP).
           Then the readouts: master, trim_res and the splitter as wired in top/gwadder.spice, SRCH
           low, at codes 0, 8, 16, 24 and 31: I_m, MP3's copy I_OUT (a 0 V source from IOUT to the
           splitter's IN) and each readout's current I_ro,k. The readouts sit inside the drawn
           splitter, whose extracted devices cannot be probed (tool notes): each I_ro,k is read through
           the core's own copy of it (design-review R29: drawn beside the readout, finger for finger
           alike; one unit on taps 1-6, eight on 7-12), its drain port C_k held at V(T_k) by a unity
           VCVS, so it carries the readout's current at the readout's own bias.
           The output cells stay out: with them every operating point needs gmin stepping (~8 s a
           point); they only load T_k with gates, which DC does not see.
  ramp     the ramp cell alone (cells/ramp.spice) with the comparator on OUT as in the top, fed by
           an ideal readout: a current i_ro into a readout-sized diode on T3; VCP from the ladder
           deck. EN high, RST released at 1 us, one ramp: the slope over 0.1-0.7 V, the copy's
           current XMR there, and the pedestal (the ramp's line extrapolated to the release).
  noise    the top (benches/fixture.sp and benches/dcdrive.sp: every tap loaded) at one code: its
           operating point gives every tap's output-device current over its copy ratio kout, I_k (the
           tap ratios), then .noise of v(VBPk) from 10 Hz to 100 kHz with the default solver (no
           KLU); every device's contribution is kept and grouped by block in model/fit.py.
  ramp_top the whole top (as the noise deck) at one code, SRCH low, from its DC operating point:
           one ramp of the calibration cell, its slope over 0.1-0.7 V (the model bench's transistor
           figure; the loop with the logic is the cal bench's, and runs there only).
"""
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Output cells as in top/gwadder.spice: (cell, next stage, output device model) for taps 1..12.
OUTCELLS = ([("outcell", "nextstage", "pfet_01v8_lvt")] * 3
            + [("outcell_mid", "nextstage_mid", "pfet_01v8_lvt")] * 3
            + [("outcell_low", "nextstage_low", "pfet_01v8")] * 6)
TAPS = range(1, 13)
# The replica that reads a readout of the extracted splitter: the readout's own size (W 30 x L 6, as
# layout/splitter.py draws it), so at the readout's V_GS and V_DS it carries the readout's current.
READOUT = "sky130_fd_pr__nfet_01v8 w=30 l=6 as=8.7 ad=8.7 ps=60.58 pd=60.58"
# Units of each readout's copy in the splitter core (cells/splitter.spice XCk): 1 on taps 1-6, 8 on 7-12.
COPIES = {k: 1 if k <= 6 else 8 for k in TAPS}


class BlockError(RuntimeError):
    """A block run that failed or left a figure unmeasured."""


class Env:
    """What signoff gives a command bench: header, netlist, run folder, corner."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BlockError(f"not run by signoff: {missing} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path} is missing")
        self.dir.mkdir(parents=True, exist_ok=True)

    def prologue(self, title):
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n")


def run_deck(env, name, text, timeout=1800):
    """Writes DIR/NAME.sp, runs ngspice on it in DIR, returns (log text, wall seconds)."""
    deck = env.dir / f"{name}.sp"
    deck.write_text(text)
    log = env.dir / f"{name}.log"
    start = time.perf_counter()
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=env.dir, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    seconds = time.perf_counter() - start
    body = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise BlockError(f"ngspice failed on {deck} (exit {proc.returncode}); see {log}")
    for line in body.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "no such vector" in line:
            raise BlockError(f"ngspice error in {deck}: {line.strip()} (see {log})")
    return body, seconds


def _code_lines(code_var):
    """ngspice control lines that set vb4..vb0 from the variable CODE_VAR (0..31)."""
    out = []
    for bit in range(4, -1, -1):
        out.append(f"let vb = vhi * (floor({code_var} / {2**bit}) - 2 * floor({code_var} / {2**(bit+1)}))")
        out.append(f"alter vb{bit} dc = $&vb")
    return "\n".join(out)


def ladder_deck(env, temps):
    """The ladder block run: a DC sweep of the code (0..31) inside one of SRCH (low, high) at each
    temperature of TEMPS. The bits come from the swept source vcode through behavioural sources
    (bit k of the code, 0 or VDD). IOUT drives a fixed 1.0 V (about V(IN)): I_m does not depend on
    MP3's load."""
    lines = [env.prologue("Gwadder model block run: master and trim_res at all 32 codes"),
             "vdd vdd 0 {vdd}", "vpd pd 0 0", "vsrch srch 0 0", "vcode code 0 0", "vio iout 0 1.0",
             "vfine fine 0 7"]
    for b in range(4, -1, -1):
        lines.append(f"bb{b} b{b} 0 v = {{vdd}} * (floor(floor(v(code) + 0.5) / {2**b})"
                     f" - 2 * floor(floor(v(code) + 0.5) / {2**(b+1)}))")
    for b in range(2, -1, -1):
        lines.append(f"bf{b} f{b} 0 v = {{vdd}} * (floor(floor(v(fine) + 0.5) / {2**b})"
                     f" - 2 * floor(floor(v(fine) + 0.5) / {2**(b+1)}))")
    lines += ["xmaster vdd 0 pd vr vn vk vpg vpg iout vcp master",
              "xtrim vr 0 b4 b3 b2 b1 b0 f2 f1 f0 srch vdd trim_res",
              ".nodeset v(vn)=0.45 v(vr)=0.09"]
    probes = ["@r.xtrim.xr0.rbody[i]", "v(vr)", "v(vcp)"]
    ctl = [".control",
           "* reltol 1e-6: a default operating point leaves ~0.1% of I_m, ~0.04 LSB on a step",
           "option reltol=1e-6 abstol=1e-15 vntol=1e-9",
           "save " + " ".join(probes),
           "set wr_singlescale", "set wr_vecnames"]
    for temp in temps:
        ctl += [f"option temp={temp}",
                f"dc vcode 0 31 1 vsrch 0 {env.vdd} {env.vdd}",
                f"wrdata ladder_{temp:g}.txt " + " ".join(probes),
                "* the fine code (tracking's, issue 16) from 0 to 7 at code 16, SRCH low",
                "alter vcode dc = 16", "dc vfine 0 7 1", "alter vcode dc = 0",
                f"wrdata fine_{temp:g}.txt " + " ".join(probes)]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


READOUT_CODES = (0, 8, 16, 24, 31)


def readout_deck(env, temps):
    """The readout block run: master, trim_res and the splitter with readout replicas, SRCH low, at
    the codes READOUT_CODES (each an operating point: the drawn splitter makes a DC sweep fall back
    on gmin stepping at every point)."""
    lines = [env.prologue("Gwadder model block run: the splitter's readouts fed by the master"),
             "vdd vdd 0 {vdd}", "vpd pd 0 0", "vsrch srch 0 0"]
    lines += [f"vb{b} b{b} 0 0" for b in range(4, -1, -1)]
    lines += [f"vf{b} f{b} 0 {{vdd}}" for b in range(2, -1, -1)]
    lines += ["xmaster vdd 0 pd vr vn vk vpg vpg iout vcp master",
              "xtrim vr 0 b4 b3 b2 b1 b0 f2 f1 f0 srch vdd trim_res",
              "* MP3's copy into the splitter, through an ammeter",
              "vio iout in 0",
              "xsplit vdd 0 in 0 " + " ".join(f"t{k}" for k in TAPS) + " "
              + " ".join(f"c{k}" for k in TAPS) + " cr "
              + " ".join(f"cs{k}" for k in TAPS) + " " + " ".join(f"cp{k}" for k in range(1, 7))
              + " splitter",
              "* the current outputs' copies (cs1..cs12, cp1..cp6) open: they carry nothing",
              "* the ramp's copy takes its current from VDD, apart from IN",
              "vcr vdd cr 0"]
    for k in TAPS:
        lines.append(f"* tap {k}'s readout through the core's own copy (drawn beside it, {COPIES[k]} unit(s)):"
                     f" its drain held at V(T{k})")
        lines.append(f"eq{k} c{k} 0 t{k} 0 1")
    lines.append(".nodeset v(vn)=0.45 v(vr)=0.09")
    probes = ["@r.xtrim.xr0.rbody[i]", "i(vio)"] + [f"eq{k}#branch / {COPIES[k]}" for k in TAPS]
    ctl = [".control", "option reltol=1e-6 abstol=1e-15 vntol=1e-9",
           "save " + " ".join(probes), f"let vhi = {env.vdd}"]
    for temp in temps:
        ctl.append(f"option temp={temp}")
        for code in READOUT_CODES:
            ctl += [f"let code = {code}", _code_lines("code"), "op",
                    f"let row = vector({len(probes)})"]
            ctl += [f"let row[{i}] = {probe}" for i, probe in enumerate(probes)]
            ctl += [f"echo \"row {temp:g} {code} $&row\"", "setplot const"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def run_ladder(env, temps, name="ladder"):
    """Returns {temp: {"im": [2][32], "vr": .., "vcp": .. (index [srch][code]), "fine_im",
    "fine_vr" ([8]: the fine code 0..7 at code 16, SRCH low),
    "ro_codes": [..], "ro_im": [..], "ro_iout": [..], "iro": [[12] per code]}} and the wall time
    of the two ngspice runs."""
    _, seconds = run_deck(env, name, ladder_deck(env, temps))
    log, seconds_ro = run_deck(env, name + "_ro", readout_deck(env, temps))
    data = {}
    for temp in temps:
        path = env.dir / f"ladder_{temp:g}.txt"
        if not path.exists():
            raise BlockError(f"{name}: no sweep at {temp} C")
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
        if len(rows) != 64 or any(len(r) != 4 for r in rows):
            raise BlockError(f"{name}: the sweep at {temp} C left points unmeasured ({path})")
        d = {key: [[None] * 32 for _ in range(2)] for key in ("im", "vr", "vcp")}
        for i, row in enumerate(rows):
            srch, code = divmod(i, 32)
            vals = [float(v) for v in row]
            if int(round(vals[0])) != code:
                raise BlockError(f"{name}: unexpected sweep order in {path}")
            d["im"][srch][code] = abs(vals[1])
            d["vr"][srch][code] = vals[2]
            d["vcp"][srch][code] = vals[3]
        # The kick-start does nothing at DC (architecture.md, Start-up): every point must run.
        if min(min(s) for s in d["im"]) < 5e-6:
            raise BlockError(f"{name}: I_m below 5 uA at {temp} C (zero-current state)")
        path = env.dir / f"fine_{temp:g}.txt"
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()] \
            if path.exists() else []
        if len(rows) != 8 or any(len(r) != 4 for r in rows):
            raise BlockError(f"{name}: the fine sweep at {temp} C left points unmeasured ({path})")
        d["fine_im"] = [abs(float(r[1])) for r in rows]
        d["fine_vr"] = [float(r[2]) for r in rows]
        if min(d["fine_im"]) < 5e-6:
            raise BlockError(f"{name}: I_m below 5 uA in the fine sweep at {temp} C")
        d.update({"ro_codes": [], "ro_im": [], "ro_iout": [], "iro": []})
        data[float(temp)] = d
    for line in log.splitlines():
        line = line.strip().strip('"')
        if not line.startswith("row "):
            continue
        parts = line.split()
        d = data.get(float(parts[1]))
        vals = [abs(float(v)) for v in parts[3:]]
        if d is None or len(vals) != 2 + len(TAPS):
            raise BlockError(f"{name}_ro: unreadable line '{line}'")
        if vals[0] < 5e-6:
            raise BlockError(f"{name}_ro: I_m below 5 uA at code {parts[2]} (zero-current state)")
        d["ro_codes"].append(int(parts[2]))
        d["ro_im"].append(vals[0])
        d["ro_iout"].append(vals[1])
        d["iro"].append(vals[2:])
    for temp, d in data.items():
        if len(d["ro_codes"]) != len(READOUT_CODES):
            raise BlockError(f"{name}_ro: readouts unmeasured at {temp} C")
    return data, seconds + seconds_ro


def ramp_deck(env, temp, i_ro, vcp_drop):
    return f"""{env.prologue("Gwadder model block run: the ramp cell with an ideal tap-3 readout")}
* the tap-3 readout, ideal: i_ro into a readout-sized diode on T3
vddr vddr 0 {{vdd}}
vi3 vddr t3a 0
i3 t3a t3 {i_ro:.6e}
xr3 t3 t3 0 0 {READOUT}
vdd vdd 0 {{vdd}}
vcp vcp 0 {{vdd - {vcp_drop:.6f}}}
ven en 0 {{vdd}}
vrst rst 0 pwl(0 {{vdd}} 1u {{vdd}} 1.001u 0)
* the ramp's copy of the readout (drawn in the splitter core in the top, XCR): the readout's size
xrc cr t3 0 0 {READOUT}
xdut vdd 0 t3 cr vcp rst en out ramp
* OUT loaded by the comparator as in the top; one strobe sets its latch, then CLK stays low
xcomp vddc 0 out vref clkc cmp comparator
vclkc clkc 0 pwl(0 0 0.2u 0 0.201u {{vdd}} 0.4u {{vdd}} 0.401u 0)
vddc vddc 0 {{vdd}}
vref vref 0 0.8
.control
option temp={temp}
save v(out) i(vi3) @m.xdut.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 10u 0 10n
let icopy = abs(@m.xdut.xmr.msky130_fd_pr__pfet_01v8_lvt[id])
let t1 = -1
let t7 = -1
let ic = -1
let ir = -1
meas tran t1 when v(out)=0.1 rise=1
meas tran t7 when v(out)=0.7 rise=1
if t1 > 1u
  if t7 > t1
    meas tran ic avg icopy from=$&t1 to=$&t7
    meas tran ir avg i(vi3) from=$&t1 to=$&t7
    let slope = 0.6 / (t7 - t1)
    let ped = 0.1 - slope * (t1 - 1.0005u)
    echo "ramp $&slope $&ped $&ic $&ir"
  end
end
.endc
.end
"""


def run_ramp(env, temp, i_ro, vcp_drop, name=None):
    """Returns (slope V/s, pedestal V, copy current A, readout current A)."""
    name = name or f"ramp_{temp:g}"
    log, seconds = run_deck(env, name, ramp_deck(env, temp, i_ro, vcp_drop))
    for line in log.splitlines():
        line = line.strip().strip('"')
        if line.startswith("ramp "):
            slope, ped, icopy, iro = (float(v) for v in line.split()[1:5])
            if slope <= 0 or icopy <= 0:
                break
            return slope, ped, abs(icopy), abs(iro)
    raise BlockError(f"{name}: the ramp did not cross 0.1 and 0.7 V (see {env.dir / name}.log)")


def _top_lines():
    """top/gwadder.spice, benches/loads.sp, fixture.sp without their includes of cells."""
    out = []
    for rel in ("top/gwadder.spice", "benches/loads.sp", "benches/fixture.sp"):
        for line in (ROOT / rel).read_text().splitlines():
            if line.lower().startswith(".include"):
                continue
            out.append(line)
    return out


def noise_deck(env, temp, code, taps):
    lines = [env.prologue("Gwadder model block run: tap noise at one code")]
    lines += _top_lines()
    for rel in ("dcdrive.sp", "readers.sp"):
        lines += (ROOT / "benches" / rel).read_text().splitlines()
    ctl = [".control", f"option temp={temp}", f"let vhi = {env.vdd}", f"let code = {code}",
           _code_lines("code"), "alter vrst dc = $&vhi", "op",
           "let im = abs(@r.xdut.xtrim.xr0.rbody[i])", "echo \"im $&im\"", "set filetype=ascii"]
    for k in TAPS:
        mo = OUTCELLS[k - 1][2]
        # per column unit at the output device's bias: tap k's reader (benches/readers.sp; the drawn
        # output cell's devices cannot be probed)
        ctl += [f"let gm{k} = abs(@m.xrd{k}.xr.xm.msky130_fd_pr__{mo}[gm])",
                f"let id{k} = abs(@m.xrd{k}.xr.xm.msky130_fd_pr__{mo}[id])",
                f"echo \"tap {k} $&gm{k} $&id{k}\""]
    for k in taps:
        # destroy all after each: the next .noise makes noise1 and noise2 again (otherwise noise3,
        # noise4, ... and noise1 would still be the first tap's)
        ctl += [f"noise v(vbp{k}) vref dec 10 10 100k 1",
                f"write noise_tap{k}.raw noise1.all", "destroy all"]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def read_ascii_raw(path):
    """Vectors of an ngspice ascii raw file (one plot): {name: [values]}."""
    text = Path(path).read_text().splitlines()
    names, i, nvars, npts = [], 0, 0, 0
    while i < len(text):
        line = text[i]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for j in range(nvars):
                names.append(text[i + 1 + j].split()[1])
            i += nvars
        elif line.startswith("Values:"):
            i += 1
            break
        i += 1
    values = [[] for _ in names]
    tokens = " ".join(text[i:]).split()
    pos = 0
    for _ in range(npts):
        pos += 1  # the point's index
        for j in range(nvars):
            tok = tokens[pos]
            values[j].append(float(tok.split(",")[0]))
            pos += 1
    if not names or any(len(v) != npts for v in values):
        raise BlockError(f"{path}: unreadable raw file")
    return dict(zip(names, values))


def run_noise(env, temp, code, taps, name=None):
    """Returns {"im": I_m, "taps": {k: {"gm":, "id":, "vectors": {name: [..]}}}}."""
    name = name or f"noise_{temp:g}"
    log, _ = run_deck(env, name, noise_deck(env, temp, code, taps))
    out = {"im": None, "taps": {}}
    for line in log.splitlines():
        line = line.strip().strip('"')
        if line.startswith("im "):
            out["im"] = float(line.split()[1])
        elif line.startswith("tap "):
            _, k, gm, idv = line.split()
            out["taps"][int(k)] = {"gm": float(gm), "id": float(idv)}
    if out["im"] is None or out["im"] < 5e-6:
        raise BlockError(f"{name}: the master is not running (I_m < 5 uA or unread)")
    for k in taps:
        raw = env.dir / f"noise_tap{k}.raw"
        if k not in out["taps"] or not raw.exists():
            raise BlockError(f"{name}: no noise of tap {k}")
        out["taps"][k]["vectors"] = read_ascii_raw(raw)
        raw.rename(env.dir / f"{name}_tap{k}.raw")
    return out


def ramp_top_deck(env, code):
    """The whole top at one code, SRCH low (the verify ramp's conditions), from its DC operating point.

    benches/fixture.sp and benches/dcdrive.sp as the noise deck (every tap and current output loaded,
    the nodesets on the master's running branch), with the code's bits, EN high and RST high at DC;
    RST falls at 2 us (the ramp's release) and the run ends 10 us later. The slope over 0.1-0.7 V is
    read as cal.sp reads its verify ramp. No search and no logic: the model bench compares the model's
    slope with the transistors' at one code, and the logic's loop is the cal bench's (its rows
    slope_trimmed and cal_cycles); a second run of that loop here ran cal's simulation twice.
    """
    lines = [env.prologue("Gwadder model bench: the top's ramp at one code, SRCH low")]
    lines += _top_lines()
    found = {"vrst": 0, "ven": 0}
    for line in (ROOT / "benches" / "dcdrive.sp").read_text().splitlines():
        if line.startswith("vrst "):
            line = f"vrst rst 0 pwl(0 {env.vdd} 2u {env.vdd} 2.001u 0)"
            found["vrst"] += 1
        elif line.startswith("ven "):
            line = f"ven en 0 {env.vdd}"
            found["ven"] += 1
        lines.append(line)
    if set(found.values()) != {1}:
        raise BlockError(f"benches/dcdrive.sp: not found once: {found}")
    ctl = [".control", f"option temp={env.temp}", f"let vhi = {env.vdd}", f"let code = {code}",
           _code_lines("code"), "save vramp xdut.vramp @r.xdut.xtrim.xr0.rbody[i]",
           "tran 10n 12u 0 50n",
           "let im = abs(@r.xdut.xtrim.xr0.rbody[i])",
           "let im_ua = im[length(im) - 1] * 1e6", "echo \"ramp_im_ua $&im_ua\"",
           "let tv1 = -1", "let tv2 = -1",
           "meas tran tv1 when v(xdut.vramp)=0.1 rise=1 from=2u",
           "meas tran tv2 when v(xdut.vramp)=0.7 rise=1 from=2u",
           "echo \"ramp_times $&tv1 $&tv2\"", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def run_ramp_top(env, code):
    """The transistors' slope error (%) at CODE, SRCH low, from ramp_top_deck; (error, seconds)."""
    log, seconds = run_deck(env, "ramp_top", ramp_top_deck(env, code))
    im = times = None
    for line in log.splitlines():
        parts = line.strip().strip('"').split()
        if parts[:1] == ["ramp_im_ua"]:
            im = float(parts[1])
        elif parts[:1] == ["ramp_times"]:
            times = [float(v) for v in parts[1:3]]
    if im is None or im < 5:
        raise BlockError(f"ramp_top: the master is not running (I_m {im} uA)")
    if times is None or not 2e-6 < times[0] < times[1] < 11e-6:
        raise BlockError(f"ramp_top: the ramp was not measured ({times}; see {env.dir / 'ramp_top.log'})")
    return 100.0 * (0.6 / (times[1] - times[0]) / 1e5 - 1.0), seconds
