"""Running the full-ADC bench: per corner a preparation (C on P/N, comparator noise densities and offset),
then chunks of conversions, each one ngspice run. Work is spread over processes; every result is written
atomically beside a hash of the deck that produced it, so a rerun reuses what is complete and current and
an interrupted run never leaves a result that looks complete.

Layout under build/<cfg>/sim/:  views/ (netlists)  <corner>/prep.json  <corner>/<tag>_<i>.json (chunks)
<corner>/<tag>/ (ngspice work)  <corner>/<tag>.done.json (corner marker, written last).
"""
from __future__ import annotations

import hashlib
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ..report import _jsonable, atomic_write
from ..sar import cells as sar_cells
from ..sar.clocking import Clocking
from ..sar.elaborate import Netlist
from ..tech import Corner, load as load_tech
from . import adc, cpin, ngspice
from .netlist import Subckt
from .noise import comparator_noise
from .views import Views


@dataclass(frozen=True)
class Bench:
    """Everything a worker needs (picklable)."""
    tech: str
    views: Views
    dac: Subckt                  # the DAC simulated (possibly planted / perturbed)
    ctrl: Netlist
    ck: Clocking
    lev: adc.Levels
    t_step: float
    cfg_path: str
    plates: tuple[tuple[tuple[str, str], ...], ...]   # CS slice plates (A, B) per group, probed by the C measurement


def _sha(*parts: str) -> str:
    h = hashlib.sha1()
    for p in parts:
        h.update(p.encode())
    return h.hexdigest()[:16]


def _load(path: Path, key: str) -> dict | None:
    try:
        d = json.loads(path.read_text())
    except (FileNotFoundError, json.JSONDecodeError):
        return None
    return d if d.get("key") == key else None


def _write(path: Path, data: dict) -> None:
    atomic_write(path, json.dumps(_jsonable(data), indent=1))


CPIN_VERSION = "cpin-2: P-N coupling"   # part of the prep cache key: older preps lack PN


def prepare(b: Bench, corner: Corner, outdir: Path) -> dict:
    """C on P / N and the comparator noise sizing at one corner (cached)."""
    from ..config import load as load_cfg
    tech = load_tech(b.tech)
    v = b.views
    key = _sha(CPIN_VERSION, corner.name, v.comparator.text, v.switch.text, json.dumps(_jsonable(b.lev.__dict__)), "".join(e.line() for e in b.dac.elements))
    path = outdir / "prep.json"
    got = _load(path, key)
    if got:
        return got
    cfg = load_cfg(b.cfg_path)
    nz, info = comparator_noise(tech, cfg, v.comparator, corner, outdir / "noise")
    cp = {tag: cpin.measure(tech, corner.process, corner.temp_c, b.dac, v.comparator.text, cell, v.switch.text,
                            v.switch.cell, b.lev, list(b.plates), outdir / f"cpin_{tag}")
          for tag, cell in (("comparator", v.comparator.cell), ("ideal", None))}
    data = {"key": key, "corner": corner.name, "c_node_f": cp["comparator"], "c_node_ideal_f": cp["ideal"],
            "noise": info,
            "noisy_comparator": nz.comparator, "density_pair": nz.density_pair, "nt_s": nz.nt_s}
    _write(path, data)
    return data


@dataclass(frozen=True)
class Chunk:
    corner: Corner
    tag: str                                  # "codes", "noise", "mc3" ...
    index: int
    codes: tuple[int, ...]                    # nominal code of each input (its centre)
    vins: tuple[tuple[float, float], ...]
    noisy: bool
    offset_v: float = 0.0                     # extra comparator input offset (Monte Carlo)
    ideal: bool = False                       # test-bench comparator instead of the transistor one
    dac: Subckt | None = None                 # this chunk's DAC (planted fault, Monte Carlo sample)


def comparator_hold(t: sar_cells.Timing) -> float:
    """Comparator clock high after the latch edge: midway between the controller's cl[k] (clock-to-Q) and
    cld[k] (+ the delay element), so the decision is taken and the DAC moves with the comparator resetting."""
    return (max(t.dff_cq) + min(t.dly) / 2) * 1e-12


