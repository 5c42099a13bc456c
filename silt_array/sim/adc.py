"""The whole-ADC ngspice deck: two bootstrapped sampling switches (inputs onto P / N), the hybrid DAC with
its switch cells, the StrongARM comparator (outp into the controller through adc_bridge), and the SAR
controller as XSPICE gates with liberty delays (silt_array.sar.spice) driving the DAC's control ports
through transistor-level output buffers. References and supplies are test-bench sources, one per block so
their currents can be measured.

Clocking (silt_array.sar.clocking): samp high for t_sample (track), then n bit slots; the controller
latches on clk rising. The comparator clock (high = evaluate) rises at the strobe, t_bit - t_high before
each latch edge, and falls t_hold after it: the decision is held until the controller's flip-flop has
taken it (clock-to-Q ~2 ns at ss), then the comparator resets while the DAC settles. All bench edges are
shifted by nt/4 off the trnoise grid (coincident breakpoints stall ngspice, see bench_comparator.noise).
Integration: gear, default reltol (1e-3); against reltol 1e-4 the comparator-input residues moved < 0.08 mV
(0.035 LSB) for 1.8x less CPU (two conversions, tt 27 C, extracted DAC).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells.bench_comparator import trnoise_amplitude
from ..cells.comparator import trim_tie
from ..sar.clocking import Clocking
from ..sar.elaborate import Netlist
from ..sar.spice import _driver_subckt, dnode, xspice
from ..sar.cells import Timing
from ..tech import Technology
from .netlist import Subckt, text

# supply / reference sources whose currents make the power figure: name -> (node, what)
SUPPLIES = {"vdd_dac": "DAC switch cells", "vdd_cmp": "comparator", "vdd_sw": "sampling switches",
            "vdd_drv": "controller output buffers and clock buffers", "vrefh": "V_REF,MSB (CS precharge)",
            "vrefl": "V_REF,LSB (MCS)", "vcm": "V_CM (MCS)"}


@dataclass(frozen=True)
class Levels:
    vdd: float
    vref_msb: float
    vref_lsb: float
    vcm: float
    vin_cm: float      # input common mode


@dataclass(frozen=True)
class Noise:
    """Comparator trnoise: the noisy comparator subckt (latch devices) and the input-pair amplitude."""
    comparator: str    # subckt text (bench_comparator.with_gate_noise)
    density_pair: float  # V^2/Hz at each input
    nt_s: float


def control_map(x: int, y: int) -> dict[str, str]:
    """DAC port -> controller output. DAC groups are indexed MSB first, the controller's LSB first; the
    DAC has one SAMP port for all CS groups: it follows the MSB group's idle output, the first to open."""
    m = {"SAMP": f"cs_samp[{x - 2}]"}
    for k in range(x - 1):
        j = x - 2 - k
        m[f"PAR{k}"], m[f"ANTI{k}"] = f"cs_par[{j}]", f"cs_anti[{j}]"
    for k in range(y - 1):
        j = y - 2 - k
        for s in "PN":
            m[f"{s}REF{k}"] = f"mcs_{s.lower()}_ref[{j}]"
            m[f"{s}GND{k}"] = f"mcs_{s.lower()}_gnd[{j}]"
            m[f"{s}CM{k}"] = f"mcs_vcm[{j}]"
    return m


def _gate(control: str) -> str:
    return "g_" + control.replace("[", "_").replace("]", "")


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.7e} {v:.7g}" for t, v in points) + ")"


def _pulses(highs: list[tuple[float, float]], v: float, tr: float, t0: float = 0.0) -> str:
    """Square wave high over each (start, end) interval, low elsewhere."""
    pts = [(0.0, 0.0)]
    for a, b in highs:
        pts += [(t0 + a, 0.0), (t0 + a + tr, v), (t0 + b, v), (t0 + b + tr, 0.0)]
    return _pwl(pts)


