* StrongARM comparator: small-signal input capacitance per input (filled by bench_comparator.py).
* 1 V AC on one input, the other input AC-grounded; C = Im(I)/(2 pi f). Two states: reset (clk low, the
* state while the DAC settles) and evaluation (clk high, latched after the decision).
@LIB@
.include @DUT@
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 @VCLK@
VP inp 0 dc @VCMP@ ac 1
VN inn 0 dc @VCMN@ ac 0
@TRIM@
X1 @PINS@ @CELL@
.control
foreach tc @TEMPS@
  option temp=$tc
  ac lin 1 @FAC@ @FAC@
  let cp = -imag(i(vp)) / (2 * pi * @FAC@)
  let cx = imag(i(vn)) / (2 * pi * @FAC@)
  echo CIN $tc $&cp $&cx
  destroy all
end
.endc
.end
