* StrongARM comparator, transient noise: trnoise sources sized from .noise (see bench_comparator.py) at
* both inputs and at the latch devices' gates (inside the noisy DUT copy). The differential DC input steps
* through LEVELS levels around the nominal offset, NDEC decisions per level; outputs are read at the end of
* each evaluation window.
@LIB@
.temp @TEMP@
.include @DUT@
.option reltol=1e-4 method=gear
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 PULSE(0 @VDD@ @T0@ @TEDGE@ @TEDGE@ @TEVAL@ @TPER@)
VCM cm 0 @VCM@
VDP ip cm PWL(@STAIRP@)
VDN in cm PWL(@STAIRN@)
VNP ip inp dc 0 trnoise(@NAIN@ @NT@ 0 0)
VNN in inn dc 0 trnoise(@NAIN@ @NT@ 0 0)
@TRIM@
X1 @PINS@ @CELL@
.control
tran @TSTEP@ @TSTOP@ 0 @NT@
linearize v(outp) v(outn)
wrdata trnoise.txt v(outp) v(outn)
.endc
.end
