Integrator 1 differential and CM loop gain at trim codes 0 and 31
* ============================================================================
* stability1.sp  Integrator 1 loop margins by double injection
* ============================================================================

.include int1_fixture.inc

* inputs at vcm through the source impedance
vinp   inp_src  0  {vcm}
vinn   inn_src  0  {vcm}
rinp   inp_src  inp  1k
rinn   inn_src  inn  1k

* integrator 1 with both loops brought out
* The differential loop opens between the summing nodes and the OTA inputs,
* the CM loop between the CMFB error amplifier and the first-stage load gates.
xdut   inp inn dac1n dac1p dthn dthp outp outn sump sumn gp gn cmo cmi trim trim trim trim trim
+      trimb trimb trimb trimb trimb vcm vcmt ota1 cmfb1 vdd 0  integrator1

* loop-break sources, Middlebrook double injection
vbp  gp   sump  dc 0 ac 0
vbn  gn   sumn  dc 0 ac 0
ibp  0    gp    dc 0 ac 0
ibn  0    gn    dc 0 ac 0
vbc  cmi  cmo   dc 0 ac 0
ibc  0    cmi   dc 0 ac 0

.control
let pm_worst = 1000
let cm_pm_worst = 1000
let pm_valid = 1
let vdd_value = @vdd[dc]
let vcm_ref = (@vrefp[dc] + @vrefn[dc]) / 2

foreach code 0 31
  if $code eq 0
    alter vtrim dc = 0
    alter vtrimb dc = $&vdd_value
  else
    alter vtrim dc = $&vdd_value
    alter vtrimb dc = 0
  end

  * operating point
  let op_outp = -1
  let op_outn = -1
  op
  let op_outp = v(outp)
  let op_outn = v(outn)
  let op_sump  = v(sump)
  let op_sumn  = v(sumn)
  echo "op code $code: outp $&op_outp outn $&op_outn sump $&op_sump sumn $&op_sumn"
  if abs(op_outp - vcm_ref) gt 0.05 or abs(op_outn - vcm_ref) gt 0.05
    echo "fixture: OTA1 output more than 50 mV from vcm at code $code, no figure"
    let pm_valid = 0
  end

  * differential loop, voltage then current injection
  alter @vbp[acmag] = 1
  alter @vbn[acmag] = 1
  alter @vbn[acphase] = 180
  ac dec 40 1k 1g
  let tv = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
  set vplot = $curplot
  alter @vbp[acmag] = 0
  alter @vbn[acmag] = 0
  alter @ibp[acmag] = 1
  alter @ibn[acmag] = 1
  alter @ibn[acphase] = 180
  ac dec 40 1k 1g
  let iab = i(vbn) - i(vbp)
  let ti = -iab / (iab + 2)
  let tv = {$vplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 + cph(t) * 180 / pi
  let tph = tph - 360 * floor((tph + 180) / 360)
  meas ac fc when tmag = 1 fall = last
  meas ac pm find tph at = fc
  echo "code $code differential: fc $&fc Hz, margin $&pm deg"
  if pm lt pm_worst
    let pm_worst = pm
  end
  alter @ibp[acmag] = 0
  alter @ibn[acmag] = 0
  alter @ibn[acphase] = 0
  alter @vbn[acphase] = 0

  * common-mode loop, voltage then current injection
  alter @vbc[acmag] = 1
  ac dec 40 1k 1g
  let tv = -v(cmo) / v(cmi)
  set vplot = $curplot
  alter @vbc[acmag] = 0
  alter @ibc[acmag] = 1
  ac dec 40 1k 1g
  let iab = -i(vbc)
  let ti = -iab / (iab + 1)
  let tv = {$vplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 + cph(t) * 180 / pi
  let tph = tph - 360 * floor((tph + 180) / 360)
  meas ac fcc when tmag = 1 fall = last
  meas ac cmpm find tph at = fcc
  echo "code $code common mode: fc $&fcc Hz, margin $&cmpm deg"
  if cmpm lt cm_pm_worst
    let cm_pm_worst = cmpm
  end
  alter @ibc[acmag] = 0
end

if pm_valid
  let pm_deg = pm_worst
  let cm_pm_deg = cm_pm_worst
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc

.end
