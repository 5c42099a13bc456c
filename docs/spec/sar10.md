# Specification review — `configs/sar10.yaml` (10-bit, 1 MS/s, CS coarse / MCS fine)

Every number below comes from `make` (= `silt-array analyze configs/sar10.yaml`, behavioural model of
`silt_array/analysis/`, 100 Monte Carlo runs per row, fixed seed 20261216; `make mc RUNS=1000` for more)
and is in `build/sar10/analyze.json`. Conditions: V_DD = V_REF,MSB = 1.2 V, differential full scale
±1.2 V, 1 LSB = 2.34 mV, C_p,in estimate 40 fF per input (replaced by the extracted value later).

## Outcome

A limit never changes: every row of the table carries the requirements' figure. Where the design needs a
figure tighter than its row, that is a derived budget line of the cell that sets it, with its reason, beside
the row (never in its place, never looser; `silt_array/requirements.py` holds both).

| line | required (the table's limit) | derived budget | reason |
|---|---|---|---|
| split | 5 coarse / 5 fine | — | in the thesis's notation (eq. 3.1, y = n − (x − 1)) five coarse decisions and five fine ones are x = 5, y = 6: the same split, the thesis's minimum-energy one (C_u,cs ≈ C_u,mcs). |
| power | ≤ 25 µW | — | budget 8.3 µW (below) |
| DNL | ±0.5 LSB | — | product line; holds only with the comparator's offset trim (below) |
| INL | ±1 LSB | — | product line |
| ENOB | ≥ 9.0 | — | product line; holds only with the comparator inside its noise budget |
| comparator noise | ≤ 0.3 LSB rms | **≤ 0.2 LSB rms** (0.47 mV; cell line `noise_budget_rms`) | 0.3 LSB gives ENOB 8.83 < 9.0 (table below) |
| comparator offset σ | ≤ 2 mV on the **raw** (untrimmed) σ | trimmed residual **≤ 0.25 mV** (cell line `offset_residual_sigma`) | offset becomes DNL through the CS coarse conversion: 2 mV σ gives 20 % DNL yield, so the trim is required (below) |
| DAC area | ≤ 0.03 mm² | — | estimate 0.0083 mm² before tiling |

The comparator noise row keeps the required 0.3 LSB; the comparator cell is held to 0.2 LSB, its derived
budget, because ENOB cannot be met with 0.3 LSB (section 3), and the system models draw the comparator's noise
at that budget. The offset row keeps the required 2 mV, held on the comparator's **raw** (untrimmed) offset σ
of its Monte Carlo (`cells/comparator.json` `offset_mc.raw_sigma_v`): the sized input pair holds 2 mV without
calibration, while 0.25 mV raw is not realistic at this power (Pelgrom, A_VT ≈ 5.5 mV·µm for the lvt nfet, needs
~240 µm² per input device).

What the DNL budget leaves (section 3, DNL p99 / yield with unit mismatch and noise at its limit): σ_os 0.2 mV →
0.43 LSB / 100 %, 0.3 mV → 0.50 LSB / 98 %; the raw 2 mV → 2.06 LSB / 20 % (28 % of runs with missing codes).
A comparator that only meets the table's row therefore fails DNL, and the offset trim (5-bit foreground
calibration, `silt_array/cells/comparator.py`) is **required**: its residual is the cell line
`cells.comparator.spec.offset_residual_sigma` ≤ 0.25 mV, the offset the calibrated converter sees, and the
system Monte Carlo (extract and sim stages) draws the measured residual, not the raw σ. Measured on the extracted
cell over the six corners: trimmed residual 0.065–0.107 mV (inside 0.25 mV, which the ±0.5 LSB DNL line leaves
between 0.2 and 0.3 mV), raw σ 1.30–1.35 mV (inside the required 2 mV; e95d5e9). Untrimmed, that raw σ would
give a DNL p99 between the 1 mV row (1.07 LSB, 58 %) and the 2 mV row (2.06 LSB, 20 %) of section 3.

## 1. Split and the thesis relations
- n = 10, x = 5, y = 6 satisfies (3.1). Coarse CS groups 8, 4, 2, 1 × C_u,cs (15 units between the inputs),
  fine MCS groups 16, 8, 4, 2, 1 + dummy-LSB 1 × C_u,mcs per side (C_total,mcs = 32 C_u,mcs).