@dataclass(frozen=True)
class Schedule:
    """Bench waveforms of `conversions` back-to-back conversions."""
    ck: Clocking
    n: int
    conversions: int
    t_hold: float
    shift: float
    t_step: float = 1e-9    # ngspice tstep (also its largest step); edges and trnoise set finer steps

    def strobes(self, c: int) -> list[float]:
        """Comparator strobe instants of conversion c (P - N is read here, 1 ps before the edge)."""
        ck = self.ck
        return [self.shift + ck.latch(self.n, c, i) - (ck.t_bit - ck.t_high) - 1e-12 for i in range(self.n)]

    @property
    def t_conv(self) -> float:
        return self.ck.t_conv(self.n)

    @property
    def t_stop(self) -> float:
        return self.conversions * self.t_conv + self.ck.t_sample / 2

    def samp(self) -> list[tuple[float, float]]:
        tc = self.t_conv
        return [(c * tc, c * tc + self.ck.t_sample) for c in range(self.conversions)] + \
               [(self.conversions * tc, self.t_stop + 1e-9)]

    def clk(self) -> list[tuple[float, float]]:
        ck = self.ck
        return [(ck.latch(self.n, c, i), ck.latch(self.n, c, i) + ck.t_high)
                for c in range(self.conversions) for i in range(self.n)]

    def comp_clk(self) -> list[tuple[float, float]]:
        ck = self.ck
        return [(ck.latch(self.n, c, i) - (ck.t_bit - ck.t_high), ck.latch(self.n, c, i) + self.t_hold)
                for c in range(self.conversions) for i in range(self.n)]

    def t_read(self, c: int) -> float:
        """When conversion c's code is read: just before the next sampling phase resets it."""
        return self.shift + (c + 1) * self.t_conv - 2e-9

    def vin(self, values: list[float], tr: float = 10e-9) -> str:
        """Input held per conversion; it moves at the start of each tracking phase (switch on)."""
        tc = self.t_conv
        pts = [(0.0, values[0])]
        for c in range(1, len(values)):
            t = self.shift + c * tc + 1e-9
            pts += [(t, values[c - 1]), (t + tr, values[c])]
        return _pwl(pts)


