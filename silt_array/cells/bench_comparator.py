"""Benches of the StrongARM comparator, on its schematic or its Magic-extracted netlist.

- transient(): decision time at +-1/2 LSB over input common modes, energy per decision (supply charge over
  one bit slot) and kickback onto the DAC nodes (inputs held only by C_DAC per side).
- input_cap(): small-signal capacitance per input in reset (the state while the DAC settles) and evaluation.
- offset_mc(): Monte Carlo offset with the kit's mismatch sections (setseed + mc_source per run, bisection),
  raw (trim code 0) and after the foreground calibration of the trim (the code with the smallest |offset|);
  comp_offset_sigma (the required 2 mV) is signed off on the raw sigma, the cell line offset_residual_sigma on
  the trimmed residual (the offset the calibrated converter sees).
- trim_sweep(): offset against trim code on nominal devices: polarity, step and range of the trim.
- noise(): transient noise. ngspice has no device noise in transient, so trnoise sources stand in for it:
    1. a noiseless evaluation at zero input gives the node voltages at two instants: t_int, mid-integration
       (x-node common mode VDD - DV_INT), where the input pair dominates, and t_reg, start of regeneration
       (latch-node common mode VDD - DV_REG), where the latch devices' noise enters;
    2. each device class is frozen at its instant's terminal voltages and .noise gives its gate-referred
       density (sqrt(S_id)/g_m) on the white floor (median over F_WHITE);
    3. trnoise sources with that density (per finger: density x W_class / W_finger) go in series with the
       inputs (input pair) and with the gates of the latch NMOS/PMOS fingers;
    4. the differential DC input steps through levels around the noiseless offset; the fraction of "1"
       decisions per level is fitted (maximum likelihood) with Phi((v - mu)/sigma): sigma is the noise.
  Limits: a gate-referred source is exact only while g_m stays at its snapshot value; the StrongARM's g_m
  changes through the evaluation (the tail current decays, the latch devices turn on), so the result is an
  estimate. Flicker noise is left out (a 1/f source over a ~ns evaluation acts as a slowly wandering offset,
  not as decision-to-decision noise); reset and tail devices are left out (off, or common mode, during
  the integration). ngspice 45 does not seed trnoise reproducibly (setseed, rndseed and .option seed
  were tried), so a rerun gives another sample: sigma comes with its standard error (binomial Fisher
  information of the probit fit). static_check() tests step 3's density-to-trnoise sizing against .noise on a fixed bias.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm

from ..sim import ngspice
from ..tech import Corner, Technology
from . import comparator as comp_cell

_HERE = Path(__file__).parent
PINS = tuple(comp_cell.PINS)          # the cell's pins, trim bits (trp<k>, trn<k>) at the end
TRIM = tuple(comp_cell.trim_pins())
SUBSTRATE_NAMES = ("VSUBS", "vsubs", "SUB", "0")
NODES = ("xp", "xn", "tail", "an", "ap")
F_WHITE = (1e8, 1e9)        # white-floor band of the gate-referred noise (Hz)
DV_INT = 0.2                # x-node drop that marks mid-integration (V)
DV_REG = 0.1                # latch-node drop that marks the start of regeneration (V)


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str      # "n" | "p"
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int
    role: str = ""


@dataclass
class Dut:
    """A netlist under test with simulator-safe nets: pins, the named internal nodes (NODES), n0, n1, ..."""
    cell: str
    lines: list[str]
    mos: list[Mos]

    @property
    def text(self) -> str:
        return f".subckt {self.cell} {' '.join(PINS)}\n" + "\n".join(self.lines) + f"\n.ends {self.cell}\n"


def _joined(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _param(tokens: list[str], key: str, default: float) -> float:
    for t in tokens:
        k, _, v = t.partition("=")
        if k.lower() == key:
            return float(v)
    return default


def _subckt(text: str, cell: str) -> tuple[list[str], list[list[str]]]:
    header, body, inside = [], [], False
    for ln in _joined(text):
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1] == cell:
            inside, header = True, t[2:]
        elif inside and t and t[0].lower().startswith(".ends"):
            return header, body
        elif inside and t and not t[0].startswith("*"):
            body.append(t)
    raise ValueError(f"no .subckt {cell} in netlist")


def _roles(mos: list[Mos]) -> tuple[dict[str, str], list[Mos]]:
    """Name the internal nodes from the topology and tag every device with its role."""
    def other(m: Mos, net: str) -> str:
        return m.s if m.d == net else m.d

    pair = [m for m in mos if m.kind == "n" and m.g in ("inp", "inn")]
    tails = {n for m in pair for n in (m.d, m.s)}
    shared = {n for n in tails if all(n in (m.d, m.s) for m in pair)}
    if len(pair) < 2 or len(shared) != 1:
        raise ValueError("no input pair with a common tail node found")
    tail = shared.pop()
    x = {m.g: other(m, tail) for m in pair}
    if len({x[m.g] for m in pair if m.g == "inp"}) != 1 or len({x[m.g] for m in pair if m.g == "inn"}) != 1:
        raise ValueError("input-pair fingers do not share their drains")
    names = {tail: "tail", x["inp"]: "xp", x["inn"]: "xn"}
    latn = [m for m in mos if m.kind == "n" and m.g not in ("inp", "inn", "clk", *TRIM)
            and {m.d, m.s} & {x["inp"], x["inn"]}]
    for m in latn:
        names[other(m, x["inp"] if x["inp"] in (m.d, m.s) else x["inn"])] = (
            "an" if x["inp"] in (m.d, m.s) else "ap")
    out = []
    for m in mos:
        nets = {m.d, m.s}
        if m in pair:
            role = "pair"
        elif m in latn:
            role = "latn"
        elif m.g in TRIM:
            if m.d != m.s or m.d not in (x["inp"], x["inn"]) or m.kind != "n":
                raise ValueError(f"trim device {m.name} is not a MOS capacitor on xp / xn")
            role = "trim"
        elif m.g == "clk":
            role = "tail" if m.kind == "n" else "reset"
        elif nets & {"outp", "outn"}:
            role = "buf"
        elif m.kind == "p":
            role = "latp"
        else:
            raise ValueError(f"device {m.name} fits no StrongARM role")
        out.append(Mos(**{**m.__dict__, "role": role}))
    missing = [n for n in NODES if n not in names.values()]
    if missing:
        raise ValueError(f"internal nodes not found: {missing}")
    return names, out


def load_dut(tech: Technology, spice: str, cell: str) -> Dut:
    """Parse `.subckt cell` (schematic or Magic-extracted); internal nodes get their StrongARM names."""
    header, body = _subckt(spice, cell)
    missing = [p for p in PINS if p not in header]
    if missing:
        raise ValueError(f"subckt {cell} lacks pins {missing} (has {header})")
    models = {tech.devices["nfet"]: "n", tech.devices["pfet"]: "p"}
    raw = []
    for t in body:
        if t[0][0].upper() == "X":
            mi = next(i for i, tok in enumerate(t) if tok.startswith("sky130_fd_pr__"))
            if t[mi] not in models:
                raise ValueError(f"unexpected device {t[mi]} in {cell}")
            nets = ["vss" if n in SUBSTRATE_NAMES else n for n in t[1:mi]]
            raw.append(Mos(t[0], models[t[mi]], *nets, _param(t, "w", 1.0), _param(t, "l", 1.0),
                           int(_param(t, "nf", 1))))
    names, mos = _roles(raw)
    names.update({p: p for p in PINS})
    names.update({s: "vss" for s in SUBSTRATE_NAMES})

    def net(n: str) -> str:
        if n not in names:
            names[n] = f"n{sum(v.startswith('n') and v[1:].isdigit() for v in names.values())}"
        return names[n]

    lines = []
    for t in body:
        kind = t[0][0].upper()
        if kind == "X":
            mi = next(i for i, tok in enumerate(t) if tok.startswith("sky130_fd_pr__"))
            lines.append(" ".join([t[0], *[net(n) for n in t[1:mi]], *t[mi:]]))
        elif kind in "CR":
            lines.append(" ".join([t[0], net(t[1]), net(t[2]), *t[3:]]))
        else:
            raise ValueError(f"unexpected element in {cell}: {' '.join(t)}")
    mos = [Mos(m.name, m.kind, net(m.d), net(m.g), net(m.s), net(m.b), m.w, m.l, m.nf, m.role) for m in mos]
    return Dut(cell, lines, mos)


def trnoise_amplitude(density_v2_hz: float, nt_s: float) -> float:
    """rms of trnoise's white samples (step NT) for a one-sided density S: S = 2 NA^2 NT."""
    return float(np.sqrt(density_v2_hz / (2.0 * nt_s)))