- sympy (`analysis/relations.py`, `make test`): (4.2) solves (4.1); (4.3) reduces to (3.4) at C_p,in = 0.
- A property the thesis does not state: the coarse/fine carry condition is 2^(y−2) C_u,mcs V_REF,LSB =
  C_u,cs V_REF,MSB, and (4.2) with (4.3) satisfy it **for any C_p,in** (sympy identity). C_p,in itself is a
  gain term; linearity at the carry is lost only when C_u,cs and V_REF,LSB are solved for different C_p,in
  or the drawn C_u,cs misses its target. A 3 % mis-scaled C_u,cs gives DNL 0.91 LSB at codes 63/64
  (test `test_mis_scaled_cu_cs_breaks_dnl_at_the_coarse_fine_carry`); 0.3 % gives 0.11 LSB.
- Sizing at C_p,in = 40 fF, unit W = L = 4 µm: C_u,mcs = 34.45 fF, C_u,cs = 35.70 fF (ratio 1.036),
  V_REF,LSB = 77.72 mV, V_CM = V_REF,LSB/2 = 38.86 mV.

## 2. Behavioural model and the thesis closed forms
`analysis/model.py` solves charge conservation on the two comparator inputs at every cycle; every group
capacitor, each CS plate parasitic and C_p,in per side are inputs. Both arrangements are modelled.
Ideal (C_p = C_p,in = 0): DNL = INL = 0, no missing codes; −0.5 dBFS sine, 479 cycles in 1024 points,
no window: SNDR 61.68 dB, SFDR 79.3 dB, ENOB 9.95.

Cross-check against (3.11)/(3.12) with C_p = 0, 300 random inputs, all ten cycles:
- **as printed, the largest difference is 1.60 V**: (3.11)/(3.12) lack the leading minus sign that
  (2.26)/(2.27) and (3.5) carry in front of the coarse (0 < i ≤ x−1) fraction (the printed
  "C_total,mcs V_IN,N+ …" / "V_IN,P− …" is also garbled);
- with that sign restored the largest difference is 3.3e-16 V (numerical round-off).
- Further inconsistencies, found by reading: (3.9) and (3.10) use only the group switched in that cycle
  (2C_u,mcs, C_u,mcs) in the V_CM term, while (3.11) uses the cumulative C_total,mcs − ΣC′ — they agree
  only for the first fine cycle of the 6-bit example; (3.7) has C_p,tot in one denominator that (3.9)–(3.11)
  drop; (3.8)'s "3C_u,cs" is (2^(x−1) − 1)C_u,cs only for x = 3.
- A model bug was found by this cross-check and fixed: the dummy-LSB unit's bottom plate (held at V_CM)
  had been left out of the charge balance (1.2 mV common-mode error).

## 3. Comparator noise and offset through the CS coarse conversion
The CS coarse DAC connects its capacitors one by one between the inputs, so the comparator sees the
input attenuated by C_TH/(C_TH + 2ΣC_cs,connected), C_TH = C_total,mcs + C_p,in = 1.14 pF. After the coarse
conversion the factor is **1.94**: every fine decision refers comparator noise and offset to the input
×1.94, the MSB decision ×1.0.
- Noise: most code transitions are fine decisions, so 0.3 LSB at the comparator is ~0.58 LSB at the input.
  ENOB (mean of 20 records, kT/C of 93 µV rms at 85 °C included): 0.1 LSB → 9.64, 0.15 → 9.40,
  **0.2 → 9.19**, 0.25 → 9.00, 0.3 → 8.83. The table's row stays at the required 0.3 LSB; the comparator's
  derived budget is 0.2 LSB (cell line `noise_budget_rms`).
- Offset: a constant offset is harmless in MCS but here each bit sees a different referred offset, so it
  becomes DNL/INL: 0.25 mV → 0.125 LSB DNL, 1 mV → 0.375, 2 mV → 0.81. Jointly with unit mismatch
  (W = 4 µm) and noise at its limit, DNL p99 / yield against DNL, INL and ENOB: σ_os 0 → 0.32 LSB / 100 %,
  0.2 mV → 0.43 / 100 %, 0.3 mV → 0.50 / 98 %, 0.5 mV → 0.64 / 93 %, 1 mV → 1.07 / 58 %, **2 mV → 2.06 / 20 %**
  (28 % of runs with missing codes). The required 2 mV stays the row on the raw σ; the trimmed residual is
  held at 0.25 mV (cell line `offset_residual_sigma`), between the 0.2 and 0.3 mV rows.
