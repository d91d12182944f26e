Integrator 1 input-referred noise, 1 Hz to 4 kHz
* ============================================================================
* noise.sp  Integrator 1 input noise with its resistors
* ============================================================================

.include int1_fixture.inc

* input through a noiseless source impedance
* The 1 kOhm source resistors divide the gain but add no noise, so the figure
* is the integrator's own noise referred to the source.
vinp   inp_src  0  dc {vcm} ac 1
vinn   inn_src  0  dc {vcm}
rinp   inp_src  inp  1k  noisy=0
rinn   inn_src  inn  1k  noisy=0

* integrator 1 with the DAC crossed as in the loop
xdut   inp inn dac1n dac1p dthn dthp outp outn sump sumn sump sumn cm1 cm1 trim trim trim trim trim
+      trimb trimb trimb trimb trimb vcm vcmt ota1 cmfb1 vdd 0  integrator1

.control
let op_outp = -1
let op_outn = -1
op
let vcm_ref = (@vrefp[dc] + @vrefn[dc]) / 2
let op_outp = v(outp)
let op_outn = v(outn)
let op_sump  = v(sump)
let op_sumn  = v(sumn)
echo "op: outp $&op_outp outn $&op_outn sump $&op_sump sumn $&op_sumn"
let off = abs(op_outp - vcm_ref) gt 0.05 or abs(op_outn - vcm_ref) gt 0.05
if off
  echo "fixture: OTA1 output more than 50 mV from vcm, no figure"
else
  noise v(outp, outn) vinp dec 20 1 4k
  setplot noise2
  let vn_uvrms = inoise_total * 1e6
  echo "vn_uvrms = $&vn_uvrms"
end
.endc

.end