def with_gate_noise(dut: Dut, density: dict[str, float], nt_s: float, cell: str) -> str:
    """The DUT as subckt `cell` with a trnoise source in series with the gate of every device whose role has
    a density (V^2/Hz, for the whole device of one side): per finger, density x W_side / W_finger."""
    side_w: dict[tuple[str, str], float] = {}
    for m in dut.mos:
        side_w[(m.role, m.g)] = side_w.get((m.role, m.g), 0.0) + m.w
    lines = []
    for ln in dut.lines:
        t = ln.split()
        m = next((m for m in dut.mos if m.name == t[0]), None)
        if m is None or m.role not in density:
            lines.append(ln)
            continue
        gate = f"{m.name.lower()}_g"
        t[2] = gate
        na = trnoise_amplitude(density[m.role] * side_w[(m.role, m.g)] / m.w, nt_s)
        lines += [" ".join(t), f"VN{m.name} {m.g} {gate} dc 0 trnoise({na:.6g} {nt_s:.6g} 0 0)"]
    return f".subckt {cell} {' '.join(PINS)}\n" + "\n".join(lines) + f"\n.ends {cell}\n"


@dataclass(frozen=True)
class BenchSetup:
    vdd: float
    lsb: float                   # differential LSB (V)
    vcm: float = 0.6
    c_dac_f: float = 0.63e-12    # fine DAC capacitance per side
    t_slot_s: float = 80e-9      # one bit slot
    t_eval_s: float = 30e-9      # comparator clock high (evaluation) within the slot
    t0_s: float = 2e-9
    t_edge_s: float = 100e-12
    cms: tuple[float, ...] = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
    t_budget_s: float = 20e-9
    f_ac_hz: float = 1e6
    vrange: float = 0.02         # offset bisection interval +-(V, differential)
    nbis: int = 11
    t_bis_s: float = 15e-9       # evaluation simulated per bisection step
    nt_s: float = 40e-12         # trnoise step: white to 1/(2 NT) = 12.5 GHz
    n_levels: int = 9
    n_dec: int = 60              # decisions per level
    sigma_guess: float = 0.3e-3  # levels span +-2 sigma_guess around the noiseless offset (V, differential)
    t_eval_n_s: float = 10e-9    # noise bench: evaluation window
    t_per_n_s: float = 20e-9     # noise bench: clock period (10 ns reset: at ss/-40 C a 4 ns reset left
                                 # memory, decisions alternated)
    mc_runs: int = 30
    mc_seed: int = 1
    trim_code: int = 0           # trim code of every bench but the offset ones (comparator.trim_bits): the
                                 # nominal devices' offset is below half a step, calibration picks 0
    trim_probe: int = 16         # offset MC: code of the slope probe (sign of the raw offset)
    trim_walk: int = 6           # offset MC: most codes walked past the slope's prediction
    cm_check: tuple[float, ...] = ()   # offset MC: input common modes at which each sample's raw offset and
                                       # its offset at the code calibrated at vcm are measured again