- MCS-coarse / CS-fine (x = 6, y = 5, same units) under the same offsets: 0.23 LSB at 0.5 mV, 0.43 at 1 mV,
  0.85 at 2 mV — **about as sensitive as CS-coarse**, not the "≥ 1 vs < 0.5 LSB" of the thesis's Table 3.1
  (at V_OS = 1 LSB both reach ~0.94 LSB here). With equal unit capacitors the fine CS attenuation is the same
  1.94, so the model does not reproduce the thesis's argument; this is left for the equal-area comparison.

## 4. Unit capacitor: matching, kT/C and area
Each coarse unit weighs 32 LSB, so unit mismatch lands directly on the major carries. Per-unit sigma from
the kit's own models: combined library σ = 4.7e-3/√((W+0.15)(L+0.15)) (`sw_mm_cmim`, labelled CBCM
data), libs.ref/ngspice library 2.8 %/√(area) — six times larger. DNL p99 / INL p99 / ENOB p01 (combined):
2 µm 0.64/0.77/9.25; 3 µm 0.44/0.53/9.55; **4 µm 0.33/0.40/9.67**; 6 µm 0.22/0.27/9.79; 8 µm 0.17/0.20/9.83.
With the ngspice library even 8 µm gives DNL p99 1.00 (area est. 0.022 mm²).
**Decision:** sign off with the combined library — it is the library every transistor-level bench here
uses, and its value is the kit's measured one — at W = L = 4 µm (34.4 fF), which leaves ~0.17 LSB of the DNL
budget to the comparator offset. The ngspice-library result is recorded as a risk: if silicon matching is
that poor, the DAC needs calibration or does not meet ±0.5 LSB at any area inside the limit.
kT/C: 93 µV rms differential at 85 °C on 1.14 pF (0.04 LSB) — negligible; matching sets the unit.
Area estimate (unit pitch W + 2 µm, dummy ring, switch and 30 % routing allowance): 0.0083 mm².

## 5. References
V_REF,MSB = V_DD = 1.2 V; V_REF,LSB = 77.72 mV (re-solved from the extracted C_p,in by the extraction loop);
V_CM = 38.86 mV. A relative error ε in V_REF,LSB (or V_REF,MSB) gives DNL 0.31·(ε/1 %) LSB at the carries:
0.1 % → 0.03, 0.3 % → 0.09, 1 % → 0.31 LSB. Tolerance: **V_REF,LSB/V_REF,MSB ratio within ±0.3 %** (±0.23 mV
on V_REF,LSB). V_CM enters both sides equally and cancels: even a 100 % error gives 0.0 LSB DNL; tolerance
±10 mV, set by the bottom-plate switch headroom, not linearity.

## 6. Timing budget (synchronous, 12.5 MHz bit clock)
1000 ns conversion = 200 ns tracking + 10 × 80 ns bit slots. Each slot: comparator ≤ 20 ns, logic ≤ 10 ns,
DAC settling 40 ns, 10 ns margin. Tracking to ¼ LSB of a full-scale step needs ln(2^12) = 8.3 τ:
τ ≤ 24 ns, sampling-switch R_ON ≤ 21 kΩ on 1.14 pF.

## 7. Power budget at 1 MS/s
DAC from the references: CS precharge (3.24) 0.77 µW, MCS fine (2.12) 0.004 µW. Allocations (to be replaced
by measurements of the cells): comparator 150 fJ/decision → 1.5 µW; SAR logic 5 pJ/conversion → 5 µW;
sampling switch (bootstrap capacitors) 1 µW. Total **8.3 µW ≤ 25 µW**. Reference buffers are off-chip
(supplied by the user; the test benches use ideal sources).

## 8. Ratio mismatch (thesis Fig. 4.2)
C_u,cs/C_u,mcs ratio error drawn once per sample, 200 samples per point, 1024-point FFT, −0.5 dBFS:
mean ENOB 9.95 (0 %), 9.75 (1 %), 9.45 (2 %), 9.14 (3 %), 8.90 (4 %), 8.61 (5 %). Loss 1.35 bit at 5 % and
0.81 bit at 3 %: agrees with the thesis (≈1.4 bit near 5 %, < 1 bit at ≤ 3 %). Differences: our amplitude
is −0.5 dBFS (the thesis does not state its amplitude) and our ENOB includes the ideal quantiser only.
