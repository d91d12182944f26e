OTA1 input offset, one mismatch sample
* ============================================================================
* ota_offset.sp  OTA1 input offset in unity DC feedback
* ============================================================================

.include int1_fixture.inc

* inputs and DAC legs at vcm through their source impedances
vinp   inp_src  0  {vcm}
vinn   inn_src  0  {vcm}
rinp   inp_src  inp  1k
rinn   inn_src  inn  1k
rd1p   vcm2  d1p  100
rd1n   vcm2  d1n  100

* integrator 1
xdut   inp inn d1p d1n dthn dthp outp outn sump sumn sump sumn cm1 cm1 trim trim trim trim trim
+      trimb trimb trimb trimb trimb vcm vcmt ota1 cmfb1 vdd 0  integrator1

.control
save v(outp) v(outn) v(sump) v(sumn)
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
  let vos_mv = (op_outp - op_outn) * 1e3
  echo "vos_mv = $&vos_mv"
end
.endc

.end
