Integrator 1 differential and CM loop gain at trim codes 0 and 31
* ============================================================================
* stability1.sp  Integrator 1 loop margins by double injection
* ============================================================================

.param vcm = {(vrefp + vrefn) / 2}

* supplies, references and bias
vdd    vdd    0  {vdd}
vrefp  vrefp  0  {vrefp}
vrefn  vrefn  0  {vrefn}
iref   vdd    iref  {ibias}
xbias  iref ota1 cmfb1 ota2 cmfb2 vdd 0  bias

* DAC held in one state, its dividers give vcm and vcmt
vq     q      0  {vdd}
vqb    qb     0  0
xdac   q qb 0 0 vrefp vrefn dac1p dac1n dac2p dac2n excp excn vcm vcmt vdd 0  dac

* inputs at vcm through the source impedance
vinp   inp_src  0  {vcm}
vinn   inn_src  0  {vcm}
rinp   inp_src  inp  1k
rinn   inn_src  inn  1k

* trim code, set by the control block
vtrim  trim_drive  0  0
rtrim  trim_drive  trim  1k

* integrator 1 built from its leaves so that both loops can be opened
* The differential loop opens between the summing nodes and the OTA gates, the
* CM loop between the CMFB error amplifier and the first-stage load gates.
xr1inp   inp   vgp  0  rppd w=1e-6 l=386.7e-6 b=0 m=1
xr1inn   inn   vgn  0  rppd w=1e-6 l=386.7e-6 b=0 m=1
xr1dacp  dac1n vgp  0  rppd w=1e-6 l=386.7e-6 b=0 m=1
xr1dacn  dac1p vgn  0  rppd w=1e-6 l=386.7e-6 b=0 m=1
xota     gp gn outp outn vcm ota1 cmfb1 cmo cmi vdd 0  int1_ota
xtrimp   outp vgp vcmt trim trim trim trim trim vdd 0  int1_trim
xtrimn   outn vgn vcmt trim trim trim trim trim vdd 0  int1_trim
xcwvgp   vgp   0  cparasitic C=40f
xcwvgn   vgn   0  cparasitic C=40f
xcwop    outp  0  cparasitic C=50f
xcwon    outn  0  cparasitic C=50f

* unpowered integrator1 instance
* It carries no signal. Naming the cell makes the testbench load its netlist,
* which holds the int1_ota and int1_trim leaves used above.
xspare 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  integrator1

* loop-break sources, Middlebrook double injection
vbp  gp   vgp  dc 0 ac 0
vbn  gn   vgn  dc 0 ac 0
ibp  0    gp   dc 0 ac 0
ibn  0    gn   dc 0 ac 0
vbc  cmi  cmo  dc 0 ac 0
ibc  0    cmi  dc 0 ac 0


* integrator 2 as load, its DAC legs parked at vcm
vcm2   vcm2  0  {vcm}
rd2p   vcm2  d2p  100
rd2n   vcm2  d2n  100
xload  outp outn d2p d2n x2p x2n out2p out2n trim trim trim trim trim vcm vcmt ota2 cmfb2 vdd 0  integrator2

* DC fixture
* The 1 TH inductors close each OTA at DC only. Integrator 1 is closed across
* C1 to its summing nodes, integrator 2 through its excitation resistors.
l1p    outp   vgp  1T
l1n    outn   vgn  1T
l2p    out2p  x2p  1T
l2n    out2n  x2n  1T

* start the operating point at vcm
* The fixture ties each summing node to its output, so a start with the
* outputs near ground can settle with the input pair cut off.
.nodeset v(outp)={vcm} v(outn)={vcm} v(vgp)={vcm} v(vgn)={vcm}

.control
let pm_worst = 1000
let cm_pm_worst = 1000
let pm_valid = 1
let vdd_value = @vdd[dc]
let vcm_ref = (@vrefp[dc] + @vrefn[dc]) / 2

foreach code 0 31
  if $code eq 0
    alter vtrim dc = 0
  else
    alter vtrim dc = $&vdd_value
  end

  * operating point
  let op_outp = -1
  let op_outn = -1
  op
  let op_outp = v(outp)
  let op_outn = v(outn)
  let op_vgp  = v(vgp)
  let op_vgn  = v(vgn)
  echo "op code $code: outp $&op_outp outn $&op_outn vgp $&op_vgp vgn $&op_vgn"
  if abs(op_outp - vcm_ref) gt 0.05 or abs(op_outn - vcm_ref) gt 0.05
    echo "fixture: OTA1 output more than 50 mV from vcm at code $code, no figure"
    let pm_valid = 0
  end

  * differential loop, voltage then current injection
  alter @vbp[acmag] = 1
  alter @vbn[acmag] = 1
  alter @vbn[acphase] = 180
  ac dec 40 1k 1g
  let tv = -(v(vgp) - v(vgn)) / (v(gp) - v(gn))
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