def deck(tech: Technology, process: str, temp_c: float, dac: Subckt, comparator: str, comparator_cell: str | None,
         switch: str, switch_cell: str, ctrl: Netlist, timing: Timing, sch: Schedule, lev: Levels,
         vins: list[tuple[float, float]], noise: Noise | None, offset_v: float = 0.0) -> str:
    """The deck: conversions of the (vinp, vinn) pairs in `vins`; prints CODE <c> <bit> values and the
    charge each supply source delivered over whole conversions (meas q_<source>). comparator_cell None puts
    an ideal test-bench comparator in place of the transistor one."""
    x, y, n = ctrl.x, ctrl.y, ctrl.n
    cmap = control_map(x, y)
    used = sorted(set(cmap.values()))
    d = [f"* silt-array full ADC: {dac.name}, {process} {temp_c:g} C, {len(vins)} conversions",
         tech.lib_line(process), f".temp {temp_c:g}", ".option method=gear",
         text(dac), comparator, switch, _driver_subckt(tech), xspice(ctrl, timing)]
    d += [f"Vvdd_{k} vdd_{k} 0 {lev.vdd:g}" for k in ("dac", "cmp", "sw", "drv")]
    d += [f"Vvrefh vrefh 0 {lev.vref_msb:g}", f"Vvrefl vrefl 0 {lev.vref_lsb:.7g}", f"Vvcm vcm 0 {lev.vcm:.7g}"]
    t0 = sch.shift
    d += [f"Vinp inp 0 {sch.vin([v[0] for v in vins])}", f"Vinn inn 0 {sch.vin([v[1] for v in vins])}",
          f"Vclk clk_a 0 {_pulses(sch.clk(), lev.vdd, sch.ck.t_edge, t0)}",
          f"Vsamp samp_a 0 {_pulses(sch.samp(), lev.vdd, sch.ck.t_edge, t0)}",
          f"Vcclk cclk_a 0 {_pulses(sch.comp_clk(), lev.vdd, sch.ck.t_edge, t0)}",
          "Xbuf_samp samp_a samp vdd_drv sar_drv", "Xbuf_cclk cclk_a cclk vdd_drv sar_drv",
          f"XSWP inp P samp vdd_sw 0 {switch_cell}", f"XSWN inn N samp vdd_sw 0 {switch_cell}"]
    if comparator_cell is None:
        # test-bench comparator: an ideal differential threshold (VCVS into adc_bridge), read at the latch
        # edge; it isolates the DAC, switches and controller from the transistor comparator
        d += [f"Ecmp cmp_d 0 P N 1", f"Vosi cmp_t cmp_d {-offset_v:.7g}",
              ".model sim_adci adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)",
              f"Acmp [cmp_t] [{dnode('comp')}] sim_adci"]
    else:
        # comparator: inp = P, inn = N (outp high when P > N), offset (Monte Carlo) and noise in series
        if noise:
            na = trnoise_amplitude(noise.density_pair, noise.nt_s)
            d += [f"VNP cp_i P dc 0 trnoise({na:.6g} {noise.nt_s:.6g} 0 0)",
                  f"VNN cn_i N dc 0 trnoise({na:.6g} {noise.nt_s:.6g} 0 0)"]
        else:
            d += ["VNP cp_i P 0", "VNN cn_i N 0"]
        # cp = P - offset: the comparator says P > N when V_P - V_N exceeds offset_v, the model's convention
        d += [f"VOS cp cp_i {-offset_v:.7g}", f"XCMP cp cn_i cclk outp outn vdd_cmp 0 {trim_tie('0', 'vdd_cmp')} {comparator_cell}",
              f"Acmp [outp] [{dnode('comp')}] sim_adcb"]
    d.append(f".model sim_adcb adc_bridge(in_low={lev.vdd / 2:g} in_high={lev.vdd / 2:g} rise_delay=1p fall_delay=1p)")
    d.append(f".model sim_dacb dac_bridge(out_low=0 out_high={lev.vdd:g} t_rise=100p t_fall=100p)")
    d.append(f"Ain [clk_a samp_a] [{dnode('clk')} {dnode('samp')}] sim_adcb")
    for c in used:
        g = _gate(c)
        d += [f"Aout_{g} [{dnode(ctrl.outputs[c])}] [{g}_l] sim_dacb", f"Xdrv_{g} {g}_l {g} vdd_drv sar_drv"]
    for b in range(n):
        d.append(f"Acode{b} [{dnode(ctrl.outputs[f'code[{b}]'])}] [code{b}] sim_dacb")
    nets = {"P": "P", "N": "N", "VREFH": "vrefh", "VREFL": "vrefl", "VCM": "vcm", "VDD": "vdd_dac", "VSS": "0"}
    nets.update({p: _gate(c) for p, c in cmap.items()})
    missing = [p for p in dac.pins if p not in nets]
    if missing:
        raise ValueError(f"DAC ports without a connection: {missing}")
    d.append(f"XDAC {' '.join(nets[p] for p in dac.pins)} {dac.name}")
    d += _control(sch, len(vins), n)
    return "\n".join(d) + "\n"


def _control(sch: Schedule, conversions: int, n: int) -> list[str]:
    c = [".control", "set noaskquit", f"tran {sch.t_step:.4g} {sch.t_stop:.7e}", "let p_n_diff = v(P) - v(N)"]
    for k in range(conversions):
        for b in range(n):
            c.append(f"meas tran code_{k}_{b} find v(code{b}) at={sch.t_read(k):.7e}")
        for i, ts in enumerate(sch.strobes(k)):
            c.append(f"meas tran vd_{k}_{i} find p_n_diff at={ts:.7e}")
    # supply charge over whole conversions; the first one (start-up from the operating point) is left out
    # when there are more
    first = 1 if conversions > 1 else 0
    ta, tb = sch.shift + first * sch.t_conv, sch.shift + conversions * sch.t_conv
    for s in SUPPLIES:
        c.append(f"meas tran q_{s} integ i(v{s}) from={ta:.7e} to={tb:.7e}")
    c.append(f"echo WINDOW {ta:.7e} {tb:.7e}")
    c += [".endc", ".end"]
    return c
