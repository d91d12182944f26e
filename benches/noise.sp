Integrator 1 input-referred noise, 1 Hz to 4 kHz
* ============================================================================
* noise.sp  Integrator 1 input noise with its resistors
* ============================================================================

.param vcm = {(vrefp + vrefn) / 2}

* neighbouring blocks
* The drawn block's own configuration lists integrator 1 alone, so the blocks
* around it come from their netlists. Where a configuration lists them too,
* signoff drops these copies and simulates its own.
.include ../build/netlist/bias.spice
.include ../build/netlist/dac.spice
.include ../build/netlist/integrator2.spice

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

* input through a noiseless source impedance
* The 1 kOhm source resistors divide the gain but add no noise, so the figure
* is the integrator's own noise referred to the source.
vinp   inp_src  0  dc {vcm} ac 1
vinn   inn_src  0  dc {vcm}
rinp   inp_src  inp  1k  noisy=0
rinn   inn_src  inn  1k  noisy=0

* trim code 0
vtrim  trim_drive  0  0
rtrim  trim_drive  trim  1k

* integrator 1 with the DAC crossed as in the loop
xdut   inp inn dac1n dac1p outp outn trim trim trim trim trim vcm vcmt ota1 cmfb1 vdd 0  integrator1

* integrator 2 as load, its DAC legs parked at vcm
vcm2   vcm2  0  {vcm}
rd2p   vcm2  d2p  100
rd2n   vcm2  d2n  100
xload  outp outn d2p d2n x2p x2n out2p out2n trim trim trim trim trim vcm vcmt ota2 cmfb2 vdd 0  integrator2

* DC fixture
* The 1 TH inductors close each OTA at DC only. Integrator 1 is closed across
* C1 to its summing nodes, integrator 2 through its excitation resistors.
l1p    outp   xdut.vgp  1T
l1n    outn   xdut.vgn  1T
l2p    out2p  x2p       1T
l2n    out2n  x2n       1T

* start the operating point at vcm
* The fixture ties each summing node to its output, so a start with the
* outputs near ground can settle with the input pair cut off.
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.vgp)={vcm} v(xdut.vgn)={vcm}

.control
let op_outp = -1
let op_outn = -1
op
let vcm_ref = (@vrefp[dc] + @vrefn[dc]) / 2
let op_outp = v(outp)
let op_outn = v(outn)
let op_vgp  = v(xdut.vgp)
let op_vgn  = v(xdut.vgn)
echo "op: outp $&op_outp outn $&op_outn vgp $&op_vgp vgn $&op_vgn"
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
