OTA1 open-loop DC gain loaded by integrator 2
* ============================================================================
* ota_gain.sp  OTA1 open-loop gain with integrator 2 load
* ============================================================================

.include int1_fixture.inc

* differential input through the source impedance
vinp   inp_src  0  dc {vcm} ac 0.5
vinn   inn_src  0  dc {vcm} ac -0.5
rinp   inp_src  inp  1k
rinn   inn_src  inn  1k

* integrator 1 with the DAC crossed as in the loop
xdut   inp inn dac1n dac1p dthn dthp outp outn sump sumn sump sumn cm1 cm1 trim trim trim trim trim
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
  * Integrator 2's fixture drops to 1 H for the AC run, so that OTA2 holds
  * its summing node at 1 Hz as it does in the loop. At 1 TH the node
  * floats and R2a loads OTA1 about 5 dB too lightly.
  alter l2p = 1
  alter l2n = 1
  ac lin 1 1 1
  let a0_db = db(mag((v(outp) - v(outn)) / (v(sump) - v(sumn))))
  echo "a0_db = $&a0_db"
end
.endc

.end
