* StrongARM comparator, noiseless: (1) one evaluation at zero differential input, node waveforms for the
* operating-point snapshots the noise sources are sized at; (2) the nominal offset by bisection, which
* centres the transient-noise input sweep (filled by bench_comparator.py).
@LIB@
.temp @TEMP@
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
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata snap.txt @NODES@
destroy all
let lo = -@VRANGE@
let hi = @VRANGE@
let j = 0
while j < @NBIS@
  let mid = (lo + hi) / 2
  let half = mid / 2
  alter vd dc = $&half
  tran @TSTEP@ @TSTOP@ 0 @TMAX@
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
let os = (lo + hi) / 2
echo OFFSET $&os
.endc
.end