def trim_sources(vdd: float, code: int = 0) -> str:
    """Voltage sources on the trim pins for signed trim code `code` (VTRP<k>, VTRN<k>: the names `alter` uses)."""
    return "\n".join(f"V{pn.upper()} {pn} 0 {lvl * vdd:g}" for pn, lvl in comp_cell.trim_bits(code).items())


def _fill(template: str, **kw) -> str:
    text = (_HERE / template).read_text()
    for k, v in kw.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise ValueError(f"{template}: unfilled placeholders {left}")
    return text


def _clock(s: BenchSetup, t_eval: float, t_per: float) -> dict:
    return {"VDD": s.vdd, "T0": s.t0_s, "TEDGE": s.t_edge_s, "TEVAL": t_eval - s.t_edge_s, "TPER": t_per}


def _fmt(v: float) -> str:
    return f"{v:g}"


# ---------------------------------------------------------------- decision time, energy, kickback
def transient(tech: Technology, s: BenchSetup, dut_path: Path, process: str, temps: list[float],
              workdir: Path, trim: str | None = None) -> dict[float, dict]:
    """{temp: {"by_cm": {cm: metrics}, ...}} for one model section; trim pins at s.trim_code unless `trim`
    gives their sources."""
    wd = Path(workdir) / f"tran_{process}"
    deck = _fill("comparator_tran.sp", LIB=tech.lib_line(process), DUT=dut_path, PINS=" ".join(PINS),
                 TRIM=trim if trim is not None else trim_sources(s.vdd, s.trim_code),
                 CELL=_cell_of(dut_path), VCM=s.vcm, CDAC=s.c_dac_f, VIN=s.lsb / 2,
                 TEMPS=" ".join(map(_fmt, temps)), CMS=" ".join(map(_fmt, s.cms)),
                 TSTEP=10e-12, TSTOP=s.t0_s + s.t_slot_s, TMAX=20e-12, **_clock(s, s.t_eval_s, 2 * s.t_slot_s))
    ngspice.run(deck, wd, "tran")
    out = {}
    for tc in temps:
        by_cm = {}
        for cm in s.cms:
            pos, neg = (_tran_metrics(s, np.loadtxt(wd / f"tran-{_fmt(tc)}-{_fmt(cm)}-{sg}.txt"), sg)
                        for sg in ("1", "-1"))
            by_cm[cm] = {"pos": pos, "neg": neg, "t_dec_s": max(pos["t_dec_s"], neg["t_dec_s"]),
                         "correct": pos["correct"] and neg["correct"]}
        out[tc] = {"by_cm": by_cm}
    return out


def _cell_of(dut_path: Path) -> str:
    m = re.search(r"^\.subckt\s+(\S+)", Path(dut_path).read_text(), re.M | re.I)
    return m.group(1)


def _cross(t: np.ndarray, v: np.ndarray, level: float, t_from: float) -> float:
    """First rising crossing of `level` after t_from (linear interpolation); inf when none."""
    k = np.nonzero((t[1:] >= t_from) & (v[:-1] < level) & (v[1:] >= level))[0]
    if not len(k):
        return float("inf")
    i = k[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def _tran_metrics(s: BenchSetup, a: np.ndarray, sign: str) -> dict:
    t, vp, vn, op, on, idd = a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7], a[:, 9]
    t_clk = s.t0_s + s.t_edge_s / 2
    tp, tn = _cross(t, op, s.vdd / 2, t_clk), _cross(t, on, s.vdd / 2, t_clk)
    want_p = sign == "1"
    t_dec = (tp if want_p else tn) - t_clk
    correct = (tp < tn) if want_p else (tn < tp)
    vd = vp - vn
    vd0 = float(np.interp(t_clk, t, vd))
    ev = (t >= t_clk) & (t <= s.t0_s + s.t_eval_s)
    at_dec = float(np.interp(min(t_clk + t_dec, t[-1]), t, vd)) - vd0 if np.isfinite(t_dec) else float("nan")
    dk = vd[ev] - vd0
    cm = (vp + vn) / 2
    q = -float(np.trapezoid(idd[t >= t_clk], t[t >= t_clk]))
    return {"t_dec_s": float(t_dec), "correct": bool(correct and np.isfinite(t_dec)),
            "kick_diff_at_dec_v": at_dec, "kick_diff_peak_v": float(dk[np.argmax(np.abs(dk))]),
            "kick_diff_end_v": float(vd[-1] - vd0),
            "kick_cm_peak_v": float((cm[ev] - cm[t <= t_clk][-1]).min()),
            "kick_cm_end_v": float(cm[-1] - cm[t <= t_clk][-1]),
            "energy_j": q * s.vdd}


