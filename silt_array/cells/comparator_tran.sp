* StrongARM comparator: decision time, energy per decision and kickback (filled by bench_comparator.py).
* The inputs hang on the fine DAC's capacitance (C_DAC per side), biased through 1 GOhm (tau >> one slot),
* so the kickback charge stays on the DAC node as it would in the converter. One evaluation window
* (clk high) after a reset; the DC operating point is the reset state. Waveforms go to wrdata files.
@LIB@
.include @DUT@
.option reltol=1e-4 method=gear
VDD vdd 0 @VDD@
VSS vss 0 0
VCLK clk 0 PULSE(0 @VDD@ @T0@ @TEDGE@ @TEDGE@ @TEVAL@ @TPER@)
VBP bp 0 @VCM@
VBN bn 0 @VCM@
RBP bp inp 1e9
RBN bn inn 1e9
CDP inp 0 @CDAC@
CDN inn 0 @CDAC@
@TRIM@
X1 @PINS@ @CELL@
.control
foreach tc @TEMPS@
  option temp=$tc
  foreach cm @CMS@
    foreach sg 1 -1
      let vp = $cm + $sg * @VIN@ / 2
      let vn = $cm - $sg * @VIN@ / 2
      alter vbp dc = $&vp
      alter vbn dc = $&vn
      tran @TSTEP@ @TSTOP@ 0 @TMAX@
      wrdata tran-{$tc}-{$cm}-{$sg}.txt v(inp) v(inn) v(outp) v(outn) i(vdd)
      destroy all
    end
  end
end
.endc
.end
