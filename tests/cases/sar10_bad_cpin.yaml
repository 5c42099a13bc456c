# Test case: sar10 with a bad initial C_p,in guess; the extraction loop must still converge in two passes.
# 10-bit, 1 MS/s CS-coarse / MCS-fine hybrid SAR ADC on sky130A.
# Specification table fixed by the review in docs/spec/sar10.md; all checks read it from here.
name: sar10_bad_cpin
tech: sky130A
architecture: cs_coarse_mcs_fine
n: 10
x: 5            # CS coarse bits; y = n - (x - 1) (thesis eq. 3.1). The requested 5/5 split gives 9 bits.
y: 6            # MCS fine bits
fs_hz: 1.0e6
vdd: 1.2
vref_msb: 1.2   # V_REF,MSB = V_DD (thesis 4.1)
cp_in_estimate_f: 400.0e-15   # deliberately bad initial guess (10x the sar10 estimate) for the loop test
cu_mcs:
  w_um: 4.0     # MiM unit of the MCS fine DAC, drawn W x L (um); sized in docs/spec/sar10.md
  l_um: 4.0
cp_cs_plate_f: 0.0   # CS plate-to-ground parasitic per unit (filled by extraction)
timing:
  t_sample_s: 200.0e-9        # tracking window
  n_clk_per_conv: 12          # 1 sample slot + 10 decisions + 1 spare, synchronous
corners:
  processes: [tt, ss, ff]
  temps_c: [-40, 85]
mc:
  seed: 20261216
  runs_ci: 30
spec:
  # name: {limit, kind (max|min|absmax), unit, scope}
  power_total:      {limit: 25.0,  kind: max,    unit: uW,     scope: corners}
  dnl:              {limit: 0.5,   kind: absmax, unit: LSB,    scope: corners+mismatch}
  inl:              {limit: 1.0,   kind: absmax, unit: LSB,    scope: corners+mismatch}
  enob:             {limit: 9.0,   kind: min,    unit: bit,    scope: corners+mismatch}
  # The design needs the comparator tighter than the table (docs/spec/sar10.md): the CS coarse conversion refers
  # its noise and offset to the input by up to 1.94x and turns offset into DNL (0.41 LSB/mV). Those budgets are
  # the comparator's derived cell lines noise_budget_rms (0.2 LSB) and offset_residual_sigma (0.25 mV, trimmed).
  comp_noise_rms:   {limit: 0.3,   kind: max,    unit: LSB,    scope: corners}
  comp_offset_sigma: {limit: 0.25, kind: max,    unit: mV,     scope: corners+mismatch}   # was 2.0; needs trim
  dac_area:         {limit: 0.03,  kind: max,    unit: mm2,    scope: layout}
