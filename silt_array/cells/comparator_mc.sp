* StrongARM comparator: offset Monte Carlo with the kit's mismatch models (filled by bench_comparator.py).
* Each run draws a new mismatch sample (setseed <seed>, mc_source; seeds written out as integers) and
* finds the differential DC input at which the decision flips by bisection over [-VRANGE, VRANGE]; one
* evaluation window per step, from reset.
@LIB@
.include @DUT@
.option reltol=1e-4 method=gear
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 PULSE(0 @VDD@ @T0@ @TEDGE@ @TEDGE@ @TEVAL@ @TPER@)
VCM cm 0 @VCM@
VD inp cm 0
EN inn cm inp cm -1
@TRIM@
X1 @PINS@ @CELL@
.control
@RUNS@
.endc
.end