def run_chunk(b: Bench, ch: Chunk, prep: dict, outdir: Path) -> dict:
    tech = load_tech(b.tech)
    timing = sar_cells.timing(tech, sar_cells.LIB_CORNER[ch.corner.process])
    noise = adc.Noise(prep["noisy_comparator"], prep["density_pair"], prep["nt_s"]) if ch.noisy else None
    sch = adc.Schedule(b.ck, b.ctrl.n, len(ch.vins), comparator_hold(timing), prep["nt_s"] / 4, b.t_step)
    v = b.views
    deck = adc.deck(tech, ch.corner.process, ch.corner.temp_c, ch.dac or b.dac,
                    noise.comparator if noise else v.comparator.text, None if ch.ideal else v.comparator.cell, v.switch.text, v.switch.cell, b.ctrl, timing, sch, b.lev, list(ch.vins),
                    noise, ch.offset_v)
    key = _sha(deck)
    path = outdir / f"{ch.tag}_{ch.index}.json"
    got = _load(path, key)
    if got:
        return got | {"cached": True}
    t0 = time.monotonic()
    out = ngspice.run(deck, outdir / ch.tag, f"{ch.tag}_{ch.index}", timeout=4 * 3600)
    vals = ngspice.values(out)
    n = b.ctrl.n
    conv = []
    for k, code in enumerate(ch.codes):
        bits = [vals[f"code_{k}_{i}"] for i in range(n)]
        conv.append({"code_in": code, "vinp": ch.vins[k][0], "vinn": ch.vins[k][1],
                     "code": sum(1 << i for i, x in enumerate(bits) if x > b.lev.vdd / 2),
                     "undecided_bits": sum(1 for x in bits if 0.1 * b.lev.vdd < x < 0.9 * b.lev.vdd),
                     "residues_v": [vals[f"vd_{k}_{i}"] for i in range(n)]})
    window = [float(x) for x in out.split("WINDOW", 1)[1].split()[:2]]
    sources = {"vdd_dac": b.lev.vdd, "vdd_cmp": b.lev.vdd, "vdd_sw": b.lev.vdd, "vdd_drv": b.lev.vdd,
               "vrefh": b.lev.vref_msb, "vrefl": b.lev.vref_lsb, "vcm": b.lev.vcm}
    # ngspice branch current flows into the source's + node: delivered charge is -q
    energy = {s: -vals[f"q_{s}"] * v_ for s, v_ in sources.items()}
    data = {"key": key, "corner": ch.corner.name, "tag": ch.tag, "index": ch.index, "noisy": ch.noisy,
            "offset_v": ch.offset_v, "conversions": conv, "window_s": window, "energy_j": energy,
            "seconds": time.monotonic() - t0}
    _write(path, data)
    return data


def _prep_job(args):
    b, corner, outdir = args
    return corner, prepare(b, corner, outdir)


def _chunk_job(args):
    b, ch, prep, outdir = args
    return ch, run_chunk(b, ch, prep, outdir)


def jobs_default() -> int:
    return max(1, (os.cpu_count() or 2) // 2)


def run_preps(b: Bench, corners: list[Corner], root: Path, jobs: int, log=print) -> dict[str, dict]:
    preps: dict[str, dict] = {}
    t0 = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        for f in as_completed([ex.submit(_prep_job, (b, c, Path(root) / c.name)) for c in corners]):
            c, p = f.result()
            preps[c.name] = p
            log(f"[sim] prepared {c.name}: C(P) {p['c_node_f']['P'] * 1e15:.1f} fF, comparator offset "
                f"{p['noise']['offset_noiseless_v'] * 1e3:.3f} mV ({time.monotonic() - t0:.0f} s)")
    return preps


def run_chunks(b: Bench, chunks: list[Chunk], preps: dict[str, dict], root: Path, jobs: int,
               log=print) -> list[tuple[Chunk, dict]]:
    """Every chunk over `jobs` processes, progress on `log` as each finishes."""
    out = []
    t0 = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(_chunk_job, (b, ch, preps[ch.corner.name], Path(root) / ch.corner.name)) for ch in chunks]
        for i, f in enumerate(as_completed(futs), 1):
            ch, r = f.result()
            out.append((ch, r))
            took = "cached" if r.get("cached") else f"{r['seconds']:.0f} s"
            log(f"[sim] {i}/{len(chunks)} {ch.corner.name} {ch.tag} #{ch.index} ({len(ch.codes)} conversions, "
                f"{took}), elapsed {time.monotonic() - t0:.0f} s")
            sys.stdout.flush()
    return out


