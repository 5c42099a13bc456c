* charge-sharing switch bench (silt-array; placeholders filled by bench_switches.py). Case parameters (alterparam):
* p0/n0 comparator inputs held until 199 ns, precharge off at 200 ns, par/anti connection at @TC@ (the plates
* float in between), vrefb/vgndb precharge references, dfine the fine-DAC bottom-plate step at @TF@, hab=1
* also holds A/B at vrefb/vgndb until 2 ns before the connection, past the precharge turn-off (its injection
* is the precharge_err line, not the TGs'). The gate drive (the slice's own inverters from SAMP/PAR/ANTI, or
* every gate net from the bench) is filled in by bench_switches.py.
@LIB@
.include @DUT@
* P, N, A and B float for up to a microsecond: at the default reltol (1e-3) the solver's charge error drifts
* them by ~2.5 mV (1.5 LSB) on its own; gmin (1e-12 S across every junction) would leak ~10 pA into each
* comparator input, a sixth of the leak line's budget
.option reltol=1e-5 chgtol=1e-18 gmin=1e-15
.param vdd=@VDD@ p0=0.6 n0=0.6 par=1 anti=0 vrefb=@VREF@ vgndb=0 dfine=@DFINE@ hab=0
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vr VREF 0 {vrefb}
Vg VGND 0 {vgndb}
@DRIVE@
@X_TRAN@
Ccs A B @CCS@
Cpa A 0 @CPLATE@
Cpb B 0 @CPLATE@
* comparator inputs: C_TH per side, of which the largest fine group is driven by its bottom plate
Cp P 0 @CTH_REST@
Cpf P FP @CFINE@
Cn N 0 @CTH_REST@
Cnf N FN @CFINE@
Vfp FP 0 pwl(0 0 @TF@ 0 @TF1@ {dfine})
Vfn FN 0 pwl(0 0 @TF@ 0 @TF1@ {-dfine})
* bench-only ideal switches hold P/N at p0/n0 while tracking
Vhold HOLD 0 pwl(0 1 199n 1 199.1n 0)
Sp P PH HOLD 0 swh
Sn N NH HOLD 0 swh
Vph PH 0 {p0}
Vnh NH 0 {n0}
Vholdab HOLDAB 0 pwl(0 {hab} @THAB@ {hab} @THAB1@ 0)
Sa A AH HOLDAB 0 swh
Sb B BH HOLDAB 0 swh
Vah AH 0 {vrefb}
Vbh BH 0 {vgndb}
.model swh sw(vt=0.5 vh=0 ron=1 roff=1e18)
* DC copy: TG A-P on (PAR), A at X, P 1 mV above: R_on = 1 mV / I(Vdcp)
Vx X 0 0
Vdcp P2 X 1m
@X_DC@
* AC copies: TGs off (tracking state), 1 V AC on P (copy 3) or N (copy 4) at the mid-supply bias
Vac3 P3 0 dc {vdd/2} ac 1
Vn3 N3 0 {vdd/2}
Vac4 N4 0 dc {vdd/2} ac 1
Vp4 P4 0 {vdd/2}
@X_AC@
.control
@CONTROL@
.endc
.end