cells:
  # Leaf-cell sign-off limits (silt-array cells). Each cell owns its entry; every line says why.
  mim_unit:
    spec:
      c_rel_err:
        limit: 0.10
        kind: absmax
        unit: "1"
        reason: >-
          Extracted C(TOP,BOT) (device + Magic parasitics) against the kit model, worst corner. The kit's own
          cap corners (ll/hh) move the MiM by -11/+11.5 %; a disagreement beyond 10 % would mean a wrong W/L or
          a broken extraction, not model spread. Ratios, not this absolute value, set linearity.
      top_xtalk_aF:
        limit: 4.8
        kind: max
        unit: aF
        reason: >-
          TOP coupling per interior unit to aggressor wiring at minimum spacing (met1-met5). A 1.2 V aggressor
          step over all 32 fine units of one side must move the comparator node (>= 32 x 19.8 fF) by at most
          LSB/8 = 0.29 mV: C <= 0.29 mV x 0.63 pF / (32 x 1.2 V) = 4.8 aF.
      top_substrate_aF:
        limit: 115
        kind: max
        unit: aF
        reason: >-
          TOP coupling per interior unit to the substrate. Assuming <= 50 mV substrate bounce at a decision,
          32 units may move the node by at most LSB/8: C <= 0.29 mV x 0.63 pF / (32 x 0.05 V) = 115 aF.
  dummy_unit:
    spec:
      floating_nets:
        limit: 0
        kind: max
        unit: nets
        reason: A dummy must be electrically inert; any extracted net other than VSS (and the substrate) floats.
  bp_switch:
    # MCS fine bottom-plate switch, sized for the largest group (16 C_u,mcs); smaller groups may reuse it.
    params: {w_pass_um: 1.0, nf_pass: 1, w_logic_n_um: 0.42, w_logic_p_um: 1.0, l_um: 0.35}
    load:
      group_units: 16
      bp_parasitic_rel: 0.10   # bottom plate (met3) to substrate/shield, ~10 % of the group until extracted
    spec:
      settle_err:
        limit: 0.25
        kind: max
        unit: LSB
        reason: >-
          Error left 40 ns (the DAC window) after the enable edge, logic delay included, on the largest fine group;
          an error e on its V_CM step weighs 16 e / V_CM LSB at the comparator. 1/4 LSB of the 10-bit ADC.
      ron_max:
        limit: 15.8
        kind: max
        unit: kOhm
        reason: >-
          Worst on-resistance of the three paths over 0..V_REF,LSB. Linear settling to 1/4 LSB of a 16-LSB step
          needs ln(64) = 4.16 tau in 40 ns: R <= 40 ns / (4.16 x 0.606 pF) = 15.8 kOhm (16 x 34.4 fF x 1.10).
      gap_glitch:
        limit: 16
        kind: absmax
        unit: LSB
        reason: >-
          BP moves while it floats in the break-before-make gap (charge injection and clock feedthrough of the
          switch turning off). BP is driven again right after, so the glitch only adds to the step to settle:
          at most one step (16 LSB) costs ln 2 = 0.7 tau of the >= 4.2 tau the window holds; the settle_err
          line, measured with the gap in place, is the real check.
      ref_short:
        limit: 10
        kind: max
        unit: nA
        reason: >-
          Current drawn from V_REF,LSB and V_CM with BP open, worst of all 8 enable combinations: two paths on
          at once would draw >= V_CM / (2 R_on,max) ~ 1.2 uA; off-state leakage stays well below 10 nA at ff/85 C.
          Checks the in-cell interlock (the leakage droop of a comparator-side node does not apply: BP is always
          driven and the cell touches no comparator input).
  cs_switch:
    # CS coarse charge-sharing switch, sized for the largest group (8 C_u,cs between P and N).
    params: {w_tg_n_um: 16.0, nf_tg_n: 4, w_tg_p_um: 32.0, nf_tg_p: 8, w_pre_um: 0.42, l_pre_um: 0.35, w_inv_n_um: 0.84,
             w_inv_p_um: 1.68, l_um: 0.35}
    load:
      group_units: 8
      plate_parasitic_rel: 0.10   # each plate to ground, ~10 % of the group until extracted (cp_cs_plate_f = 0)
    spec:
      settle_err:
        limit: 0.25
        kind: max
        unit: LSB
        reason: >-
          P - N error 40 ns after PAR/ANTI (in-cell inverters included) when the 8-unit group shares onto C_TH per
          side, worst over final levels near mid-supply (both TG devices weakest); referred by the group's weight
          (256 LSB = the nominal step measured in the same run). 1/4 LSB of the 10-bit ADC.
      fine_step_err:
        limit: 0.25
        kind: max
        unit: LSB
        reason: >-
          A connected group must follow the later DAC steps through its TGs: error 40 ns after a 16-LSB fine step
          (V_CM on the 16-unit fine group of each side). Same 1/4 LSB settling budget.
      injection:
        limit: 0.25
        kind: absmax
        unit: LSB
        reason: >-
          P - N moved by connecting the TGs at the decision threshold (P = N = A = B, no charge to share): charge
          injection and feedthrough that differ between P and N shift the threshold. Given its own 1/4 LSB next to
          settling so that both stay inside the +-0.5 LSB DNL line.
      precharge_err:
        limit: 0.15
        kind: absmax
        unit: "%"
        reason: >-
          V(A) - V(B) after SAMP falls against V_REF,MSB: the precharge scales the group's weight like a reference
          error. The spec review allows +-0.3 % on V_REF,LSB/V_REF,MSB (DNL 0.09 LSB at the carries); half of it
          goes to the precharge switches, half to the references.
      leak_droop:
        limit: 0.0625
        kind: max
        unit: LSB
        corner: ff_85C
        reason: >-
          P - N drift over one conversion (1 us) with P/N floating at 1.1/0.1 V next to the open switch, ff/85 C,
          the hottest sign-off corner. Four coarse cells and the sampling switch leak onto the same nodes; 1/4 LSB in total, 1/16 for
          the largest cell.
      c_pn_off:
        limit: 10.7
        kind: max
        unit: fF
        reason: >-
          Junction, overlap and wiring capacitance the open switch adds on P or N, i.e. to C_p,in. The
          configuration's C_p,in estimate is 40 fF per input; half of it for the four CS cells, whose switches
          scale with their group: the largest gets 8/15 of 20 fF = 10.7 fF.
  comparator:
    # StrongARM latch + output inverters (silt_array/cells/comparator.py); benches on the Magic-extracted
    # netlist (parasitic caps), six corners. clk high = evaluate: the SAR strobes it for the last 30 ns of
    # each 80 ns slot (sar.t_bit_s - sar.t_clk_high_s); the DAC settles while the comparator is in reset.
    params: {w_in: 4.5, nf_in: 16, l_in: 0.5, w_n: 1.0, nf_tail: 4, nf_ln: 2, nf_bn: 1, w_p: 1.0, nf_lp: 2,
             nf_bp: 2, nf_rst: 1, l: 0.35}
    bench:
      vcm: 0.6                    # sampled input common mode
      c_dac_f: 0.63e-12           # fine DAC per side: the kickback lands on it
      t_slot_s: 80.0e-9
      t_eval_s: 30.0e-9
      cms: [0.3, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9]    # common modes swept for the decision time
      cm_decision: [0.5, 0.6, 0.7, 0.8, 0.9]           # the window t_decision_ns is signed off in
      n_levels: 9                 # transient noise: input levels, decisions per level, trnoise step
      n_dec: 60
      nt_s: 40.0e-12
      jobs: 3                     # parallel ngspice processes (shared machine)
    spec:
      noise_budget_rms:
        limit: 0.2
        kind: max
        unit: LSB
        derives_from: comp_noise_rms
        reason: >-
          Input-referred noise, the figure the table's comp_noise_rms holds (erf fit of transient-noise
          decisions, worst corner), against the design's budget: the CS coarse conversion refers comparator noise
          to the input x1.94 on every fine decision, and with kT/C at 85 C ENOB is 9.19 at 0.2 LSB and 8.83 at
          0.3 LSB, below the required ENOB >= 9.0 (docs/spec/sar10.md, Outcome and section 3). A derived budget
          of the row comp_noise_rms; the system models draw the comparator's noise at this budget.
      t_decision_ns:
        limit: 20
        kind: max
        unit: ns
        reason: >-
          Clock edge to the correct output crossing V_DD/2 at +-1/2 LSB (1.17 mV) differential, inputs held by
          C_DAC only, worst corner over cm_decision: the slot's comparator budget (80 ns = 20 ns decision +
          10 ns logic + 40 ns settling + margin).
      cm_low_v:
        limit: 0.3
        kind: max
        unit: V
        reason: >-
          Lowest swept input common mode from which every corner decides within t_decision_ns up to 0.9 V. The
          design covers about 0.3..0.9 V: the CS coarse conversion keeps the common mode near the sampled
          0.6 V but it drifts.
      energy_fj:
        limit: 500
        kind: max
        unit: fJ
        reason: >-
          Supply energy per decision (one 80 ns slot at 1/2 LSB, V_CM 0.6 V), worst corner. Allocation: the
          comparator may take 20 % of the 25 uW power budget, 5 uW / (10 decisions x 1 MS/s) = 500 fJ.
      kick_residual_lsb:
        limit: 0.25
        kind: absmax
        unit: LSB
        reason: >-
          Differential voltage the comparator leaves on the DAC nodes (0.63 pF per side) one slot after the
          clock edge, i.e. after its reset: it adds to the next comparison as a DAC error. Quarter-LSB share of
          the DAC error budget, as for the switch cells.
  sampling_switch:
    # Bootstrapped TG sampling switch (thesis 4.2.1, Fig. 4.3), one per side; benches on the Magic-extracted
    # netlist (parasitic caps), six corners. Load: the fine MCS array per side, 2^(y-1) units of cu_mcs, plus
    # cp_in_estimate_f (bench_setup reads both from this file).
    params: {w_m1_um: 2.0, w_m2_um: 0.42, l_m2_um: 4.0, w_m7_um: 0.42, l_m7_um: 2.0, w_m9_um: 2.0, l_dly_um: 1.0,
             cb_um: 34.0}
    bench: {n_fft: 64, j_cycles: 31, n_vin: 25}    # f_in = 31/64 f_s = 484.375 kHz, full scale
    spec:
      ron_max:
        limit: 22.9
        kind: max
        unit: kOhm
        reason: >-
          Worst R_ON over 0..V_DD. A full-scale step must settle to 1/2 LSB of 11 bits in the 200 ns tracking
          window: R C ln(2^11) <= 200 ns with C = 32 x 34.4 fF + 40 fF = 1.14 pF gives R <= 22.9 kOhm.
      delta_ron:
        limit: 5.0
        kind: max
        unit: "%"
        reason: >-
          Thesis eq. (4.7) over 0..V_DD, worst corner: checks the design intent (constant V_GS and V_SB of the
          pass devices). The thesis claims <= 1 % (Fig. 4.8, 65 nm, 0.8 V); 5 % leaves room for the sky130
          adaptation (a weak long-L PMOS, because the lvt PMOS leaks in hold, cannot compensate the NMOS; finite
          C_B against the extracted parasitics), while a lost bulk bootstrap (body effect over 1.2 V of V_SB)
          gives well over 10 %. At 5 %
          and tau ~ 2 ns the track-mode distortion at 484 kHz is about w tau dR/2 ~ -77 dBc, inside the SNDR line.
      sndr:
        limit: 70.2
        kind: min
        unit: dB
        reason: >-
          Differential held samples of a full-scale 484 kHz sine (coherent, 64 points, no window), read at the
          end of the hold window where the SAR takes its last decision (hold leakage counts). The switch may cost
          at most 0.1 bit of the 10-bit ADC: 10 log10(2^0.2 - 1) below the 61.96 dB quantisation SNR, i.e.
          >= 61.96 + 8.28 = 70.2 dB.
      sfdr:
        limit: 70.2
        kind: min
        unit: dB
        reason: Same 0.1-bit budget, all of it in one spur.
      pedestal_nonlin:
        limit: 0.5
        kind: max
        unit: LSB
        reason: >-
          Hold pedestal (charge injection + clock feedthrough) of the differential pair against the differential
          input, residual from its endpoint line, worst corner (1 LSB = 2 V_REF,MSB / 2^10 = 2.34 mV). The
          straight-line part is a gain error, which no ADC spec line here limits; the residual adds to INL.
      max_terminal_v:
        limit: 1.8
        kind: max
        unit: V
        reason: >-
          Largest |V| across any terminal pair (gs, gd, ds, gb, db, sb) of any MOS over the sine run, worst
          corner: the 01v8 devices are rated 1.8 V.
      junction_fwd_peak:
        limit: 0.4
        kind: max
        unit: V
        reason: >-
          Largest forward voltage of any p-n junction (every source/drain to its body, isolated p-well to deep
          n-well, deep n-well and each separate n-well to the substrate) over the sine run, switching edges
          included. Below 0.4 V for a few ns a junction injects < 1 % of an LSB's charge even at 85 C. Settled, the
          worst is ~40 mV (y above ground at V_IN = V_DD in track, from the finite C_B2 ratio): no conduction.
sar:
  # SAR controller (silt_array/sar). Synchronous bit clock, 12.5 MHz: 200 ns tracking + 10 slots of 80 ns.
  # A slot: latch on clk rising, <= 10 ns logic (liberty ss_n40C_1v28: ~6.2 ns), 40 ns DAC settling until
  # the comparator strobe on clk falling (clk high 50 ns), <= 20 ns decision, 10 ns margin to the next latch.
  t_bit_s: 80.0e-9
  t_clk_high_s: 50.0e-9
  t_comp_s: 20.0e-9            # comparator decision time played back by the mixed-signal bench
  t_logic_max_s: 10.0e-9       # logic share of the slot (clk rising -> last switch control settled)
  t_samp_logic_max_s: 20.0e-9  # sampling start -> all switches idle: 10 % of the tracking window
  wire_cap_per_pin_f: 1.0e-15  # local routing per driven input pin (compact block), power estimate only
tile:
  # Tiler (silt_array/tiler). The placement report states the first-order error each capacitor group keeps
  # under this linear gradient of the unit capacitance (x, y); 1 %/100 um is a common planning figure for
  # MiM/oxide thickness gradients, stated here so the number can be compared, not a sign-off limit.
  gradient_pct_per_100um: [1.0, 1.0]
