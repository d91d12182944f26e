OTA1 input pair and cascode headroom at +-0.64 V of differential output
* ============================================================================
* headroom1.sp  OTA1 pair and cascode VDS at full output swing
* ============================================================================

.include int1_fixture.inc

* inputs held at the common mode
vinp   inp_src  0  dc {vcm}
vinn   inn_src  0  dc {vcm}
rinp   inp_src  inp  1k
rinn   inn_src  inn  1k

* integrator 1 with the DAC crossed as in the loop
xdut   inp inn dac1n dac1p dthn dthp outp outn sump sumn sump sumn cm1 cm1 trim trim trim trim trim
+      trimb trimb trimb trimb trimb vcm vcmt ota1 cmfb1 vdd 0  integrator1

* The fixture's source v1dm sets the output difference less the summing-node
* difference, so stepping it to +-0.64 V puts the output there at DC.
* Margins are VDS less the model's own saturation voltage (PSP vdss), the
* worse side and sign of each device pair, for the input pair, the cascodes
* and the PMOS loads. The bias mirror output that feeds the cascode gate
* gets the same margin, at the last operating point. A margin below zero is
* triode.
.control
let pair_min  = 10
let casc_min  = 10
let load_min  = 10
let pair_vds  = 10
let casc_vds  = 10
let swing_min = 10
foreach swing 0.64 -0.64
  alter v1dm dc = $swing
  op
  let vds1p = v(xdut.xota.c1p) - v(xdut.xota.tail)
  let vds1n = v(xdut.xota.c1n) - v(xdut.xota.tail)
  let vds2p = v(xdut.xota.o1p) - v(xdut.xota.c1p)
  let vds2n = v(xdut.xota.o1n) - v(xdut.xota.c1n)
  let sat1p = vds1p - @n.xdut.xota.xm1p.nsg13_lv_nmos[vdss]
  let sat1n = vds1n - @n.xdut.xota.xm1n.nsg13_lv_nmos[vdss]
  let sat2p = vds2p - @n.xdut.xota.xm2p.nsg13_lv_nmos[vdss]
  let sat2n = vds2n - @n.xdut.xota.xm2n.nsg13_lv_nmos[vdss]
  let sat3p = v(vdd) - v(xdut.xota.o1p) - abs(@n.xdut.xota.xm3p.nsg13_lv_pmos[vdss])
  let sat3n = v(vdd) - v(xdut.xota.o1n) - abs(@n.xdut.xota.xm3n.nsg13_lv_pmos[vdss])
  let out   = v(outp) - v(outn)
  let tail  = v(xdut.xota.tail)
  let gate  = v(cmfb1)
  echo "swing $swing: out $&out tail $&tail cascode gate $&gate"
  echo "  vds m1p $&vds1p m1n $&vds1n m2p $&vds2p m2n $&vds2n"
  echo "  vds-vdss m1p $&sat1p m1n $&sat1n m2p $&sat2p m2n $&sat2n m3p $&sat3p m3n $&sat3n"
  let pair_min  = min(pair_min, min(sat1p, sat1n))
  let casc_min  = min(casc_min, min(sat2p, sat2n))
  let load_min  = min(load_min, min(sat3p, sat3n))
  let pair_vds  = min(pair_vds, min(vds1p, vds1n))
  let casc_vds  = min(casc_vds, min(vds2p, vds2n))
  let swing_min = min(swing_min, abs(out))
end

let pair_margin_mv   = pair_min * 1e3
let casc_margin_mv   = casc_min * 1e3
let load_margin_mv   = load_min * 1e3
let mirror_vsd       = @n.xbias.xm_cmfb1.nsg13_lv_pmos[vds]
let mirror_vdss      = @n.xbias.xm_cmfb1.nsg13_lv_pmos[vdss]
let mirror_margin_mv = (abs(mirror_vsd) - abs(mirror_vdss)) * 1e3
let pair_vds_mv      = pair_vds * 1e3
let casc_vds_mv      = casc_vds * 1e3
echo "out_swing_v = $&swing_min"
echo "pair_vds_mv = $&pair_vds_mv"
echo "casc_vds_mv = $&casc_vds_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "casc_margin_mv = $&casc_margin_mv"
echo "load_margin_mv = $&load_margin_mv"
echo "mirror_margin_mv = $&mirror_margin_mv"
.endc

.end