# ---------------------------------------------------------------- input capacitance
def input_cap(tech: Technology, s: BenchSetup, dut_path: Path, process: str, temps: list[float],
              workdir: Path) -> dict[float, dict]:
    """{temp: {"reset": {inp, inn_x}, "eval": {...}}}: C seen at inp (F) and inp->inn coupling, per state."""
    res: dict[float, dict] = {tc: {} for tc in temps}
    for state, vclk, dv in (("reset", 0.0, 0.0), ("eval", s.vdd, s.lsb)):
        deck = _fill("comparator_ac.sp", LIB=tech.lib_line(process), DUT=dut_path, PINS=" ".join(PINS),
                     TRIM=trim_sources(s.vdd, s.trim_code),
                     CELL=_cell_of(dut_path), VDD=s.vdd, VCLK=vclk, VCMP=s.vcm + dv / 2, VCMN=s.vcm - dv / 2,
                     TEMPS=" ".join(map(_fmt, temps)), FAC=s.f_ac_hz)
        out = ngspice.run(deck, Path(workdir) / f"ac_{process}_{state}", "ac")
        for m in re.finditer(r"^CIN\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M):
            res[float(m.group(1))][state] = {"c_in_f": float(m.group(2)), "c_inp_inn_f": float(m.group(3))}
    return res


# ---------------------------------------------------------------- offset Monte Carlo, foreground trim
def _bisect(s: BenchSetup, var: str) -> str:
    """Control text: the differential input (V) at which the decision flips, by bisection, into `var`."""
    return f"""let lo = -{s.vrange}
let hi = {s.vrange}
let j = 0
while j < {s.nbis}
  let mid = (lo + hi) / 2
  let half = mid / 2
  alter vd dc = $&half
  tran {20e-12:g} {s.t0_s + s.t_bis_s:g} 0 {50e-12:g}
  let vo = v(outp) - v(outn)
  let last = vo[length(vo) - 1]
  if last > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let j = j + 1
end
let {var} = (lo + hi) / 2"""


def _set_code(s: BenchSetup, var: str) -> str:
    """Control text: drive the trim pins with the signed code in vector `var` (comparator.trim_bits)."""
    bits = comp_cell.TRIM_BITS
    out = [f"let tc_r = abs({var})", f"let tc_n = {var} gt 0", f"let tc_p = {var} lt 0"]
    for k in reversed(range(bits)):
        out += [f"let tc_b = floor(tc_r / {2 ** k})", f"let tc_r = tc_r - tc_b * {2 ** k}",
                f"let tc_v = tc_b * tc_p * {s.vdd:g}", f"alter vtrp{k} dc = $&tc_v",
                f"let tc_v = tc_b * tc_n * {s.vdd:g}", f"alter vtrn{k} dc = $&tc_v"]
    return "\n".join(out)


def _mc_run(s: BenchSetup, run: int, seed: int, temp: float) -> str:
    """One Monte Carlo sample and its foreground calibration (see offset_mc)."""
    cmax = 2 ** comp_cell.TRIM_BITS - 1
    return f"""setseed {seed}
mc_source
option temp={_fmt(temp)}
let code = 0
{_set_code(s, "code")}
{_bisect(s, "os0")}
let c1 = {s.trim_probe}
if os0 lt 0
  let c1 = -{s.trim_probe}
end
{_set_code(s, "c1")}
{_bisect(s, "os1")}
let slope = abs((os0 - os1) / c1)
let cc = floor(os0 / slope + 0.5)
if cc gt {cmax}
  let cc = {cmax}
end
if cc lt -{cmax}
  let cc = -{cmax}
end
{_set_code(s, "cc")}
{_bisect(s, "oc")}
let dir = 1
if oc lt 0
  let dir = -1
end
let cbest = cc
let obest = oc
let nwalk = 0
let go = 1
while go gt 0
  let cn = cc + dir
  if abs(cn) gt {cmax}
    let go = 0
  else
    {_set_code(s, "cn").replace(chr(10), chr(10) + "    ")}
    {_bisect(s, "on").replace(chr(10), chr(10) + "    ")}
    let nwalk = nwalk + 1
    if abs(on) lt abs(obest)
      let cbest = cn
      let obest = on
    end
    if (on * oc gt 0) & (nwalk lt {s.trim_walk})
      let cc = cn
      let oc = on
    else
      let go = 0
    end
  end
end
echo MC {run} {seed} $&os0 $&os1 $&slope $&cbest $&obest $&nwalk{''.join(_cm_check(s, run, v) for v in s.cm_check)}"""


def _cm_check(s: BenchSetup, run: int, vcm: float) -> str:
    """Control text: at input common mode `vcm`, the raw offset (code 0) and the offset at the calibrated code."""
    return f"""
alter vcm dc = {vcm:g}
let code = 0
{_set_code(s, "code")}
{_bisect(s, "rk")}
{_set_code(s, "cbest")}
{_bisect(s, "tk")}
echo CMCHK {run} {vcm:g} $&rk $&tk
alter vcm dc = {s.vcm:g}"""


def offset_mc(tech: Technology, s: BenchSetup, dut_path: Path, corner: Corner, workdir: Path) -> dict:
    """Raw and trimmed offsets (V, differential input at which the decision flips) of s.mc_runs mismatch
    samples (setseed mc_seed + k, mc_source: the same samples as before the trim existed, drawn now with the
    trim devices' own mismatch too).

    Per sample, the foreground calibration the trim is made for: (1) the raw offset os0 at code 0; (2) the
    offset at a probe code of the sign that lowers |os0| (+-trim_probe) gives this sample's step per code;
    (3) the code it predicts, round(os0 / step), clipped to the range, is measured; (4) codes are walked one
    at a time in the direction the measured offset asks for (the trim's polarity: a positive offset needs a
    higher code, comparator.trim_bits) until the offset changes sign (or the range ends, or trim_walk
    codes); (5) the walked code with the smallest |offset| is taken and its measured offset is the
    residual. On a monotone trim (5) is the code minimising |offset|; a wrong-polarity trim walks away from
    zero and its residual grows, which the cell line offset_residual_sigma then catches.
    With s.cm_check, each sample's raw offset and its offset at the code calibrated at vcm are measured again
    at those input common modes (the trim's shift per code grows with the common mode).
    Limits: the bisection resolution is 2 vrange / 2^nbis (20 uV); the calibration is noiseless (a hardware
    calibration deciding by the comparator's own noisy decisions adds about the noise sigma / sqrt(number of
    decisions averaged) and, deciding only on the sign, leaves the one-sided residual [0, step))."""
    runs = "\n".join(_mc_run(s, k, s.mc_seed + k, corner.temp_c) for k in range(s.mc_runs))
    deck = _fill("comparator_mc.sp", LIB=tech.lib_line(corner.process, mismatch=True), DUT=dut_path,
                 PINS=" ".join(PINS), CELL=_cell_of(dut_path), VCM=s.vcm, RUNS=runs,
                 TRIM=trim_sources(s.vdd, 0), **_clock(s, s.t_bis_s + 1e-9, 4 * s.t_bis_s))
    out = ngspice.run(deck, Path(workdir) / f"mc_{corner.name}", "mc", timeout=7200)
    rows = [[float(x) for x in m.groups()] for m in re.finditer(r"^MC\s+" + r"\s+".join([r"(\S+)"] * 8), out, re.M)]
    if len(rows) != s.mc_runs:
        raise ngspice.NgspiceError(f"offset MC {corner.name}: {len(rows)} of {s.mc_runs} runs reported")
    a = np.array(rows)
    raw, probe, step, code, trimmed = a[:, 2], a[:, 3], a[:, 4], a[:, 5].astype(int), a[:, 6]
    edge = s.vrange * (1 - 2.0 ** (1 - s.nbis))
    cmax = 2 ** comp_cell.TRIM_BITS - 1
    return {"offsets_v": trimmed.tolist(), "mean_v": float(trimmed.mean()), "sigma_v": float(trimmed.std(ddof=1)),
            "what": "trimmed residual: offset at the code the foreground calibration picks (offset_mc docstring)",
            "raw_offsets_v": raw.tolist(), "raw_mean_v": float(raw.mean()), "raw_sigma_v": float(raw.std(ddof=1)),
            "codes": code.tolist(), "step_v": step.tolist(), "probe_offsets_v": probe.tolist(),
            "walked": a[:, 7].astype(int).tolist(),
            "codes_at_limit": int(np.sum(np.abs(code) == cmax)),
            "range_v": float(np.median(step) * cmax), "range_sigmas": float(np.median(step) * cmax / raw.std(ddof=1)),
            "runs": int(len(a)), "seed": s.mc_seed, "clipped": int(np.sum(np.abs(raw) > edge)),
            "clipped_trimmed": int(np.sum(np.abs(trimmed) > edge)), "cm_check": _cm_check_result(out, s)}


def _cm_check_result(out: str, s: BenchSetup) -> dict:
    """{vcm: raw and trimmed (code calibrated at s.vcm) offsets and sigmas} from the CMCHK lines."""
    res: dict = {}
    for m in re.finditer(r"^CMCHK\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M):
        d = res.setdefault(m.group(2), {"raw_offsets_v": [], "trimmed_offsets_v": []})
        d["raw_offsets_v"].append(float(m.group(3)))
        d["trimmed_offsets_v"].append(float(m.group(4)))
    for d in res.values():
        for k in ("raw", "trimmed"):
            d[f"{k}_sigma_v"] = float(np.std(d[f"{k}_offsets_v"], ddof=1)) if len(d[f"{k}_offsets_v"]) > 1 else None
    if s.cm_check and len(res) != len(s.cm_check):
        raise ngspice.NgspiceError(f"offset MC: common-mode check reported {sorted(res)} of {s.cm_check}")
    return res


def trim_sweep(tech: Technology, s: BenchSetup, dut_path: Path, corner: Corner, workdir: Path,
               codes: tuple[int, ...] | None = None) -> dict:
    """Offset against trim code without mismatch (nominal devices): the trim's polarity, step and range at
    one corner. `codes` defaults to -max, -max/2, 0, +max/2, +max. Fits offset = a - step x code; a positive
    step is the polarity trim_bits() promises (a positive code lowers the offset)."""
    cmax = 2 ** comp_cell.TRIM_BITS - 1
    codes = tuple(codes or (-cmax, -(cmax + 1) // 2, 0, (cmax + 1) // 2, cmax))
    body = [f"option temp={_fmt(corner.temp_c)}"]
    for c in codes:
        body += [f"let code = {c}", _set_code(s, "code"), _bisect(s, "os"), f"echo SWEEP {c} $&os"]
    deck = _fill("comparator_mc.sp", LIB=tech.lib_line(corner.process), DUT=dut_path, PINS=" ".join(PINS),
                 CELL=_cell_of(dut_path), VCM=s.vcm, RUNS="\n".join(body), TRIM=trim_sources(s.vdd, 0),
                 **_clock(s, s.t_bis_s + 1e-9, 4 * s.t_bis_s))
    out = ngspice.run(deck, Path(workdir) / f"sweep_{corner.name}", "sweep")
    got = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^SWEEP\s+(\S+)\s+(\S+)", out, re.M)}
    if sorted(got) != sorted(codes):
        raise ngspice.NgspiceError(f"trim sweep {corner.name}: codes {sorted(got)} of {sorted(codes)}")
    c = np.array(sorted(got), float)
    o = np.array([got[int(x)] for x in c])
    slope, icpt = np.polyfit(c, o, 1)
    return {"codes": c.astype(int).tolist(), "offsets_v": o.tolist(), "step_v": float(-slope),
            "offset0_v": got[0], "range_lo_v": float(o[-1] - got[0]), "range_hi_v": float(o[0] - got[0]),
            "monotone": bool(np.all(np.diff(o) < 0)), "nonlinearity_v": float(np.max(np.abs(o - (icpt + slope * c))))}


def decision_trim_loaded(tech: Technology, s: BenchSetup, dut_path: Path, process: str, temps: list[float],
                         workdir: Path) -> dict[float, dict]:
    """transient() with every trim bit high on both sides: each node carries its whole bank, more than any
    code puts on either node (a code loads one node with at most 2^B - 1 units), with the offset symmetric;
    an upper bound on what the calibrated trim does to decision time and energy."""
    return transient(tech, s, dut_path, process, temps, Path(workdir) / "trim_loaded",
                     trim="\n".join(f"V{pn.upper()} {pn} 0 {s.vdd:g}" for pn in TRIM))


# ---------------------------------------------------------------- transient noise
def _snapshots(s: BenchSetup, a: np.ndarray) -> dict[str, dict[str, float]]:
    t = a[:, 0]
    v = {n: a[:, 2 * i + 1] for i, n in enumerate(NODES)}
    t_clk = s.t0_s + s.t_edge_s / 2

    def at(pair: tuple[str, str], drop: float) -> float:
        """When the pair's common mode has dropped `drop` below VDD."""
        tx = _cross(t, -(v[pair[0]] + v[pair[1]]) / 2, -(s.vdd - drop), t_clk)
        if not np.isfinite(tx):
            raise ValueError(f"noise snapshot: {pair} never drop {drop} V")
        return tx

    snaps = {}
    for name, tx in (("int", at(("xp", "xn"), DV_INT)), ("reg", at(("an", "ap"), DV_REG))):
        snaps[name] = {"t_s": tx - t_clk, **{n: float(np.interp(tx, t, v[n])) for n in NODES}}
    return snaps


def _device_line(tech: Technology, kind: str, w: float, l: float, nf: int, d: str, g: str, s_: str, b: str,
                 tag: str) -> str:
    return f"X{tag} {d} {g} {s_} {b} {tech.devices['nfet' if kind == 'n' else 'pfet']} W={w:g} L={l:g} nf={nf}"


def device_classes(dut: Dut) -> dict[str, Mos]:
    """One representative per noisy role (the side driven by inp / an), W = sum of that side's fingers."""
    pick = {"pair": lambda m: m.g == "inp", "latn": lambda m: "xp" in (m.d, m.s),
            "latp": lambda m: "an" in (m.d, m.s)}
    out = {}
    for role, sel in pick.items():
        fingers = [m for m in dut.mos if m.role == role and sel(m)]
        m = fingers[0]
        out[role] = Mos(m.name, m.kind, m.d, m.g, m.s, m.b, sum(f.w for f in fingers), m.l,
                        sum(f.nf for f in fingers), role)
    return out


def gate_noise_density(tech: Technology, classes: dict[str, Mos], snaps: dict, vdd: float, vcm: float,
                       corner: Corner, workdir: Path) -> dict[str, float]:
    """Gate-referred white density (V^2/Hz) of each class at its snapshot (pair: t_int, latch: t_reg)."""
    devs, cmds = [], []
    for k, (role, m) in enumerate(classes.items()):
        op = dict(snaps["int" if role == "pair" else "reg"], vdd=vdd, vss=0.0, inp=vcm)
        dv = lambda n: op[n]  # noqa: E731
        i = str(k)
        devs += [f"VG{i} g{i} 0 dc {dv(m.g):.6g} ac 1", f"VS{i} s{i} 0 {dv(m.s):.6g}",
                 f"VB{i} b{i} 0 {dv(m.b):.6g}", f"VD{i} ds{i} 0 {dv(m.d):.6g}", f"VSEN{i} ds{i} d{i} 0",
                 f"H{i} o{i} 0 VSEN{i} 1",
                 _device_line(tech, m.kind, m.w, m.l, m.nf, f"d{i}", f"g{i}", f"s{i}", f"b{i}", f"M{i}")]
        cmds += [f"noise v(o{i}) vg{i} lin 11 {F_WHITE[0]:g} {F_WHITE[1]:g}", "setplot previous",
                 f"wrdata dn-{role}.txt inoise_spectrum", "destroy all"]
    deck = _fill("comparator_devnoise.sp", LIB=tech.lib_line(corner.process), TEMP=_fmt(corner.temp_c),
                 DEVICES="\n".join(devs), NOISE="\n".join(cmds))
    wd = Path(workdir)
    ngspice.run(deck, wd, "devnoise")
    return {role: float(np.median(np.loadtxt(wd / f"dn-{role}.txt")[:, 1]) ** 2) for role in classes}


def _levels(s: BenchSetup, center: float) -> np.ndarray:
    return center + s.sigma_guess * np.linspace(-2.0, 2.0, s.n_levels)


def _stair(s: BenchSetup, levels: np.ndarray, sign: float) -> tuple[str, float]:
    """PWL of one input's half of the differential level: level i for decisions i*NDEC .. (i+1)*NDEC-1,
    stepping in the reset phase."""
    levels = sign * np.asarray(levels)
    pts = [(0.0, levels[0] / 2)]
    t_step = s.t_per_n_s * s.n_dec
    for i in range(1, len(levels)):
        te = s.t0_s + i * t_step - (s.t_per_n_s - s.t_eval_n_s) / 2
        pts += [(te, levels[i - 1] / 2), (te + s.t_edge_s, levels[i] / 2)]
    tstop = s.t0_s + len(levels) * t_step
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts), tstop


def fit_probit(v: np.ndarray, ones: np.ndarray, n: np.ndarray) -> tuple[float, float]:
    """Maximum-likelihood (mu, sigma) of P(1) = Phi((v - mu) / sigma) from `ones` of `n` decisions at v."""
    def nll(p):
        mu, ls = p
        pr = np.clip(norm.cdf((v - mu) / np.exp(ls)), 1e-12, 1 - 1e-12)
        return -np.sum(ones * np.log(pr) + (n - ones) * np.log(1 - pr))
    scale = max(np.ptp(v) / 4, 1e-6)
    r = minimize(nll, [float(np.mean(v)), np.log(scale)], method="Nelder-Mead",
                 options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 4000})
    return float(r.x[0]), float(np.exp(r.x[1]))


def nominal(tech: Technology, s: BenchSetup, dut: Dut, corner: Corner, workdir: Path) -> tuple[float, dict]:
    """Noiseless, no mismatch: the systematic offset (V, bisection) and the operating-point snapshots."""
    wd = Path(workdir)
    quiet = wd / "dut.spice"
    quiet.write_text(dut.text)
    nodes = " ".join(f"v(x1.{n})" for n in NODES)
    deck = _fill("comparator_snap.sp", LIB=tech.lib_line(corner.process), TEMP=_fmt(corner.temp_c), DUT=quiet,
                 TRIM=trim_sources(s.vdd, s.trim_code),
                 PINS=" ".join(PINS), CELL=dut.cell, VCM=s.vcm, NODES=nodes, VRANGE=s.vrange, NBIS=s.nbis + 3,
                 TSTEP=10e-12, TSTOP=s.t0_s + s.t_bis_s, TMAX=20e-12, **_clock(s, s.t_bis_s + 1e-9, 4 * s.t_bis_s))
    out = ngspice.run(deck, wd, "snap")
    return float(re.search(r"^OFFSET\s+(\S+)", out, re.M).group(1)), _snapshots(s, np.loadtxt(wd / "snap.txt"))


def lag1_correlation(dec: np.ndarray) -> float:
    """Correlation of consecutive decisions within a level, pooled over levels that are not all 0 or all 1:
    ~0 for independent decisions; negative when an incomplete reset makes the comparator alternate."""
    num = den = 0.0
    for row in dec.astype(float):
        if 0 < row.mean() < 1:
            d = row - row.mean()
            num += float(np.sum(d[1:] * d[:-1]))
            den += float(np.sum(d * d))
    return num / den if den else 0.0


def probit_se(v: np.ndarray, mu: float, sigma: float, n: np.ndarray) -> float:
    """Standard error of the fitted sigma from the binomial Fisher information of the probit model."""
    z = (v - mu) / sigma
    p = np.clip(norm.cdf(z), 1e-12, 1 - 1e-12)
    w = n * norm.pdf(z) ** 2 / (p * (1 - p)) / sigma ** 2
    info = np.array([[np.sum(w), np.sum(w * z)], [np.sum(w * z), np.sum(w * z * z)]])
    return float(np.sqrt(np.linalg.inv(info)[1, 1]))


def noise(tech: Technology, s: BenchSetup, dut: Dut, corner: Corner, workdir: Path) -> dict:
    """Input-referred noise sigma (V, differential) at one corner by the trnoise method (module docstring)."""
    # clock edges off the trnoise grid: coincident breakpoints stall ngspice ("timestep too small")
    s = replace(s, t0_s=s.t0_s + s.nt_s / 4)
    wd = Path(workdir) / f"noise_{corner.name}"
    wd.mkdir(parents=True, exist_ok=True)
    offset0, snaps = nominal(tech, s, dut, corner, wd)
    classes = device_classes(dut)
    dens = gate_noise_density(tech, classes, snaps, s.vdd, s.vcm, corner, wd)
    noisy = wd / "dut_noisy.spice"
    noisy.write_text(with_gate_noise(dut, {r: dens[r] for r in ("latn", "latp")}, s.nt_s, dut.cell))
    levels = _levels(s, offset0)
    stair_p, tstop = _stair(s, levels, 1.0)
    stair_n, _ = _stair(s, levels, -1.0)
    deck = _fill("comparator_trnoise.sp", LIB=tech.lib_line(corner.process), TEMP=_fmt(corner.temp_c),
                 TRIM=trim_sources(s.vdd, s.trim_code),
                 DUT=noisy, PINS=" ".join(PINS), CELL=dut.cell, VCM=s.vcm, STAIRP=stair_p, STAIRN=stair_n,
                 NAIN=f"{trnoise_amplitude(dens['pair'], s.nt_s):.6g}", NT=s.nt_s, TSTEP=0.25e-9, TSTOP=tstop,
                 **_clock(s, s.t_eval_n_s, s.t_per_n_s))
    ngspice.run(deck, wd, "trnoise", timeout=7200)
    a = np.loadtxt(wd / "trnoise.txt")
    n_all = len(levels) * s.n_dec
    ts = s.t0_s + np.arange(n_all) * s.t_per_n_s + s.t_eval_n_s - 0.5e-9
    vo = np.interp(ts, a[:, 0], a[:, 1]) - np.interp(ts, a[:, 0], a[:, 3])
    dec = (vo > 0).reshape(len(levels), s.n_dec)
    undecided = int(np.sum(np.abs(vo) < s.vdd / 2))
    ones = dec.sum(axis=1).astype(float)
    n = np.full(len(levels), float(s.n_dec))
    mu, sigma = fit_probit(levels, ones, n)
    return {"sigma_v": sigma, "sigma_se_v": probit_se(levels, mu, sigma, n), "mu_v": mu,
            "lag1_corr": lag1_correlation(dec), "offset_noiseless_v": offset0, "levels_v": levels.tolist(),
            "ones": ones.tolist(), "n_per_level": s.n_dec, "undecided": undecided, "snapshots": snaps,
            "density_v2_hz": dens, "density_nv_rthz": {k: float(np.sqrt(v) * 1e9) for k, v in dens.items()},
            "nt_s": s.nt_s}


# ---------------------------------------------------------------- static check of the trnoise sizing
@dataclass(frozen=True)
class StaticCase:
    """A biased MOS (gate bias VG, drain load: noiseless conductance GL to VB, capacitance CL)."""
    kind: str = "n"
    w: float = 4.0
    l: float = 0.5
    nf: int = 1
    vg: float = 0.6
    vb: float = 0.6
    gl: float = 1e-4
    cl: float = 100e-15
    f_lo: float = 1e6
    f_hi: float = 1e11
    nt: float = 20e-12
    t_stop: float = 4e-6
    t_skip: float = 0.1e-6


def static_check(tech: Technology, process: str, temp_c: float, case: StaticCase, workdir: Path) -> dict:
    """Output rms from .noise (integrated over [f_lo, f_hi]) against the transient rms with one trnoise
    source at the gate sized by this module's method (white floor of the gate-referred .noise density)."""
    dev = _device_line(tech, case.kind, case.w, case.l, case.nf, "d", "g", "0", "0", "M1")
    wd = Path(workdir)
    dens = gate_noise_density(tech, {"dev": Mos("M1", case.kind, "dp", "g", "0", "0", case.w, case.l, case.nf, "dev")},
                              {"reg": {"g": case.vg, "dp": case.vb, "0": 0.0}}, 0.0, 0.0,
                              Corner(process, temp_c), wd)["dev"]
    na = trnoise_amplitude(dens, case.nt)
    deck = "\n".join([
        "* static check: .noise output rms vs trnoise-driven transient rms", tech.lib_line(process),
        f".temp {temp_c:g}", f"VG g0 0 dc {case.vg:g} ac 1", f"VN g g0 dc 0 trnoise({na:.6g} {case.nt:g} 0 0)",
        f"VB vb 0 {case.vb:g}", dev, f"GL d vb d vb {case.gl:g}", f"CL d 0 {case.cl:g}", ".control",
        f"noise v(d) vg dec 20 {case.f_lo:g} {case.f_hi:g}", "print onoise_total", "destroy all",
        f"tran {case.nt:g} {case.t_stop:g} {case.t_skip:g} {case.nt:g}",
        "let vd = v(d) - mean(v(d))", "let trn_rms = sqrt(mean(vd * vd))", "print trn_rms", ".endc", ".end", ""])
    v = ngspice.values(ngspice.run(deck, wd, "static"))
    return {"density_v2_hz": dens, "noise_rms_v": v["onoise_total"], "trnoise_rms_v": v["trn_rms"],
            "ratio": v["trn_rms"] / v["onoise_total"]}
